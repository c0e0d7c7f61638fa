#!/bin/bash
# Convergence of the closed loop in its time step: the first ten closed-loop cycles at each
# maximum step must give the same decisions as the finest and a phase error within 0.2 ps of it.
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

  read -r -a steps <<< "${LOOP_CHECK_STEPS:-1.25e-12 2.5e-12 5e-12}"
  checked_cycles=10
  tolerance_ps=0.2

  # PRESET
  # The DCO alone is measured once at the bench's step. With LOOP_CHECK_PLACEMENT=own (the
  # default) every step then sets its own preset from the deck at that step and places its own
  # first edge, as the loop bench does; with "shared" every step runs the deck placed at the
  # bench's step. The ring's frequency moves with the step, so the shared runs drift apart.
  mode=${LOOP_CHECK_PLACEMENT:-own}
  [[ $mode == own || $mode == shared ]] || bench_fail "LOOP_CHECK_PLACEMENT must be own or shared"
  bench_step=$step
  fit_preset
  fitted_fine=$preset_fine
  echo "band = $band"
  echo "fit_step_ps = $(calc "$bench_step * 1e12")"
  if [[ $mode == shared ]]; then
    place_edge
  else
    preset_tolerance_lsb=0.03125
    placement_passes=5
  fi

  # RUNS
  labels=()
  for step in "${steps[@]}"; do
    label=$(calc "$step * 1e12" | tr . p)ps
    labels+=("$label")
    if [[ $mode == own ]]; then
      preset_fine=$fitted_fine
      place_edge
      echo "preset_fine_lsb_$label = $(calc "$preset_fine / 16")"
      echo "preset_error_lsb_$label = $preset_error_lsb"
    fi
    stop=$(calc "$ref_delay + ($checked_cycles + 0.75) * $ref_period")
    deck "check_$label" "$(registers $kp_wide $ki_wide $kp_track $ki_track)" "$ref_delay" "$stop"
    run "check_$label" "$stop"
    "$meas" loop "check_$label.txt" --ref "v(ref)" --div "v(div)" --lock "v(lock)" --gear "v(gear)" --early "v(early)" \
      --threshold "$threshold" --window-ps 10 --table "check_$label.table" > /dev/null || bench_fail "no cycle table from the $label run"
    awk '!/^#/ && NF == 6 && $2 > d {print $1, $3, $6}' d="$ref_delay" "check_$label.table" | head -n $checked_cycles > "cycles_$label.txt"
    rows=$(wc -l < "cycles_$label.txt")
    [ "$rows" -eq "$checked_cycles" ] || bench_fail "the $label run measured $rows closed-loop cycles, not $checked_cycles"
    echo "cpu_${label}_s = $(calc "$(cpu_of "check_$label.cpu_after") - $(cpu_of "check_$label.cpu_before")")"
  done

  # COMPARISON
  # Against the finest step, cycle by cycle from the first decision. The largest step taken is
  # the largest whose every smaller step passed too.
  echo "# cycle, then error_ps and early of each step: ${labels[*]}"
  paste -d " " $(printf "cycles_%s.txt " "${labels[@]}") | sed 's/^/# /'
  finest=${labels[0]}
  largest=${finest%ps}
  passing=1
  for label in "${labels[@]:1}"; do
    read -r difference decisions < <(awk -v n="$checked_cycles" '
      FNR == 1 { file++ }
      file == 1 { seen1++; error[seen1] = $2; early[seen1] = $3; cycle[seen1] = $1 }
      file == 2 { seen2++; if ($1 != cycle[seen2]) bad = 1
        x = $2 - error[seen2]; if (x < 0) x = -x; if (x > worst) worst = x
        if ($3 != early[seen2]) flips++ }
      END { if (bad || seen1 != n || seen2 != n) exit 1; printf "%.4f %d\n", worst, flips }' \
      "cycles_$finest.txt" "cycles_$label.txt") || bench_fail "the $label run's cycles do not match the $finest run's"
    echo "error_diff_${label}_ps = $difference"
    echo "decision_diffs_$label = $decisions"
    if [ "$passing" = 1 ] && [ "$decisions" -eq 0 ] && awk -v x="$difference" -v t="$tolerance_ps" 'BEGIN { exit !(x <= t) }'; then
      largest=${label%ps}
    else
      passing=0
    fi
  done
  echo "largest_step_ps = ${largest/p/.}"
  times > all.cpu_after
  echo "cpu_s = $(cpu_of all.cpu_after)"
}

main "$@"; exit
