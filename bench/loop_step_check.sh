#!/bin/bash
# Convergence of the closed loop in its maximum time step, against the finest step.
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

  read -r -a steps <<< "${LOOP_CHECK_STEPS:-1.25e-12 3e-12 4e-12}"
  read -r -a kinds <<< "${LOOP_CHECK_KINDS:-closed open}"
  checked_cycles=8
  zero_band_ps=0.5
  tolerance_ps=1

  # PRESET
  # The DCO alone is measured once at the bench's step. For its closed run every step then
  # sets its own preset from the deck at that step and places its own first edge, as the loop
  # bench does, because the ring's frequency moves with the step (about 0.14 % from 1.25 to
  # 5 ps at tt). The open runs all take the finest step's preset and first edge, because two
  # presets with different fractions give the sigma-delta different code patterns.
  bench_step=$step
  fit_preset
  fitted_fine=$preset_fine
  preset_tolerance_lsb=0.0625
  placement_passes=3
  echo "band = $band"
  echo "fit_step_ps = $(calc "$bench_step * 1e12")"
  echo "start_error_ps = $(calc "$start_error * 1e12")"

  # RUNS
  # Each step runs in a subshell, so that a step which aborts fails that step alone.
  labels=()
  for step in "${steps[@]}"; do
    label=$(calc "$step * 1e12" | tr . p)ps
    labels+=("$label")
    if ! (step_runs "$label" "$([ "$label" = "${labels[0]}" ] && echo finest)"); then
      echo "# the $label runs failed" >&2
      : > "closed_$label.cycles"
      : > "open_$label.cycles"
    fi
  done

  # COMPARISON
  # Against the finest step, cycle by cycle from the first decision. The closed runs are
  # compared up to the first decision whose error lies within zero_band_ps of zero in either
  # run, because from there on a bang-bang loop may decide either way on numerical noise. Each
  # closed run has its own preset, and the sigma-delta rounds the same filter levels to another
  # code pattern for each fraction of the preset. One code held for a reference cycle moves the
  # divided edge by about 1.6 ps at tt, whatever the step. That phase is known from the
  # record's code lines and the preset, and is taken out before the closed runs are compared.
  # The raw difference is printed beside it. The open runs, with every gain at zero,
  # are compared over all their cycles after a straight line is taken out of their difference.
  # The line is the start and frequency that move with the step, which the loop bench's own
  # placement takes out. The largest step taken is the largest whose every smaller step passed
  # too.
  finest=${labels[0]}
  if [[ " ${kinds[*]} " != *" closed "* || " ${kinds[*]} " != *" open "* ]]; then
    for label in "${labels[@]:1}"; do
      [[ " ${kinds[*]} " == *" open "* ]] && echo "open_error_diff_${label}_ps = $(compare_open "open_$finest.cycles" "open_$label.cycles")"
    done
    echo "# only the ${kinds[*]} runs ran, so no step is taken"
    times > all.cpu_after
    echo "cpu_s = $(cpu_of all.cpu_after)"
    return
  fi
  [ -s "closed_$finest.cycles" ] && [ -s "open_$finest.cycles" ] || bench_fail "the finest step's runs failed"
  echo "# closed runs: cycle, then error_ps, early and the sigma-delta's phase in ps of each step: ${labels[*]}"
  paste -d " " $(printf "closed_%s.cycles " "${labels[@]}") | sed 's/^/# /'
  echo "# open runs: cycle, then error_ps and early of each step: ${labels[*]}"
  paste -d " " $(printf "open_%s.cycles " "${labels[@]}") | sed 's/^/# /'
  largest=""
  passing=1
  for label in "${labels[@]:1}"; do
    if [ -s "closed_$label.cycles" ] && [ -s "open_$label.cycles" ]; then
      read -r compared closed_difference flips raw_difference < <(compare_closed "closed_$finest.cycles" "closed_$label.cycles") ||
        bench_fail "the $label closed run's cycles do not match the $finest run's"
      open_difference=$(compare_open "open_$finest.cycles" "open_$label.cycles") ||
        bench_fail "the $label open run's cycles do not match the $finest run's"
      echo "closed_cycles_compared_$label = $compared"
      echo "closed_error_diff_${label}_ps = $closed_difference"
      echo "closed_raw_error_diff_${label}_ps = $raw_difference"
      echo "closed_decision_diffs_$label = $flips"
      echo "open_error_diff_${label}_ps = $open_difference"
      if [ "$passing" = 1 ] && [ "$flips" -eq 0 ] && [ "$compared" -ge 3 ] &&
        awk -v a="$closed_difference" -v b="$open_difference" -v t="$tolerance_ps" 'BEGIN { exit !(a <= t && b <= t) }'; then
        largest=${label%ps}
      else
        passing=0
      fi
    else
      echo "aborted_$label = 1"
      passing=0
    fi
  done
  [ -n "$largest" ] || largest=${finest%ps}
  echo "largest_step_ps = ${largest/p/.}"
  times > all.cpu_after
  echo "cpu_s = $(cpu_of all.cpu_after)"
}

# step_runs LABEL: placement, then the closed run and the open run with every gain at zero
# step_runs LABEL [finest]: placement, then the closed run and the open run with every gain at
# zero. The finest step leaves its preset and first edge in finest_placement.txt.
step_runs() {
  local label=$1 finest=${2:-} stop kind gains table
  preset_fine=$fitted_fine
  if [[ -n $finest || " ${kinds[*]} " == *" closed "* ]]; then
    place_edge "place_${label}_"
    echo "preset_fine_lsb_$label = $(calc "$preset_fine / 16")"
    echo "preset_error_lsb_$label = $preset_error_lsb"
    cost_figures "placement_${label}_" "${placement_runs[@]}"
  fi
  [[ -z $finest ]] || echo "$preset_fine $ref_delay" > finest_placement.txt
  for kind in "${kinds[@]}"; do
    gains="$kp_wide $ki_wide $kp_track $ki_track"
    if [ "$kind" = open ]; then
      gains="0 0 0 0"
      read -r preset_fine ref_delay < finest_placement.txt
    fi
    stop=$(calc "$ref_delay + ($checked_cycles + 0.75) * $ref_period")
    deck "${kind}_$label" "$(registers $gains)" "$ref_delay" "$stop"
    run "${kind}_$label" "$stop"
    cost_figures "${kind}_${label}_" "${kind}_$label"
    table=${kind}_$label.table
    "$meas" loop "${kind}_$label.txt" --ref "v(ref)" --div "v(div)" --lock "v(lock)" --gear "v(gear)" --early "v(early)" \
      --threshold "$threshold" --window-ps 10 --table "$table" > /dev/null || bench_fail "no cycle table from the $label $kind run"
    awk -v d="$ref_delay" '!/^#/ && NF == 6 && $2 > d {print $1, $2, $3, $6}' "$table" | head -n $checked_cycles |
      sigma_delta_phase "${kind}_$label.txt" > "${kind}_$label.cycles" || bench_fail "no code pattern in the $label $kind run"
    [ "$(wc -l < "${kind}_$label.cycles")" -eq "$checked_cycles" ] ||
      bench_fail "the $label $kind run measured fewer than $checked_cycles cycles"
  done
}

# SIGMA-DELTA PHASE
# sigma_delta_phase RECORD: reads "cycle t_ref error early" lines and adds the phase in ps that
# the code in force has put on the divided edge since the first of them, against the preset
# level: the code less the preset, times the fine step in period at the preset band's points
# (code_a to code_b), over every ring period at the target frequency.
sigma_delta_phase() {
  local step_s
  step_s=$(awk -v a="$code_a" -v b="$code_b" -v fa="$f_a" -v fb="$f_b" 'BEGIN { printf "%.6e", (1 / fb - 1 / fa) / (b - a) }')
  awk -v h="$threshold" -v preset="$(calc "$preset_fine / 16")" -v step="$step_s" -v ring="$(calc "1 / $target_hz")" '
    function code_now(   value, i) { value = 0; for (i in column) if ($i > h) value += 2 ^ column[i]; return value }
    NR == FNR { n++; cycle[n] = $1; edge[n] = $2; error[n] = $3; early[n] = $4; next }
    FNR == 1 {
      for (i = 1; i <= NF; i++) if ($i ~ /^v\(code[0-7]\)$/) { column[i] = substr($i, 7, 1) + 0; lines++ }
      if (lines != 8 || n < 2) { bad = 1; exit }
      k = 1
      next
    }
    {
      if (last_time != "") {
        from = last_time
        while (k <= n && edge[k] <= $1) {
          if (k > 1 && edge[k] > from) phase += (edge[k] - from) * (held - preset)
          if (edge[k] > from) from = edge[k]
          moved[k++] = phase
        }
        if (k > 1 && k <= n && $1 > from) phase += ($1 - from) * (held - preset)
      }
      held = code_now(); last_time = $1
    }
    END {
      if (bad || k <= n) exit 1
      for (i = 1; i <= n; i++) printf "%d %.6f %d %.6f\n", cycle[i], error[i], early[i], moved[i] * step / ring * 1e12
    }' - "$1"
}

# compare_closed FINEST OTHER: cycles compared, largest error difference once each run's
# sigma-delta phase is taken out, decision differences, and the largest raw difference
compare_closed() {
  awk -v zero="$zero_band_ps" '
    FNR == 1 { file++ }
    file == 1 { n1++; cycle[n1] = $1; error[n1] = $2; early[n1] = $3; pattern[n1] = $4; next }
    { n2++; other_cycle[n2] = $1; other_error[n2] = $2; other_early[n2] = $3; other_pattern[n2] = $4 }
    END {
      if (n1 != n2) exit 1
      for (i = 1; i <= n1; i++) {
        if (other_cycle[i] != cycle[i]) exit 1
        a = error[i] < 0 ? -error[i] : error[i]
        b = other_error[i] < 0 ? -other_error[i] : other_error[i]
        if (a < zero || b < zero) break
        x = (other_error[i] - other_pattern[i]) - (error[i] - pattern[i]); if (x < 0) x = -x; if (x > worst) worst = x
        y = other_error[i] - error[i]; if (y < 0) y = -y; if (y > raw) raw = y
        if (other_early[i] != early[i]) flips++
        compared++
      }
      printf "%d %.4f %d %.4f\n", compared, worst, flips, raw
    }' "$1" "$2"
}

# compare_open FINEST OTHER: largest error difference over every cycle once the difference's
# least-squares line is taken out
compare_open() {
  awk '
    FNR == 1 { file++ }
    file == 1 { cycle[FNR] = $1; error[FNR] = $2; n1 = FNR; next }
    { if ($1 != cycle[FNR]) bad = 1; d[FNR] = $2 - error[FNR]; n2 = FNR }
    END {
      if (bad || n1 != n2 || n1 < 3) exit 1
      for (i = 1; i <= n1; i++) { sx += i; sy += d[i]; sxx += i * i; sxy += i * d[i] }
      slope = (n1 * sxy - sx * sy) / (n1 * sxx - sx * sx); offset = (sy - slope * sx) / n1
      for (i = 1; i <= n1; i++) { x = d[i] - offset - slope * i; if (x < 0) x = -x; if (x > worst) worst = x }
      printf "%.4f\n", worst
    }' "$1" "$2"
}

main "$@"; exit
