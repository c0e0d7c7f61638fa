#!/bin/bash
set -euo pipefail

source "$(dirname "$0")/setup.sh"
trap 'echo "model: stopped at line $LINENO" >&2' ERR

model=$root/build/bin/nosgear_model
[[ -x $model ]] || bench_fail "$model is missing (run make)"
[[ -n ${SIGNOFF_CORNER:-} && -n ${SIGNOFF_RSPREAD:-} ]] || bench_fail "SIGNOFF_CORNER or SIGNOFF_RSPREAD is not set"
work=$(cd "$SIGNOFF_DIR" && pwd)
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')

calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

# figure FILE NAME: one "name = number" line of a bench's output, or a failure.
figure() {
  awk -v key="$2" '$1 == key && $2 == "=" && $3 ~ /^[-+0-9.eE]+$/ { value = $3; found++ }
    END { if (found != 1) exit 1; print value }' "$1" ||
    bench_fail "no single figure $2 in $1"
}

# child NAME SCRIPT: a block bench run from the project root in a sub-folder of its own.
child() {
  local name=$1 script=$2
  shift 2
  mkdir -p "$work/$name"
  (cd "$root" && SIGNOFF_DIR="$work/$name" "$script" "$@" > "$work/$name.out" 2> "$work/$name.err") ||
    { tail -n 5 "$work/$name.err" >&2; bench_fail "$script failed (see $work/$name.err)"; }
}

# children FILE: CPU seconds of the children waited for, from a line of `times` that this
# shell wrote, because a subshell has no children of its own to count
children() {
  awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
    END { print total }' "$1"
}

# The logic's outputs (codes, modulus, en and restart) reach the blocks this long after the
# reference edge at the receiver output. The searches' restart offset holds it, and every model
# run here takes it.
logic_delay=50

# BLOCK BENCHES
child refrx bench/refrx.sh
child bbpd bench/bbpd.sh --fit
times > "$work/cpu_blocks.txt"
refrx_delay=$(figure "$work/refrx.out" delay_rise_ps)
bbpd_offset=$(figure "$work/bbpd.out" offset_ps)
bbpd_window=$(figure "$work/bbpd.out" window_ps)

# DCO TABLE
# Band ends are measured on a coarse grid of bands and on the three bands around each target
# of the model runs (2.0, 3.0 and 4.0 GHz), which hold the target wherever the cold-lock runs
# place it across the middle band. The model's reader interpolates every other band
# in period by band code. Each band runs on its own with its fine code rising, as in the DCO
# bench, because a bank switch that opens mid-run leaves its plate below ground for several
# nanoseconds and shifts the next point. Every band run starts from the state that the pilot
# saved, with the ring running, so it needs no operating point and no lead.
dco=$work/dco
mkdir -p "$dco"
# measure NAME STEP SETTLE WINDOW BAND FINE...: one run of dco_freq.sh from the saved state
# A window that held under 3 cycles (status 4) runs once more at twice its length, because the
# pilot's estimate of a band's slow end is only linear in the band code.
measure() {
  local name=$1 step=$2 settle=$3 window=$4 status
  shift 4
  for scale in 1 2; do
    status=0
    "$root/bench/dco_freq.sh" --step "$step" --settle "$settle" \
      --window "$(awk -v w="$window" -v s="$scale" 'BEGIN { printf "%.3f", w * s }')" \
      --from-state "$dco/state.sp" --lead 0 "$dco/$name" "$@" > "$dco/$name.out" 2> "$dco/$name.err" || status=$?
    (( status == 4 )) || break
  done
  (( status == 0 )) || { tail -n 3 "$dco/$name.err" >&2; bench_fail "DCO run $name failed"; }
  awk 'NF != 3 || $1 !~ /^[0-9]+$/ || $2 !~ /^[0-9]+$/ || $3 !~ /^[0-9.eE+-]+$/ || $3 <= 0 { bad = 1 }
    END { exit bad || NR != n }' n=$(($# / 2)) "$dco/$name.out" || bench_fail "DCO run $name gave a garbled line"
}

# Pilot at both ends of the range, only to size the steps and windows, and the saved state.
"$root/bench/dco_pilot.sh" "$dco" > "$dco/pilot.out" 2> "$dco/pilot.err" ||
  { tail -n 3 "$dco/pilot.err" >&2; bench_fail "DCO pilot failed"; }
read -r f_top f_bottom < <(awk 'NR == 1 { a = $3 } NR == 2 { b = $3 } END { if (NR == 2) print a, b }' "$dco/pilot.out")
[[ -n ${f_bottom:-} ]] || bench_fail "the DCO pilot gave no two points"

# measure_bands BAND[:96]...: band ends, and fine 96 where marked, at 50 steps a cycle of fine
# code 0 (never over 4 ps) and 3.4 cycles of fine code 192, after 0.6 cycles and 0.3 ns from
# the start or 0.2 ns from a code step
measure_bands() {
  local item band timing step first later window codes settle
  for item in "$@"; do
    band=${item%%:*}
    timing=$(awk -v top="$f_top" -v bottom="$f_bottom" -v b="$band" '
      function period(units) { return 1 / top + (1 / bottom - 1 / top) * units / 64.5 }
      BEGIN {
        fast = 1.05 / period(b)
        slow = 0.85 / period(b + 1.5)
        step = 1e12 / (50 * fast)
        if (step > 4) step = 4
        printf "%.3f %.3f %.3f %.3f\n", step, 0.3 + 0.6e9 / slow, 0.2 + 0.6e9 / slow, 3.4e9 / slow
      }')
    read -r step first later window <<< "$timing"
    codes=("$band" 0)
    settle=$first
    [[ $item == *:96 ]] && { codes+=("$band" 96); settle=$settle,$later; }
    codes+=("$band" 192)
    settle=$settle,$later
    measure "band$band" "$step" "$settle" "$window" "${codes[@]}"
    cat "$dco/band$band.out" >> "$dco/table.txt"
  done
}

# Grid first, then the bands around each target as estimated from the grid.
: > "$dco/table.txt"
measure_bands 0 16 32 48 63
targets="2.0e9 3.0e9 4.0e9"
centre_bands() {
  awk -v targets="$targets" '
    { f[$1, $2] = $3; if ($2 == 0) measured[$1] = 1 }
    function period(b, c,   low, high) {
      if ((b, 0) in f && (b, 192) in f) return 1 / f[b, 0] + (1 / f[b, 192] - 1 / f[b, 0]) * c / 192
      for (low = b; low >= 0 && !(low in measured); low--);
      for (high = b; high < 64 && !(high in measured); high++);
      if (low < 0) low = high; if (high > 63) high = low
      if (low == high) return period(low, c)
      return period(low, c) + (period(high, c) - period(low, c)) * (b - low) / (high - low)
    }
    END {
      n = split(targets, target, " ")
      for (i = 1; i <= n; i++) {
        best = -1
        for (b = 0; b < 64; b++) {
          d = period(b, 96) * target[i] - 1; if (d < 0) d = -d
          if (best < 0 || d < distance) { best = b; distance = d }
        }
        print best
      }
    }' "$dco/table.txt"
}
mapfile -t centres < <(centre_bands)
(( ${#centres[@]} == 3 )) || bench_fail "no band estimate for the targets"
cluster=$(for centre in "${centres[@]}"; do
  for ((band = centre - 1; band <= centre + 1; band++)); do
    (( band >= 0 && band <= 63 )) || continue
    if (( band == centre )); then echo "$band:96"; else echo "$band"; fi
  done
done | awk -F: '!/^(0|16|32|48|63)(:|$)/ { if (!($1 in seen) || $2 != "") seen[$1] = $0 } END { for (b in seen) print seen[b] }' |
  sort -t: -n -k1,1)
mapfile -t cluster_list <<< "$cluster"
measure_bands "${cluster_list[@]}"

# Each target must lie inside a measured band at the end, or the estimate was wrong.
awk -v targets="$targets" '
  { f[$1, $2] = $3 }
  END {
    n = split(targets, target, " ")
    for (i = 1; i <= n; i++) {
      inside = 0
      for (b = 0; b < 64; b++) if ((b, 0) in f && f[b, 192] <= target[i] && f[b, 0] >= target[i]) inside = 1
      if (!inside) { print "no measured band holds " target[i] " Hz" > "/dev/stderr"; bad = 1 }
    }
    exit bad
  }' "$dco/table.txt" || bench_fail "the DCO table misses a target"

times > "$work/cpu_dco.txt"
dco_cost=$(cat "$dco"/*/cost.txt | awk 'NF != 2 { bad = 1 } { points += $1; iterations += $2; runs++ }
  END { if (bad || runs == 0) exit 1; print points, iterations }') || bench_fail "a DCO run left no time points or iterations"

# RESTART
# The DCO drives the divider as the top level wires them, and en and restart are released on
# one edge at the codes nearest 4.0, 3.0 and 2.0 GHz for N = 16, 12 and 8, so the runs give the
# first divided edge's count, the ring's start delay by frequency and the divider delay. The
# codes are taken linear in period between each band's ends, in the band that holds the target
# nearest fine code 96.
mapfile -t restart_cases < <(awk '
  { f[$1, $2] = $3 }
  END {
    split("16 12 8", ratio, " ")
    for (i = 1; i <= 3; i++) {
      target = 250e6 * ratio[i]; best = ""
      for (b = 0; b < 64; b++) {
        if (!((b, 0) in f) || !((b, 192) in f) || f[b, 192] > target || f[b, 0] < target) continue
        c = 192 * (1 / target - 1 / f[b, 0]) / (1 / f[b, 192] - 1 / f[b, 0])
        d = (c - 96 < 0) ? 96 - c : c - 96
        if (best == "" || d < distance) { best = b; code = int(c + 0.5); distance = d }
      }
      if (best == "") exit 1
      print ratio[i] ":" best ":" code
    }
  }' "$dco/table.txt")
(( ${#restart_cases[@]} == 3 )) || bench_fail "no band holds 4.0, 3.0 and 2.0 GHz for the restart runs"
child restart bench/restart.sh "${restart_cases[@]}"
times > "$work/cpu_restart.txt"
restart_count=
restart_count_errors=0
for n in 16 12 8; do
  count=$(figure "$work/restart.out" "count_$n")
  [[ -z $restart_count ]] && restart_count=$count
  # The first divided edge comes on ck rising edge N after the release.
  (( count == 0 )) || restart_count_errors=$((restart_count_errors + 1))
  (( count == restart_count )) ||
    bench_fail "the first divided edge's count differs by N ($restart_count at N = 16, $count at N = $n), which the model cannot take"
done
awk -v n="$restart_count" 'BEGIN { exit !(n == int(n) && n >= 0 && n <= 8) }' ||
  bench_fail "the restart count $restart_count is not a small whole number"
divider_delay=$(figure "$work/restart.out" delay_ps_16)

# RING NOISE
# The noise bench takes its 4.0 GHz code from the table and starts from the pilot's saved
# state, so it runs no search and no lead from the operating point. The band is the slowest
# that holds 4.0 GHz, the one the bench's own search ended in at every corner, and the fine
# code is read off that band's points in period.
read -r noise_band noise_fine < <(awk '
  { period[$1, $2] = 1e12 / $3; codes[$1] = codes[$1] " " $2 }
  END {
    target = 250
    for (b = 63; b >= 0; b--) {
      if (!((b, 0) in period) || period[b, 0] > target || period[b, 192] < target) continue
      n = split(codes[b], code, " ")
      for (i = 1; i < n; i++) for (j = i + 1; j <= n; j++) if (code[j] + 0 < code[i] + 0) { x = code[i]; code[i] = code[j]; code[j] = x }
      for (i = 2; i <= n; i++) {
        low = period[b, code[i - 1]]; high = period[b, code[i]]
        if (target <= high) { print b, int(code[i - 1] + (code[i] - code[i - 1]) * (target - low) / (high - low) + 0.5); exit }
      }
    }
    exit 1
  }' "$dco/table.txt") || bench_fail "no band holds 4.0 GHz for the noise bench"
child dco_noise bench/dco_noise.sh --code "$noise_band" "$noise_fine" --state "$dco/state.sp"
times > "$work/cpu_noise_bench.txt"
noise_f0=$(figure "$work/dco_noise.out" f0_hz)
noise_white=$(figure "$work/dco_noise.out" jitter_white_fs)
noise_hm1=$(figure "$work/dco_noise.out" hm1)
bbpd_noise=$(figure "$work/dco_noise.out" bbpd_noise_fs)
# noise groups: GROUP WHITE_FS HM1, one line each
awk '$2 == "=" && $1 ~ /^white_fs_[a-z_]+$/ { white[substr($1, 10)] = $3 }
  $2 == "=" && $1 ~ /^hm1_[a-z_]+$/ { hm1[substr($1, 5)] = $3 }
  END { for (group in white) { if (!(group in hm1)) exit 1; print group, white[group], hm1[group] } }' \
  "$work/dco_noise.out" | sort > "$work/noise_groups.txt" || bench_fail "a noise group without its flicker figure"
[[ -s $work/noise_groups.txt ]] || bench_fail "no noise groups in $work/dco_noise.out"

# FIT FILE
fit=$work/fit.txt
commit=$(git -C "$root" describe --always --dirty 2>/dev/null || echo "(no repository)")
{
  echo "# generated by bench/model.sh at corner $SIGNOFF_CORNER from commit $commit on $(date -u +%Y-%m-%d)"
  echo "corner $SIGNOFF_CORNER"
  printf '%-32s# %s\n' \
    "refrx_delay_ps $refrx_delay" "ref_in 50 % to ref 50 %, rising edge" \
    "bbpd_offset_ps $bbpd_offset" "divided-edge delay at which the decision flips" \
    "bbpd_window_ps $bbpd_window" "full width bound, the gap between resolved decisions" \
    "divider_delay_ps $divider_delay" "ck rising edge to div rising edge, N = 16 at 4.0 GHz, restart run" \
    "divider_restart_cycles $restart_count" "the first div rise after restart comes on ck edge N plus this" \
    "dco_noise_f0_hz $noise_f0" "ring frequency of the noise run, band $noise_band fine $noise_fine" \
    "bbpd_noise_fs $bbpd_noise" "detector input-referred timing noise, rms, estimate"
  for item in "${restart_cases[@]}"; do
    n=${item%%:*}
    printf '%-32s# %s\n' "dco_start $(figure "$work/restart.out" "freq_hz_$n") $(figure "$work/restart.out" "start_ps_$n")" \
      "en to the first ck rising edge, band $(cut -d: -f2 <<< "$item") fine $(cut -d: -f3 <<< "$item")"
  done
  while read -r group white hm1; do
    printf '%-48s# %s\n' "dco_noise $group $white $hm1" "white period jitter, fs rms a period, and flicker FM HM1, estimate"
  done < "$work/noise_groups.txt"
  awk '{ f[$1 " " $2] = $3 } END { for (key in f) print "point", key, f[key] }' "$dco/table.txt" |
    sort -n -k2,2 -k3,3
} > "$fit"

echo "refrx_delay_ps = $refrx_delay"
echo "bbpd_offset_ps = $bbpd_offset"
echo "bbpd_window_ps = $bbpd_window"
echo "divider_delay_ps = $divider_delay"
echo "restart_count_errors = $restart_count_errors"
for n in 16 12 8; do
  echo "dco_start_ps_$n = $(figure "$work/restart.out" "start_ps_$n")"
done
echo "restart_time_points = $(figure "$work/restart.out" time_points)"
echo "restart_newton_iterations = $(figure "$work/restart.out" newton_iterations)"
echo "dco_jitter_white_fs = $noise_white"
echo "dco_hm1 = $noise_hm1"
echo "dco_points = $(grep -c '^point' "$fit")"
echo "blocks_cpu_s = $(children "$work/cpu_blocks.txt")"
echo "dco_table_cpu_s = $(calc "$(children "$work/cpu_dco.txt") - $(children "$work/cpu_blocks.txt")")"
echo "restart_cpu_s = $(calc "$(children "$work/cpu_restart.txt") - $(children "$work/cpu_dco.txt")")"
echo "dco_noise_cpu_s = $(calc "$(children "$work/cpu_noise_bench.txt") - $(children "$work/cpu_restart.txt")")"
echo "dco_noise_time_points = $(figure "$work/dco_noise.out" time_points)"
echo "dco_noise_newton_iterations = $(figure "$work/dco_noise.out" newton_iterations)"
echo "dco_table_time_points = ${dco_cost% *}"
echo "dco_table_newton_iterations = ${dco_cost#* }"
echo "dco_bands_measured = $(awk '$1 == "point" { b[$2] = 1 } END { print length(b) }' "$fit")"

# MODEL RUNS
model_runs=0
# simulate NAME SCENARIO KEY=VALUE...: one model run, its figures in model_NAME.out
simulate() {
  local name=$1
  shift
  model_runs=$((model_runs + 1))
  "$model" "$fit" "$@" logic_delay_ps="$logic_delay" > "$work/model_$name.out" 2> "$work/model_$name.err" ||
    { cat "$work/model_$name.err" >&2; bench_fail "model run $name ($*) failed"; }
}

# Relock 12 to 16 over 15 scales of the DCO table from 0.998 to 1.002, with shifting on, and
# with it disabled from reset (so the levels are stored with shifting disabled) and just before
# the hop (bench/relock_sweep.sh). Each row takes the slowest run; the row with shifting
# disabled takes both settings. A run that never settled counts at its whole length.
"$root/bench/relock_sweep.sh" "$fit" "$logic_delay" "$work/relock" > "$work/relock.out" 2> "$work/relock.err" ||
  { cat "$work/relock.err" >&2; bench_fail "the relock sweep failed"; }
cat "$work/relock.out"
model_runs=$((model_runs + $(figure "$work/relock.out" relock_runs) + $(figure "$work/relock.out" relock_no_shift_runs)))

# Cold lock over N = 8 to 16, with the target placed across its band from fine code 0 to 192
# and finely at the band's ends, with shifting on and with it disabled from reset
# (bench/cold_sweep.sh). A start that never locks counts at its whole length, 4000 cycles.
"$root/bench/cold_sweep.sh" "$fit" "$logic_delay" "$work/cold" > "$work/cold.out" 2> "$work/cold.err" ||
  { cat "$work/cold.err" >&2; bench_fail "the cold-lock sweep failed"; }
cat "$work/cold.out"
model_runs=$((model_runs + $(figure "$work/cold.out" cold_lock_starts) + $(figure "$work/cold.out" cold_lock_no_shift_starts)))

# RESTART OFFSET
# The transistor offset of each restart run, with the logic delay and the detector's offset
# added as the model adds them, against the offset that the searches take at that N.
worst_offset=
for n in 16 12 8; do
  simulate "offset_$n" cold n="$n" place=0
  taken=$(figure "$work/model_offset_$n.out" restart_offset_taken_ps)
  error=$(calc "$(figure "$work/restart.out" "offset_ps_$n") + $logic_delay - ($bbpd_offset) - $taken")
  echo "restart_offset_error_ps_$n = $error"
  if [[ -z $worst_offset ]] || awk -v a="$error" -v b="$worst_offset" 'BEGIN { exit !(a * a > b * b) }'; then
    worst_offset=$error
  fi
done
echo "restart_offset_error_ps = $worst_offset"

# NOISE RUNS
# Every source from the fit's noise lines and the reference's white floor, seed 1. A fit
# without the noise lines cannot give these figures, so the bench stops.
for key in dco_noise_f0_hz dco_noise bbpd_noise_fs; do
  grep -q "^$key " "$fit" || bench_fail "the fit has no $key line, so the noise runs cannot run"
done
# report NAME RUN FIGURE: a figure of model_RUN.out printed as NAME, or the bench stops
report() {
  local value
  value=$(figure "$work/model_$2.out" "$3")
  echo "$1 = $value"
}
times > "$work/cpu_noise_start.txt"

# Random jitter in the tracking gear at N = 16, and the same run without noise, whose
# jitter is the sigma-delta's and the limit cycle's and not random.
simulate jitter jitter n=16 seed=1 curve="$work/phase_noise.txt"
report rj_ps jitter rj_ps
[[ $(figure "$work/model_jitter.out" lock_losses) == 0 ]] ||
  echo "model: lock fell during the jitter run, so it mixes the gears" >&2
simulate jitter_noiseless jitter n=16 noise=0
report deterministic_jitter_ps jitter_noiseless deterministic_ps

# Jitter transfer from 0.5 ps of reference PM, 1 to 100 MHz at six points a decade. The wide
# gear runs with its gains written into the tracking registers.
for n in 16 8; do
  suffix=
  (( n == 16 )) || suffix=_n$n
  for gear in track wide; do
    name=transfer_$gear$suffix
    simulate "$name" transfer n="$n" gear="$gear" cycles=32768 per_decade=6 low_mhz=1 high_mhz=100 seed=1 \
      curve="$work/$name.txt"
    report "bw_$gear${suffix}_mhz" "$name" bw_mhz
    report "peaking_$gear${suffix}_db" "$name" peaking_db
    (( n != 16 )) || report "sigma_${gear}_ps" "$name" sigma_ps
    report "lock_losses_$gear$suffix" "$name" lock_losses
    [[ $(figure "$work/model_$name.out" lock_losses) == 0 ]] ||
      echo "model: lock fell during the $gear transfer at N = $n, so its runs mix the gears" >&2
  done
done

# Lock under noise: 2^16 reference cycles in lock at N = 16 in each gear. Lock must hold,
# and the longest runs of equal decisions stand beside run_max (8) and run_max_track (64).
losses=0
for gear in track wide; do
  simulate "lock_noise_$gear" lock_noise n=16 gear="$gear" cycles=65536 seed=1
  lost=$(figure "$work/model_lock_noise_$gear.out" lock_losses)
  losses=$((losses + lost))
  report "run_longest_$gear" "lock_noise_$gear" run_longest
  if [[ $gear == track ]]; then limit=run_max_track; else limit=run_max; fi
  report "blocks_failed_$gear" "lock_noise_$gear" "blocks_over_$limit"
done
echo "lock_losses = $losses"
times > "$work/cpu_noise_end.txt"
echo "noise_cpu_s = $(calc "$(children "$work/cpu_noise_end.txt") - $(children "$work/cpu_noise_start.txt")")"

echo "model_runs = $model_runs"

# CPU
# The shell's own counters: this script and every child it waited for.
times > "$work/cpu.txt"
awk '{ for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
  END { printf "cpu_s = %.1f\n", total }' "$work/cpu.txt"
