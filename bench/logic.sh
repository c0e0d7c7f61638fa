#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
model=$root/build/bin/nosgear_model
fit=$root/tests/cases/fit_tt.txt
reset_test=$root/build/rtl/nosgear_reset_tb

fail() { echo "logic: $*" >&2; exit 1; }
for file in "$model" "$fit" "$reset_test"; do
  [[ -e $file ]] || fail "$file is missing (run make)"
done
mkdir -p "$work"
cd "$work"

# The logic's outputs act at the blocks 50 ps after its clock edge, as in the model bench.
logic_delay=50

failures=0
cases=0
failed=()
# verdict CASE OK WHY: one case counted, and listed when it failed
verdict() {
  cases=$((cases + 1))
  if [[ $2 == 1 ]]; then
    echo "# pass $1"
  else
    failures=$((failures + 1))
    failed+=("$1")
    echo "logic: case $1 failed: $3" >&2
  fi
}

# simulate CASE SCENARIO KEY=VALUE...: one model run with its record. A run that exits
# non-zero is a failed case, and the caller sees an empty figure list.
simulate() {
  local name=$1
  shift
  run_status=0
  "$model" "$fit" "$@" logic_delay_ps="$logic_delay" record="$name.record" > "$name.out" 2> "$name.err" || run_status=$?
  (( run_status == 0 )) || sed "s/^/logic: $name: /" "$name.err" >&2
}

# value CASE NAME: a figure of the case's run, empty when it is missing
value() { awk -v key="$2" '$1 == key && $2 == "=" { print $3; exit }' "$1.out"; }

# holds CASE RULE: the run ended well and its figures meet the rule, an awk expression over
# figure names. Every name in the rule must be a printed number. Sets why when it fails.
holds() {
  local name=$1 rule=$2 word number assignments=()
  (( run_status == 0 )) || { why="the model run ended with status $run_status"; return 1; }
  for word in $(grep -oE '[a-z_][a-z_0-9]*' <<< "$rule" | sort -u); do
    number=$(value "$name" "$word")
    [[ $number =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || { why="no figure $word"; return 1; }
    assignments+=(-v "$word=$number")
  done
  awk "${assignments[@]}" "BEGIN { exit !($rule) }" ||
    { why="$rule does not hold ($(printf '%s ' "${assignments[@]}" | sed 's/-v //g'))"; return 1; }
}

# CODES FROM THE FIT
# band and fine code (1/16 LSB) whose frequency is TARGET_HZ, with the code as near as possible
# to WANT, from the period linear between a measured band's points as the model takes it
code_for() {
  awk -v target="$1" -v want="$2" '
    $1 == "point" { count[$2]++; code[$2, count[$2]] = $3; period[$2, count[$2]] = 1 / $4 }
    END {
      for (b in count) {
        for (i = 1; i < count[b]; i++) {
          p0 = period[b, i]; p1 = period[b, i + 1]
          if ((1 / target - p0) * (1 / target - p1) > 0) continue
          c = code[b, i] + (code[b, i + 1] - code[b, i]) * (1 / target - p0) / (p1 - p0)
          if (best == "" || (c - want) ^ 2 < (found - want) ^ 2) { best = b; found = c }
        }
      }
      if (best == "") exit 1
      printf "%d %d\n", best, found * 16 + 0.5
    }' "$fit"
}

# check CASE RULE: a case judged on its figures alone
check() {
  if holds "$1" "$2"; then verdict "$1" 1; else verdict "$1" 0 "$why"; fi
}

# COLD LOCK
# Pass: settled, and lock asserted, within the specification's 2 us, without cal_fail.
cold_rule="locked == 1 && lock == 1 && cal_fail == 0 && cold_lock_ns <= 2000"
for n in 8 12 16; do
  simulate "cold_$n" cold n="$n"
  check "cold_$n" "$cold_rule"
done

# gear_held CASE: the record's cycles from the first with lock asserted on that are not in
# the tracking gear, or "never locked"
gear_held() {
  awk '!/^#/ { if ($7 == 1) seen = 1; if (seen && $8 != 1) wide++ }
    END { if (!seen) print "never locked"; else print wide + 0 }' "$1.record"
}

# COLD LOCK WITH SHIFTING DISABLED
# Shifting is disabled from reset. Pass: the cold-lock rule above, and the tracking gear in
# every cycle from the first with lock asserted.
for n in 8 12 16; do
  name=cold_no_shift_$n
  simulate "$name" cold n="$n" shift_disable=1
  if ! holds "$name" "$cold_rule"; then
    verdict "$name" 0 "$why"
  elif [[ $(gear_held "$name") != 0 ]]; then
    verdict "$name" 0 "$(gear_held "$name") cycles out of the tracking gear after lock"
  else
    verdict "$name" 1
  fi
done

# BAND SEARCH
# From the cold-lock runs above. Pass: the band that the fine search starts in (the first
# cycle of state 2) holds the target between its fine codes 192 and 0, with the table's
# periods interpolated by band code between measured bands as the model does.
for n in 8 12 16; do
  name=band_search_$n
  band=$(awk '!/^#/ && $10 == 2 { print $5; exit }' "cold_$n.record")
  if [[ -z $band ]]; then
    verdict "$name" 0 "the fine search never started"
    continue
  fi
  if awk -v b="$band" -v target="$((n * 250))e6" '
    $1 == "point" { p[$2, $3] = 1 / $4; measured[$2] = 1 }
    function period(band, code,   low, high) {
      if ((band, code) in p) return p[band, code]
      for (low = band; low >= 0 && !(low in measured); low--);
      for (high = band; high < 64 && !(high in measured); high++);
      if (low < 0 || high > 63 || !((low, code) in p) || !((high, code) in p)) return -1
      return p[low, code] + (p[high, code] - p[low, code]) * (band - low) / (high - low)
    }
    END {
      fast = period(b, 0); slow = period(b, 192)
      exit !(fast > 0 && slow > 0 && fast <= 1 / target && 1 / target <= slow)
    }' "$fit"; then
    verdict "$name" 1
  else
    verdict "$name" 0 "band $band does not hold $((n * 250)) MHz"
  fi
done

# RELOCK 12 TO 16
# Pass: the hop settles within the specification's 0.5 us with shifting on and 3 us with it
# off, and ends locked in the tracking gear. Shifting is disabled from reset, before the
# levels are stored, or just before the hop. With it disabled the tracking gear is also held
# in every cycle from the first lock on.
simulate relock relock
check relock "locked == 1 && lock == 1 && gear == 1 && relock_ns <= 500"
for at in reset hop; do
  name=relock_no_shift_$at
  simulate "$name" relock shift_disable=1 shift_disable_at="$at"
  if ! holds "$name" "locked == 1 && lock == 1 && gear == 1 && relock_ns <= 3000"; then
    verdict "$name" 0 "$why"
  elif [[ $at == reset && $(gear_held "$name") != 0 ]]; then
    verdict "$name" 0 "$(gear_held "$name") cycles out of the tracking gear after lock"
  else
    hop=$(value "$name" hop_at_ns)
    wide=$(awk -v hop="$hop" '!/^#/ && $2 >= hop && $8 != 1 { n++ } END { print n + 0 }' "$name.record")
    if (( wide == 0 )); then verdict "$name" 1; else verdict "$name" 0 "$wide cycles in the wide gear"; fi
  fi
done

# HOP WITH STALE CODES
# The DCO moves by 1 % one cycle before the write of N = 12 in the relock run, so the codes
# stored for N = 16 are stale at the hop back. The write is found in the plain relock record
# as the first cycle that clears lock after 256 cycles of lock. Pass: the hop settles within
# the cold-lock limit of 2 us, locked and without cal_fail, and the phase error went past
# 10 ps on the way, which shows that the stored codes were indeed stale.
write_ns=$(awk '!/^#/ { if ($7 == 1) held++; else { if (held >= 256) { print $2; exit } held = 0 } }' relock.record)
for scale in 1.01 0.99; do
  name=stale_${scale/./_}
  if [[ -z $write_ns ]]; then
    verdict "$name" 0 "no N = 12 write found in the relock record"
    continue
  fi
  simulate "$name" relock dco_scale="$scale" dco_scale_at_ns="$(awk -v t="$write_ns" 'BEGIN { print t - 6 }')"
  check "$name" "locked == 1 && lock == 1 && cal_fail == 0 && relock_ns <= 2000 && relock_peak_error_ps > 10"
done

# CALIBRATION THAT CANNOT SUCCEED
# Targets of 8.0 GHz (N = 16 from 500 MHz) and 1.0 GHz (N = 8 from 125 MHz), both outside the
# DCO's range at tt. Pass: cal_fail at the end, and lock asserted in no cycle of the run.
for target in "16 500" "8 125"; do
  read -r n reference <<< "$target"
  name=cal_fail_$((n * reference))mhz
  simulate "$name" cold n="$n" ref_mhz="$reference" cycles=8000
  if holds "$name" "cal_fail == 1 && lock == 0 && locked == 0"; then
    locked=$(awk '!/^#/ && $7 == 1 { n++ } END { print n + 0 }' "$name.record")
    if (( locked == 0 )); then verdict "$name" 1; else verdict "$name" 0 "lock asserted in $locked cycles"; fi
  else
    verdict "$name" 0 "$why"
  fi
done

# ILLEGAL N WRITES
# From a preset at 4.0 GHz, locked well before the write at 1.6 us (cycle 400). Pass:
# reg_error seen, N still 16, lock asserted at the write and at the end, and a record equal,
# cycle by cycle, to the same run without the write.
read -r band fine < <(code_for 4.0e9 96) || fail "no code for 4.0 GHz in $fit"
simulate illegal_none step band="$band" preset_fine="$fine" cycles=600
for n in 0 7 17 31; do
  name=illegal_$n
  simulate "$name" step band="$band" preset_fine="$fine" cycles=600 illegal_n="$n" illegal_at_ns=1600
  if ! holds "$name" "reg_error == 1 && n == 16 && lock == 1"; then
    verdict "$name" 0 "$why"
  elif ! cmp -s "$name.record" illegal_none.record; then
    verdict "$name" 0 "the record differs from the run without the write"
  elif ! awk '!/^#/ && $2 >= 1600 { found = 1; locked = ($7 == 1); exit } END { exit !(found && locked) }' "$name.record"; then
    verdict "$name" 0 "not locked at the write"
  else
    verdict "$name" 1
  fi
done

# SLIPPING LOOP
# The preset codes are right but the DCO runs 2, 3.5 and 6 % fast and slow, and both
# integrators are off, so the loop can only slip. With shifting disabled, where the tracking
# gear is judged before lock by its own run limit capped at half the block less one, the
# loop also runs 0.5 and 1 % off, which slip less than once a block of 64. Pass: lock
# asserted in no cycle of 2000.
for item in 2 3.5 6 -2 -3.5 -6 0.5:no_shift 1:no_shift 2:no_shift 3.5:no_shift 6:no_shift \
  -0.5:no_shift -1:no_shift -2:no_shift -3.5:no_shift -6:no_shift; do
  percent=${item%%:*}
  shift_keys=()
  name=slip_${percent/./_}
  name=${name/-/minus_}
  [[ $item == *:no_shift ]] && { shift_keys=(shift_disable=1); name=${name}_no_shift; }
  simulate "$name" step band="$band" preset_fine="$fine" cycles=2000 ki_wide=0 ki_track=0 \
    dco_scale="$(awk -v p="$percent" 'BEGIN { print 1 + p / 100 }')" "${shift_keys[@]}"
  if (( run_status != 0 )); then
    verdict "$name" 0 "the model run ended with status $run_status"
    continue
  fi
  locked=$(awk '!/^#/ && $7 == 1 { n++ } END { print n + 0 }' "$name.record")
  if (( locked == 0 )); then verdict "$name" 1; else verdict "$name" 0 "lock asserted in $locked cycles"; fi
done

# DRIFT THROUGH THE FINE RAILS
# The DCO drifts by 100 ppm a microsecond, up from a preset high in its band and down from
# one low in its band, so the fine code reaches the top and the bottom rail and the band
# moves. The run lasts until 40 us after the rail. Pass: lock, once asserted, is never
# cleared, and the band ends one or more steps up (faster DCO, slower codes) or down from
# the band of the first locked cycle.
# The same runs with shifting disabled must also hold the tracking gear from the first lock on.
for item in up down up_no_shift down_no_shift; do
  direction=${item%%_*}
  shift_keys=()
  [[ $item == *_no_shift ]] && shift_keys=(shift_disable=1)
  if [[ $direction == up ]]; then want=160 drift=100; else want=32 drift=-100; fi
  name=drift_$item
  read -r band fine < <(code_for 4.0e9 "$want") || fail "no code for 4.0 GHz in $fit"
  cycles=$(awk -v b="$band" -v d="$drift" '
    $1 == "point" && $2 == b && $3 == 0 { top = $4 }
    $1 == "point" && $2 == b && $3 == 192 { bottom = $4 }
    END {
      rail = (d > 0) ? 4e9 / bottom - 1 : 1 - 4e9 / top
      printf "%d\n", (rail / (d < 0 ? -d : d) * 1e6 + 40) * 250
    }' "$fit")
  simulate "$name" step band="$band" preset_fine="$fine" cycles="$cycles" drift_ppm_per_us="$drift" "${shift_keys[@]}"
  if (( run_status != 0 )); then
    verdict "$name" 0 "the model run ended with status $run_status"
    continue
  fi
  result=$(awk -v up="$([[ $direction == up ]] && echo 1 || echo 0)" '
    !/^#/ {
      if ($7 == 1 && !seen) { seen = 1; start = $5 }
      if ($7 != 1 && seen) dropped++
      last = $5
    }
    END {
      moved = up ? last - start : start - last
      if (!seen) print "lock never asserted"
      else if (dropped) print "lock cleared in " dropped " cycles after it was asserted"
      else if (moved < 1) print "band ended at " last " from " start
      else print "ok"
    }' "$name.record")
  if [[ $result == ok && $item == *_no_shift && $(gear_held "$name") != 0 ]]; then
    result="$(gear_held "$name") cycles out of the tracking gear after lock"
  fi
  if [[ $result == ok ]]; then verdict "$name" 1; else verdict "$name" 0 "$result"; fi
done

# FINE SEARCH 15 LSB OFF
# At every N, the DCO table is placed so that the target sits 15 fine codes above and below
# the middle of its band, where the fine search's first steps see the least phase drift.
# Pass: the cold-lock rule above.
for n in 8 9 10 11 12 13 14 15 16; do
  for side in above below; do
    if [[ $side == above ]]; then place=$(awk 'BEGIN { print 111 / 192 }'); else place=$(awk 'BEGIN { print 81 / 192 }'); fi
    name=fine_${side}_$n
    simulate "$name" cold n="$n" place="$place"
    check "$name" "$cold_rule"
  done
done

# ENDS OF THE RANGE
# The DCO table is placed so that the target sits in band 63 (place 0.6) or at the slowest code
# of band 62 at N = 8, where one band is about as wide as the span that a count of exactly 32
# edges leaves open, and 10 fine codes inside the fastest code of band 0 at N = 16. Pass: the
# cold-lock rule above, so no cal_fail for a target that the range holds. Each end runs on the
# corner fit whose range ends there (ff_cold for 2.0 GHz in band 63, ss_hot for 4.0 GHz in
# band 0), because the tt table scaled that far has a fine step in period well outside the
# corners, and the gain scale by N takes its dt from the corners.
tt_fit=$fit
for end in "8 63 0.6 slow_63 ff_cold" "8 62 1 slow_62 ff_cold" "16 0 0.05 fast_0 ss_hot"; do
  read -r n band place label corner <<< "$end"
  name=range_${label}_$n
  fit=$root/tests/cases/fit_$corner.txt
  [[ -e $fit ]] || fail "$fit is missing"
  simulate "$name" cold n="$n" band="$band" place="$place"
  check "$name" "$cold_rule"
done
fit=$tt_fit

# BAND STEP OVER CORNERS
# DCO fits whose band step is about 70 and about 136 fine LSB (tests/cases/band_step_fit.sh
# rescales the coarse unit of the tt fit). Each locks from cold at N = 16 while the DCO drifts,
# and runs on until the fine code has crossed a rail. The 70 LSB fit drifts at 200 ppm a
# microsecond, because at 100 its code stays inside the band for the whole run. Pass: the
# cold-lock rule above, at least one band hop, the step calibrated at lock within 20 % and
# the step at the end within 5 % of the fit's own step between the bands the loop ended in.
# Falls of lock at the hop are printed, not judged.
for fitted in "step70 200" "step136 100"; do
  read -r label drift <<< "$fitted"
  name=band_$label
  step_fit=$root/tests/cases/fit_$label.txt
  [[ -e $step_fit ]] || fail "$step_fit is missing"
  run_status=0
  "$model" "$step_fit" cold n=16 drift_ppm_per_us="$drift" run_on=90000 logic_delay_ps="$logic_delay" record="$name.record" \
    > "$name.out" 2> "$name.err" || run_status=$?
  (( run_status == 0 )) || sed "s/^/logic: $name: /" "$name.err" >&2
  last_band=$(value "$name" band)
  fit_step=$(awk -v b="${last_band:-0}" '
    $1 == "point" { p[$2, $3] = 1 / $4; measured[$2] = 1 }
    function period(band, code,   low, high) {
      if ((band, code) in p) return p[band, code]
      for (low = band; low >= 0 && !(low in measured); low--);
      for (high = band; high < 64 && !(high in measured); high++);
      return p[low, code] + (p[high, code] - p[low, code]) * (band - low) / (high - low)
    }
    END {
      lower = (b > 0) ? b - 1 : b
      slope = (period(lower, 192) - period(lower, 0)) / 192
      printf "%.1f\n", (period(lower + 1, 0) - period(lower, 0)) / slope
    }' "$step_fit")
  echo "# $name: band step of the fit $fit_step LSB, calibrated $(value "$name" band_step_calibrated)," \
    "at the end $(value "$name" band_step), falls of lock $(value "$name" lock_drops)"
  check "$name" "$cold_rule && band_moves >= 1 && \
    band_step_calibrated > 0.8 * $fit_step && band_step_calibrated < 1.2 * $fit_step && \
    band_step > 0.95 * $fit_step && band_step < 1.05 * $fit_step"
done

# RESET IN ICARUS
reset_out=$(vvp -n "$reset_test" 2>&1) || { echo "$reset_out" >&2; fail "the reset test failed to run"; }
unknown=$(awk '$1 == "unknown_outputs" && $2 == "=" && $3 ~ /^[0-9]+$/ { print $3; found++ } END { exit found != 1 }' <<< "$reset_out") ||
  { echo "$reset_out" >&2; fail "the reset test printed no unknown_outputs"; }

# SUMMARY
for name in "${failed[@]}"; do echo "logic: failed case $name" >&2; done
echo "failures = $failures"
echo "cases = $cases"
echo "unknown_outputs = $unknown"
