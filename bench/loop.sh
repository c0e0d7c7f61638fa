#!/bin/bash
# Closed loop at one corner: every analog block on transistors, the logic in Icarus through d_cosim.
set -euo pipefail

# The body is one function, so that bash has read all of it before the first run starts.
main() {
  root=$(pwd)
  source "$root/bench/setup.sh"
  work=$SIGNOFF_DIR
  spiceinit "$work"
  cd "$work"
  source "$root/bench/loop_common.sh"
  ln -sf "$image" nosgear_cosim
  cycles=${LOOP_CYCLES:-112}         # most reference cycles when the gear never shifts

  # PRESET AND PLACEMENT
  fit_preset
  times > dco.cpu_after
  place_edge
  times > fit.cpu_after
  echo "band = $band"
  echo "preset_fine_lsb = $(calc "$preset_fine / 16")"
  echo "fit_top_ghz = $(calc "$f_top / 1e9")"
  echo "fit_bottom_ghz = $(calc "$f_bottom / 1e9")"
  echo "deck_shift_lsb = $deck_shift_lsb"
  echo "preset_error_lsb = $preset_error_lsb"
  echo "step_ps = $(calc "$step * 1e12")"
  echo "coarse_plate_start = $coarse_plate_start"
  echo "dco_fit_cpu_s = $(cpu_of dco.cpu_after)"
  echo "placement_runs = ${#placement_runs[@]}"
  cost_figures placement_ "${placement_runs[@]}"
  echo "fit_cpu_s = $(cpu_of fit.cpu_after)"

  # REGISTERS
  # The deck writes these through the logic's set-up before its first decision.
  echo "# registers: divide_ratio $divide_ratio, lock_window $lock_window, kp_wide $kp_wide, ki_wide $ki_wide" \
    "(the pull-in gains), kp_track $kp_track, ki_track $ki_track, shift_delay $shift_delay," \
    "preset_band $band, preset_fine $preset_fine"

  if [[ " $split_corners " == *" $SIGNOFF_CORNER "* ]]; then
    split_run
  else
    whole_run
  fi
  cost_figures "" "${placement_runs[@]}" "${deck_runs[@]}"
  times > all.cpu_after
  echo "cpu_s = $(cpu_of all.cpu_after)"
}

# WHOLE RUN
whole_run() {
  echo "# whole run: every analog block on transistors"
  local stop summary rows first_cycle first_time first_error shift_cycle tracking
  stop=$(calc "$ref_delay + ($cycles + 0.5) * $ref_period")
  deck closed "$(registers $kp_wide $ki_wide $kp_track $ki_track)" "$ref_delay" "$stop" shift
  run closed "$stop"
  deck_runs=(closed)
  cost_figures closed_ closed
  summary=$(loop_summary closed "")
  echo "$summary"
  read -r first_cycle first_time first_error < <(awk '!/^#/ {print $1, $2, $3; exit}' closed_table.txt)
  shift_cycle=$(echo "$summary" | value shift_cycle || true)
  if [ -n "$shift_cycle" ]; then
    tracking=$(echo "$summary" | value tracking_cycles)
    [ "$tracking" -eq "$tracking_cycles" ] || echo "# $tracking tracking cycles in the record, not $tracking_cycles" >&2
  fi
  echo "start_error_ps = $first_error"
  held_from_lock closed_table.txt
  cp closed_table.txt loop_table.txt

  # The deterministic jitter (dj_pp_ps) is taken over the tracking cycles after the hand-over,
  # where the tracking gains run on their own. The hand-over from the pull-in gains through the
  # filter's halving stages has its own peak to peak (hand_over_pp_ps).

  # POWER
  # Mean supply power over whole reference cycles: the tracking gear from its first cycle to
  # the last one measured, or the last 32 cycles when the gear never shifted. The logic's own
  # power is not in this deck.
  local last_time from window
  last_time=$(awk '!/^#/ {t = $2} END {print t}' closed_table.txt)
  if [ -n "$shift_cycle" ]; then
    from=$(awk -v k="$shift_cycle" '!/^#/ && $1 == k {print $2}' closed_table.txt)
    [ -n "$from" ] || bench_fail "shift cycle $shift_cycle is not in the table"
    window="the tracking gear"
  else
    from=$(awk -v t="$last_time" -v p="$ref_period" '!/^#/ && $2 >= t - 32 * p - p / 4 {print $2; exit}' closed_table.txt)
    window="the last 32 reference cycles or fewer, because the gear never shifted"
  fi
  power closed "$from" "$last_time" "$window"
  deck_scale_from closed "$from" "$last_time" "$window"
  delays closed
  hand_over "$first_cycle" "$first_error" 0 settling
  compare
}

# SPLIT RUN
# Ten reference cycles on transistors start in lock, in the wide gear from the deck's own
# preset with a phase error of check_start_error. They must hold the right count in every
# divided period and correct with the right sign, and the model is compared with them. The
# settling run from the deck's start error, the lock and the tracking cycles then run with the
# behavioural DCO and divider.
split_run() {
  echo "# split run: ten transistor cycles in lock, and the settling run with the behavioural DCO and divider"
  local stop summary first_cycle first_error last_time counted periods signs

  # TEN TRANSISTOR CYCLES
  ref_delay=$(calc "$first_ref + $placed * 1e-12 - $check_start_error")
  stop=$(calc "$ref_delay + ($check_cycles + 0.75) * $ref_period")
  record_levels=1
  deck check "$(registers $kp_wide $ki_wide $kp_track $ki_track)" "$ref_delay" "$stop"
  record_levels=0
  run check "$stop"
  deck_runs=(check)
  cost_figures check_ check
  summary=$(loop_summary check --early) || bench_fail "no cycle table from the ten transistor cycles"
  read -r first_cycle _ first_error < <(awk '!/^#/ {print $1, $2, $3; exit}' check_table.txt)
  last_time=$(awk '!/^#/ {t = $2} END {print t}' check_table.txt)
  read -r counted periods < <(count_errors check.txt "$ref_delay") || bench_fail "too few divided periods in the ten cycles"
  signs=$(sign_errors check_table.txt check.txt "$kp_wide") || bench_fail "no correction sign from the ten cycles"
  echo "check_cycles = $(echo "$summary" | value cycles)"
  echo "check_start_error_ps = $first_error"
  echo "check_error_final_ps = $(echo "$summary" | value error_final_ps)"
  echo "check_periods = $periods"
  echo "check_count_errors = $counted"
  echo "check_sign_errors = $signs"
  [ "$counted" -eq 0 ] || bench_fail "$counted divided periods of the ten transistor cycles miss N = $divide_ratio"
  [ "$signs" -eq 0 ] || bench_fail "$signs decisions of the ten transistor cycles correct with the wrong sign"
  power check "$(awk '!/^#/ {print $2; exit}' check_table.txt)" "$last_time" "the ten transistor cycles in the wide gear"
  deck_scale_from check "$(awk '!/^#/ {print $2; exit}' check_table.txt)" "$last_time" "the ten transistor cycles"
  delays check
  cp check_table.txt loop_table.txt
  hand_over "$first_cycle" "$first_error" 0 all

  # SETTLING RUN
  # The behavioural DCO extends the band ends linearly, so it needs the ends of a second band.
  local neighbour=$((band > 0 ? band - 1 : band + 1))
  if ! grep -q "^$neighbour 0 " dco_ends.txt; then
    dco --settle 1 --window 1.5 "$SIGNOFF_DIR/dco_neighbour" "$neighbour" 0 "$neighbour" 192 >> dco_ends.txt ||
      bench_fail "DCO band ends of band $neighbour failed"
  fi
  behavioural_cells "$divider_delay"
  views=behavioural
  step=$behavioural_step
  local transistor_placements=("${placement_runs[@]}")
  place_edge place_behavioural
  deck_runs+=("${placement_runs[@]}")
  placement_runs=("${transistor_placements[@]}")
  stop=$(calc "$ref_delay + ($cycles + 0.5) * $ref_period")
  deck settle "$(registers $kp_wide $ki_wide $kp_track $ki_track)" "$ref_delay" "$stop" shift
  run settle "$stop"
  deck_runs+=(settle)
  cost_figures settle_ settle
  echo "# lock, settling and tracking figures from the settling run (behavioural DCO and divider, transistor receiver, detector and buffer)"
  loop_summary settle ""
  echo "settle_start_error_ps = $(awk '!/^#/ {print $3; exit}' settle_table.txt)"
  echo "settle_preset_error_lsb = $preset_error_lsb"
  echo "# model comparison against the ten transistor cycles"
  compare
}

# held_from_lock TABLE: cycles from the lock cycle to the end of the record, and how many of
# them had lock low
held_from_lock() {
  awk '!/^#/ && NF >= 4 { if ($4 == 1 && first == "") first = $1; if (first != "") { held++; if ($4 != 1) lost++ } }
    END { if (first == "") { print "# lock never asserted, no cycles held"; exit }
      printf "held_cycles = %d\nheld_cycles_unlocked = %d\n", held, lost + 0 }' "$1"
}

# loop_summary NAME [--early]: the lock summary of NAME.txt, with its table in NAME_table.txt
loop_summary() {
  local name=$1 summary rows first_time early=()
  [ "${2:-}" = --early ] && early=(--early "v(early)")
  summary=$("$meas" loop "$name.txt" --ref "v(ref)" --div "v(div)" --lock "v(lock)" --gear "v(gear)" "${early[@]}" \
    --threshold "$threshold" --window-ps 10 --hand-over "$hand_over_cycles" --table "${name}_table.txt") ||
    bench_fail "the loop summary of $name failed"
  rows=$(grep -vc '^#' "${name}_table.txt" || true)
  [ "$rows" -ge 2 ] || bench_fail "${name}_table.txt holds $rows cycles"
  first_time=$(awk '!/^#/ {print $2; exit}' "${name}_table.txt")
  awk -v t="$first_time" -v d="$ref_delay" -v p="$ref_period" 'BEGIN { exit !(t > d && t < d + p / 2) }' ||
    bench_fail "the $name table does not start at the first reference edge ($first_time s)"
  echo "$summary"
}

# power NAME FROM TO WINDOW
power() {
  local current cycles_in
  cycles_in=$(calc "($3 - $2) / $ref_period" | awk '{printf "%d", $1 + 0.5}')
  [ "$cycles_in" -ge 1 ] || bench_fail "no whole reference cycle to average the power over"
  current=$("$meas" mean "$1.txt" "i(vdd)" --from "$2" --to "$3" | value mean) || bench_fail "no supply current"
  echo "# power over $4, $cycles_in reference cycles"
  echo "power_mw = $(calc "-1000 * $current * $vdd")"
  echo "power_cycles = $cycles_in"
}

# deck_scale_from NAME FROM TO WINDOW: the deck's ratio to the DCO alone over the cycles of
# the run that the power is taken over, which the model and the behavioural DCO take
deck_scale_from() {
  read -r deck_scale ratio_cycles < <(deck_ratio "$1.txt" "$2" "$3") ||
    bench_fail "no ratio of the deck to the DCO alone from $1"
  ratio_window=$4
  echo "deck_scale = $deck_scale"
  echo "deck_scale_cycles = $ratio_cycles"
}

# delays NAME: receiver and divider delays of the run, which the model comparison takes
delays() {
  refrx_delay=$("$meas" delay "$1.txt" "v(ref_in)" "v(ref)" --threshold "$threshold" | value delay_ps) ||
    bench_fail "no receiver delay"
  divider_delay=$("$meas" delay "$1.txt" "v(xnos.ck)" "v(div)" --threshold "$threshold" --from "$ref_delay" | value delay_ps) ||
    bench_fail "no divider delay"
  echo "refrx_delay_ps = $refrx_delay"
  echo "divider_delay_ps = $divider_delay"
}

# HAND-OVER TO THE MODEL COMPARISON
# hand_over FIRST_CYCLE START_ERROR SHIFT_DISABLE WINDOW
hand_over() {
  {
    echo "# generated by bench/loop.sh at corner $SIGNOFF_CORNER"
    echo "corner $SIGNOFF_CORNER"
    echo "refrx_delay_ps $refrx_delay"
    echo "divider_delay_ps $divider_delay"
    # The DCO alone and the whole deck differ by up to a third of an LSB at ff_cold, so the
    # model takes the points times the deck's own ratio, as the behavioural DCO does.
    echo "# points from bench/dco_freq.sh times $deck_scale, the deck's ratio to the DCO alone over $ratio_window"
    awk -v s="$deck_scale" '{printf "point %d %d %.10e\n", $1, $2, $3 * s}' preset_band_points.txt
  } > loop_fit.txt
  {
    echo "n $divide_ratio"
    echo "band $band"
    echo "preset_fine $preset_fine"
    echo "kp_wide $kp_wide"
    echo "ki_wide $ki_wide"
    echo "kp_track $kp_track"
    echo "ki_track $ki_track"
    echo "lock_window $lock_window"
    echo "shift_delay $shift_delay"
    echo "shift_disable $3"
    echo "start_error_ps $2"
    echo "first_cycle $1"
    echo "window $4"
  } > loop_run.txt
}

# A failed comparison leaves its own figures out, so that its row alone is not measured.
compare() {
  local result status=0
  times > loop.cpu_after
  echo "loop_cpu_s = $(cpu_of loop.cpu_after)"
  result=$("$root/bench/model_compare.sh" "$work") || status=$?
  echo "$result"
  (( status == 0 )) || echo "loop: the model comparison failed, so model_error_pct is missing" >&2
}

main "$@"; exit
