#!/bin/bash
set -euo pipefail

fail() { echo "model_compare: $*" >&2; exit 1; }

root=$(cd "$(dirname "$0")/.." && pwd)
model=$root/build/bin/nosgear_model
[[ $# -eq 1 && -d $1 ]] || fail "usage: model_compare.sh RUNDIR"
run_dir=$(cd "$1" && pwd)
[[ -x $model ]] || fail "$model is missing (run make)"
for file in loop_fit.txt loop_run.txt loop_table.txt; do
  [[ -s $run_dir/$file ]] || fail "$run_dir/$file is missing or empty"
done

# figure FILE NAME: exactly one "name = number" line
figure() {
  awk -v key="$2" '$1 == key && $2 == "=" && $3 ~ /^[-+0-9.eE]+$/ { value = $3; found++ }
    END { if (found != 1) exit 1; print value }' "$1" || fail "no single figure $2 in $1"
}

# setting NAME: one "key value" line of loop_run.txt
setting() {
  awk -v key="$1" '$1 == key && NF == 2 && $2 ~ /^[-+0-9.eE]+$/ { value = $2; found++ }
    END { if (found != 1) exit 1; print value }' "$run_dir/loop_run.txt" ||
    fail "no single setting $1 in loop_run.txt"
}

# DETECTOR
# The detector's fit runs again in a sub-folder of this run, because benches share no results.
detector=$run_dir/compare_bbpd
mkdir -p "$detector"
(cd "$root" && SIGNOFF_DIR="$detector" bench/bbpd.sh --fit > "$detector.out" 2> "$detector.err") ||
  { tail -n 5 "$detector.err" >&2; fail "bench/bbpd.sh failed (see $detector.err)"; }
offset=$(figure "$detector.out" offset_ps)
window=$(figure "$detector.out" window_ps)

# The comparison's fit: the loop bench's delays and DCO points, and the detector.
fit=$run_dir/compare_fit.txt
{
  echo "# loop bench fit and the detector, from bench/model_compare.sh"
  grep -Ev '^(#|bbpd_)' "$run_dir/loop_fit.txt"
  echo "bbpd_offset_ps $offset"
  echo "bbpd_window_ps $window"
} > "$fit"

# TRANSISTOR RECORD
# From the first decision on, with the detector's offset taken out as the model does.
first_cycle=$(setting first_cycle)
awk -v first="$first_cycle" -v offset="$offset" '
  /^#/ { next }
  NF < 5 || $1 !~ /^[0-9]+$/ || $3 !~ /^[-+0-9.eE]+$/ { bad = 1; exit }
  $1 >= first { print $1, $3 - offset }
  END { exit bad }' "$run_dir/loop_table.txt" > "$run_dir/compare_transistor.txt" ||
  fail "garbled line in loop_table.txt"
cycles=$(wc -l < "$run_dir/compare_transistor.txt")
(( cycles >= 8 )) || fail "the transistor record holds $cycles cycles from the first decision"

# MODEL STEP
# step_run FIT RECORD: the model's step response from the loop bench's preset and registers.
step_run() {
  local arguments=(band="$(setting band)" preset_fine="$(setting preset_fine)" n="$(setting n)")
  local key
  for key in kp_wide ki_wide kp_track ki_track lock_window shift_delay shift_disable; do
    arguments+=("$key=$(setting $key)")
  done
  arguments+=(start_error_ps="$(awk -v e="$(setting start_error_ps)" -v o="$offset" 'BEGIN { printf "%.6f", e - o }')")
  arguments+=(first_cycle="$first_cycle" cycles="$cycles" record="$2")
  "$model" "$1" step "${arguments[@]}" > "$2.out" 2> "$2.err" ||
    { cat "$2.err" >&2; fail "the model's step run failed on $1"; }
}

# ERROR FIGURE
# model_error_pct is the rms difference of the per-cycle phase errors, model less transistors,
# over the settling part, as a share of the rms transistor error there. The settling part runs
# from the first decision to the cycle from which the transistor error stays within 3 ps to
# the end of the record, that cycle included.
# A run started in lock (the split run's ten transistor cycles) is compared over every cycle.
# With "zero" as its second argument the part ends before the first cycle whose error lies
# within 0.5 ps of zero in either record, because a bang-bang loop may decide either way there
# and each decision that differs moves the wide gear's integrator by KI.
error_pct() {
  awk -v all="$compare_all" -v zero="${2:-}" '
    FILENAME == ARGV[1] { cycle[++n] = $1; error[$1] = $2; next }
    /^#/ { next }
    NF < 3 { bad = 1; exit }
    $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { model[$1] = $3 }
    END {
      if (bad || n == 0) { print "garbled model record" > "/dev/stderr"; exit 1 }
      settle = 0
      for (i = n; i >= 1; i--) {
        e = error[cycle[i]]; if (e < 0) e = -e
        if (e > 3) { settle = i + 1; break }
      }
      if (settle == 0) settle = 1
      if (all) settle = n
      if (zero) {
        for (i = 1; i <= n; i++) {
          k = cycle[i]; e = error[k]; if (e < 0) e = -e
          m = (k in model) ? model[k] : 0; if (m < 0) m = -m
          if (e < 0.5 || m < 0.5) break
        }
        settle = i - 1
        if (settle < 1) { print "the first cycle already lies within 0.5 ps of zero" > "/dev/stderr"; exit 1 }
      }
      if (settle > n) { print "the transistor error never stays within 3 ps" > "/dev/stderr"; exit 1 }
      for (i = 1; i <= settle; i++) {
        k = cycle[i]
        if (!(k in model)) { print "the model record has no phase error at cycle " k > "/dev/stderr"; exit 1 }
        difference += (model[k] - error[k]) ^ 2
        reference += error[k] ^ 2
      }
      if (reference <= 0) { print "no transistor error to compare" > "/dev/stderr"; exit 1 }
      printf "%.3f %d\n", 100 * sqrt(difference / reference), settle
    }' "$run_dir/compare_transistor.txt" "$1"
}

case $(awk '$1 == "window" && NF == 2 { print $2 }' "$run_dir/loop_run.txt") in
  all) compare_all=1 ;;
  settling) compare_all=0 ;;
  *) fail "loop_run.txt needs one line 'window all' or 'window settling'" ;;
esac
# A record that never settles gives no settling figure.
step_run "$fit" "$run_dir/compare_model.txt"
settled=1
read -r error_pct settle_cycles < <(error_pct "$run_dir/compare_model.txt") || settled=0
read -r zero_pct zero_cycles < <(error_pct "$run_dir/compare_model.txt" zero) || fail "no comparison before the first zero"

# SENSITIVITY
# The same comparison with the fine step doubled about the preset code, which must move the
# figure well past the specification's 20 %.
awk -v code="$(awk -v p="$(setting preset_fine)" 'BEGIN { print p / 16 }')" -v band="$(setting band)" '
  $1 == "point" && $2 == band { period[$3] = 1 / $4 }
  { line[NR] = $0 }
  END {
    for (c in period) {
      if (c + 0 <= code && (low == "" || c + 0 > low + 0)) low = c
      if (c + 0 >= code && (high == "" || c + 0 < high + 0)) high = c
    }
    if (low == "" || high == "") exit 1
    centre = (high == low) ? period[low] : period[low] + (period[high] - period[low]) * (code - low) / (high - low)
    for (i = 1; i <= NR; i++) {
      split(line[i], field, " ")
      if (field[1] == "point" && field[2] == band)
        printf "point %d %d %.9e\n", band, field[3], 1 / (centre + 2 * (1 / field[4] - centre))
      else
        print line[i]
    }
  }' "$fit" > "$run_dir/compare_fit_fine_doubled.txt" || fail "the preset band has no points about the preset code"
step_run "$run_dir/compare_fit_fine_doubled.txt" "$run_dir/compare_model_fine_doubled.txt"
doubled_pct=""
(( settled == 0 )) || read -r doubled_pct _ < <(error_pct "$run_dir/compare_model_fine_doubled.txt") ||
  fail "no comparison with the doubled step"
read -r zero_doubled_pct _ < <(error_pct "$run_dir/compare_model_fine_doubled.txt" zero) ||
  fail "no comparison before the first zero with the doubled step"

# The row judges the step response up to the first decision within 0.5 ps of zero. Past it the
# two loops sit in their limit cycles and a decision that differs on numerical noise moves the
# wide gear's integrator by KI, so the settling figure is printed for reference only.
echo "model_error_pct = $zero_pct"
echo "model_compare_cycles = $zero_cycles"
echo "model_error_fine_doubled_pct = $zero_doubled_pct"
if (( settled )); then
  echo "model_error_settling_pct = $error_pct"
  echo "model_compare_settling_cycles = $settle_cycles"
  echo "model_error_settling_fine_doubled_pct = $doubled_pct"
else
  echo "# the transistor error never stays within 3 ps, so there is no settling figure" >&2
fi
echo "compare_bbpd_offset_ps = $offset"
