#!/bin/bash
set -euo pipefail

source "$(dirname "$0")/setup.sh"
trap 'echo "dco_noise: stopped at line $LINENO" >&2' ERR

steps_per_cycle=100
kick_share=0.01
code=""
saved_state=""
while [[ $# -gt 0 ]]; do
  case $1 in
    --steps) steps_per_cycle=$2; shift ;;
    --kick) kick_share=$2; shift ;;
    --code) code="$2 $3"; shift 2 ;;
    --state) saved_state=$2; shift ;;
    *) echo "usage: dco_noise.sh [--steps N] [--kick SHARE] [--code BAND FINE] [--state FILE]" >&2; exit 2 ;;
  esac
  shift
done

work=$(cd "$SIGNOFF_DIR" && pwd)
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
target_hz=4.0e9

# SETTINGS
# At tt, 200 steps a cycle moved every figure by under 0.6 % against 100, and kicks of 2 %
# of the swing charge moved them by under 1 % against 1 %. Six kicks a node moved them by
# under 1 % against eight, and four by up to 1.1 %.
kicks_per_node=6
spacing_cycles=1.3666667   # kick to kick, 41/30
guard_cycles=0.25      # crossings left out after each kick
lead_ns=4.5
lead_from_state_ns=1.2
tail_ns=1.0
bias_points=24
sense_ohm=1

calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

# log_cost NAME LOG: a transient's time points and Newton iterations, from its rusage lines
: > "$work/runs.cost"
log_cost() {
  awk -v name="$1" '/^Transient timepoints = / { points = $4 } /^Transient iterations = / { iterations = $4 }
    END { if (points == "" || iterations == "") exit 1; print name, points, iterations }' "$2" >> "$work/runs.cost" ||
    bench_fail "no time points or iterations in $2"
}

# check_run NAME LOG: ngspice can end a failed run with exit code 0.
# The varactors, with source, drain and body on one net, leave singular internal nodes in the
# first Newton passes of an operating point. gmin stepping clears them, so a singular matrix
# fails the run only when no stepping completed after it.
check_run() {
  if grep -qiE 'error|timestep too small|aborted|simulation interrupted' "$2"; then
    bench_fail "ngspice reported a failure in $1 (see $2)"
  fi
  if awk 'tolower($0) ~ /singular/ { open = 1 } /stepping completed/ { open = 0 } END { exit !open }' "$2"; then
    bench_fail "ngspice met a singular matrix in $1 (see $2)"
  fi
}

# CODE FOR 4.0 GHZ
# A position u = band + fine/128 counts band steps, the fine range spanning about 1.5 to 2 of
# them. A pilot at band 8 and an assumed slope of 4 % of the period a band step give a first
# code, and check runs then step along the fine code until one lies within 0.5 % of 4.0 GHz.
# The check runs at the step of the kick run, because the period moves with the step, and the
# pilot at 3 ps, because 5 ps failed to converge at ff_cold on the fastest bands. With --state
# the check starts from the saved state with no lead, and dco_freq.sh refuses a code that would
# open a switch against it, which holds for the kick run as well.
freq_run() {
  local name=$1 step=$2 window=$3 start=(--lead 0.3)
  shift 3
  [[ -z $saved_state || $name == pilot ]] || start=(--from-state "$saved_state" --lead 0)
  "$root/bench/dco_freq.sh" --step "$step" --settle 0.4 --window "$window" "${start[@]}" "$work/$name" "$@" \
    > "$work/$name.out" 2> "$work/$name.err" || { tail -n 3 "$work/$name.err" >&2; bench_fail "$name run failed"; }
  log_cost "$name" "$work/$name/dco.log"
}
# position U: the band and fine code nearest to u, with the fine code as near mid-range as the band allows
code_at() { awk -v u="$1" 'BEGIN {
  band = int(u - 0.75 + 0.5); if (band < 0) band = 0; if (band > 63) band = 63
  fine = int((u - band) * 128 + 0.5); if (fine < 0) fine = 0; if (fine > 192) fine = 192
  print band, fine }'; }
target_ps=$(calc "1e12 / $target_hz")
check_at() {
  freq_run check "$(calc "$target_ps / $steps_per_cycle")" 1.2 "$1" "$2"
  check_ps=$(awk -F, 'NR == 2 { printf "%.6f", 1e12 / $5 }' "$work/check/points.csv")
  [[ -n $check_ps ]] || bench_fail "the check run gave no frequency"
}
if [[ -z $code ]]; then
  freq_run pilot 3 1.4 8 0
  pilot_ps=$(awk 'NF == 3 { printf "%.6f", 1e12 / $3 }' "$work/pilot.out")
  [[ -n $pilot_ps ]] || bench_fail "the pilot run gave no period"
  read -r band fine < <(code_at "$(calc "8 + ($target_ps - $pilot_ps) / (0.04 * $pilot_ps)")")

  # Secant steps on the fine code within the band, at most five check runs. The first step
  # takes the assumed slope, so a fine range that spans more or fewer band steps than assumed
  # only costs a run. A code past a rail moves the band by one and starts again at mid-range.
  last_fine=""
  for attempt in 1 2 3 4 5; do
    check_at "$band" "$fine"
    awk -v p="$check_ps" -v t="$target_ps" 'BEGIN { exit !(p < 1.005 * t && p > 0.995 * t) }' && break
    (( attempt < 5 )) || break
    next_fine=$(awk -v f="$fine" -v p="$check_ps" -v lf="$last_fine" -v lp="${last_ps:-0}" -v t="$target_ps" 'BEGIN {
      slope = 0.04 * p / 128
      if (lf != "" && (f - lf >= 2 || lf - f >= 2) && (p - lp) / (f - lf) > 0) slope = (p - lp) / (f - lf)
      printf "%d\n", f + (t - p) / slope + (t > p ? 0.5 : -0.5) }')
    last_fine=$fine
    last_ps=$check_ps
    if (( next_fine < 0 )); then
      (( band > 0 )) || bench_fail "4.0 GHz lies above band 0 fine 0"
      band=$((band - 1)); fine=96; last_fine=""
    elif (( next_fine > 192 )); then
      (( band < 63 )) || bench_fail "4.0 GHz lies below band 63 fine 192"
      band=$((band + 1)); fine=96; last_fine=""
    else
      fine=$next_fine
    fi
  done
else
  read -r band fine <<< "$code"
  check_at "$band" "$fine"
fi
period_ps=$check_ps
# Supply charge a cycle over the five nodes, only to size the kicks.
swing_fc=$(awk -F, -v vdd="$vdd" 'NR == 2 { printf "%.5g", $6 / vdd / $5 / 5 * 1e15 }' "$work/check/points.csv")

# KICK RUN
# One transient at that code. After the lead, the last cycle before the kicks gives the bias
# points of the noise runs, and then every ring node takes 6 current kicks in turn. Kicks are
# 41/30 cycles apart, so that the kicks on a node fall at 6 phases and the five nodes
# interleave them into 30 phases (node k runs 0.6 k cycles behind ring0). The ring's swing
# recovers within 0.2 cycles of a kick (the sensitivity moved by 0.4 % of its rms between
# guards of 0.2 and 0.5 cycles at tt), so a quarter cycle after each kick is left out and
# the rest of the spacing still holds a crossing of every node both ways. The signs go
# + + - - so that the slow drift of the ring's frequency, as its open bank plates settle for
# tens of ns after the start, cancels in the mean of the sensitivity.
kick=$work/kick
mkdir -p "$kick"
spiceinit "$kick"
cp "$work/check/clock_load.sp" "$kick/" || bench_fail "no clock load from the check run"
# From a saved state the ring runs with en high and its plates near their running bias, so
# the kicks need only a short lead and the ring drifts far less while they come.
if [[ -n $saved_state ]]; then
  cp "$saved_state" "$kick/state.sp" || bench_fail "no saved state in $saved_state"
  lead_ns=$lead_from_state_ns
else
  : > "$kick/state.sp"
fi
kicks=$((5 * kicks_per_node))
step_ps=$(calc "$period_ps / $steps_per_cycle")
kick_fc=$(calc "$swing_fc * $kick_share")
stop_ns=$(calc "$lead_ns + (($kicks - 1) * $spacing_cycles + 2) * $period_ps / 1000 + $tail_ns")

# The pulse rises and falls in 1 ps and is flat for 2 ps, so it carries its current for 3 ps
# in all, well inside a stage delay.
awk -v kicks="$kicks" -v lead="$lead_ns" -v period="$period_ps" -v spacing="$spacing_cycles" \
    -v charge="$kick_fc" -v list="$kick/kicks.txt" '
  BEGIN {
    for (m = 0; m < kicks; m++) {
      node = m % 5
      sign = (m % 4 < 2) ? 1 : -1
      amps = sign * charge * 1e-15 / 3e-12
      start = lead * 1e3 + 0.5 * period + m * spacing * period
      pwl[node] = pwl[node] sprintf(" %.4fp 0 %.4fp %.6g %.4fp %.6g %.4fp 0", start, start + 1, amps, start + 3, amps, start + 4)
      printf "%d %d %.6e %.6e\n", m, node, (start + 2) * 1e-12, sign * charge * 1e-15 > list
    }
    for (node = 0; node < 5; node++) printf "ikick%d vss xdco.ring%d pwl(0 0%s)\n", node, node, pwl[node]
  }' > "$kick/kicks.sp"

# Fine elements on one node in one state are identical, so one of each class is simulated.
awk -v fine="$fine" 'BEGIN {
  for (node = 0; node < 5; node++) {
    on = off = ""; count_on = count_off = 0
    for (j = node; j < 192; j += 5) if (j < fine) { if (on == "") on = j; count_on++ } else { off = j; count_off++ }
    if (count_on) print node, "on", on, count_on
    if (count_off) print node, "off", off, count_off
  }
}' > "$work/fine_classes.txt"

wrap() { fold -w 100 -s | sed '2,$s/^/+ /'; }
{
  echo "DCO impulse sensitivity, band $band fine $fine"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include clock_load.sp"
  echo ".include kicks.sp"
  echo ".include state.sp"
  echo
  echo "* SUPPLIES"
  echo "vdd vdd_dco 0 {vdd}"
  echo "vss vss 0 0"
  echo "vload vdd_load 0 {vdd}"
  echo
  echo "* CODES AND ENABLE"
  for ((bit = 0; bit < 6; bit++)); do
    if (( (band >> bit) & 1 )); then level=$vdd; else level=0; fi
    echo "vband$bit band${bit}_level 0 $level"
  done
  for ((bit = 0; bit < 192; bit++)); do
    if (( bit < fine )); then level=$vdd; else level=0; fi
    echo "vfine$bit fine${bit}_level 0 $level"
  done
  if [[ -n $saved_state ]]; then echo "ven en_level 0 $vdd"; else echo "ven en_level 0 pwl(0 0 0.1n 0 0.12n $vdd)"; fi
  for line in en band{0..5} fine{0..191}; do
    echo "r$line ${line}_level $line {1k*rspread}"
    echo "cw_$line $line vss {1f*wlscale*cspread}"
  done
  echo
  echo "* DCO AND ITS CLOCK LOAD"
  {
    printf 'xdco band0 band1 band2 band3 band4 band5'
    for ((bit = 0; bit < 192; bit++)); do printf ' fine%d' "$bit"; done
    printf ' en ck vdd_dco vss dco\n'
  } | wrap
  echo "xload vss vdd_load ck ck_load INVx1_ASAP7_75t_L"
  echo "cw_ck ck vss {2f*wlscale*cspread}"
  echo
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  # The same solver settings as the DCO bench's deck, for the varactors' internal nodes.
  echo "option method=trap rshunt=1e9 klu"
  echo "tran ${step_ps}p ${stop_ns}n 0 ${step_ps}p"
  echo "rusage traniter tranpoints"
  {
    printf 'wrdata wave.txt i(vdd)'
    for node in 0 1 2 3 4; do printf ' v(xdco.ring%d)' "$node"; done
    printf ' v(xdco.stage0_n)'
    for node in 0 1 2 3 4; do printf ' v(xdco.dummy%d)' "$node"; done
    printf ' v(xdco.ck_bar)'
    for ((bit = 0; bit < 6; bit++)); do for node in 0 1 2 3 4; do printf ' v(xdco.bank_band%d_%d)' "$bit" "$node"; done; done
    echo
  } | wrap
  echo ".endc"
  echo ".end"
} > "$kick/kick.sp"
(cd "$kick" && ngspice -b kick.sp > kick.log 2>&1) || bench_fail "ngspice failed on the kick run (see $kick/kick.log)"
check_run "the kick run" "$kick/kick.log"
log_cost kick "$kick/kick.log"
[[ -s $kick/wave.txt ]] && awk -v stop="$stop_ns" 'END { exit !($1 >= stop * 1e-9 * 0.999) }' "$kick/wave.txt" ||
  bench_fail "the kick run ended early"

# IMPULSE SENSITIVITY
# Crossings of every ring node at half supply, both ways, found on a cubic through four
# samples. Each crossing is the offset of its node and direction, plus its cycle count times
# one common period, plus the phase offset of its segment between kicks. Crossings within
# the guard after a kick are left out, and every node and direction weighs the same in each
# segment, so that a slow change of one node's edge shape does not read as a phase step.
# The fit starts one cycle before the lead ends.
awk -v half="$half" -v start="$(calc "$lead_ns * 1e3 - $period_ps")" -v guard="$guard_cycles" \
    -v period="$period_ps" -v fit_file="$work/fit_phase.txt" '
  function lagrange(x,   sum, i, j, w) {
    sum = 0
    for (i = 0; i < 4; i++) {
      w = cv[i]
      for (j = 0; j < 4; j++) if (j != i) w *= (x - ct[j]) / (ct[i] - ct[j])
      sum += w
    }
    return sum
  }
  function crossing(low, high, rising,   k, middle) {
    for (k = 0; k < 40; k++) {
      middle = (low + high) / 2
      if ((lagrange(middle) < half) == rising) low = middle; else high = middle
    }
    return (low + high) / 2
  }
  FILENAME ~ /kicks.txt$/ { kick_time[$1] = $3 * 1e12; kick_node[$1] = $2; kick_charge[$1] = $4; kicks = $1 + 1; next }
  FNR == 1 { for (i = 1; i <= NF; i++) if ($i ~ /^v\(xdco\.ring[0-4]\)$/) column[substr($i, 12, 1)] = i; next }
  {
    n++; t[n] = $1 * 1e12
    for (node = 0; node < 5; node++) v[node, n] = $(column[node])
  }
  END {
    for (node = 0; node < 5; node++) if (!(node in column)) { print "no ring" node " in the record" > "/dev/stderr"; exit 1 }
    # crossings, kind = 2 node + rising + 1
    count = 0
    for (node = 0; node < 5; node++) {
      cycle[0] = cycle[1] = 0
      for (i = 3; i < n; i++) {
        a = v[node, i - 1] - half; b = v[node, i] - half
        if ((a < 0) == (b < 0)) continue
        rising = (a < 0)
        for (j = 0; j < 4; j++) { ct[j] = t[i - 2 + j]; cv[j] = v[node, i - 2 + j] }
        time = crossing(t[i - 1], t[i], rising)
        if (time < start) continue
        segment = 0
        for (k = 0; k < kicks; k++) if (kick_time[k] <= time) segment = k + 1
        index_ = cycle[rising]++
        if (segment > 0 && time - kick_time[segment - 1] < guard * period) continue
        count++
        kind[count] = 2 * node + rising + 1; cycles[count] = index_; seg[count] = segment; at[count] = time
        seen[segment, kind[count]]++
      }
    }
    for (k = 0; k <= kicks; k++) for (d = 1; d <= 10; d++) if (!((k, d) in seen)) {
      printf "segment %d has no crossing of kind %d\n", k, d > "/dev/stderr"; exit 1
    }

    # normal equations: offsets 1 to 10, period 11, segments 12 on
    size = 11 + kicks
    for (r = 1; r <= size; r++) { rhs[r] = 0; for (s = 1; s <= size; s++) matrix[r, s] = 0 }
    for (c = 1; c <= count; c++) {
      w = 1 / seen[seg[c], kind[c]]
      delete coef
      coef[kind[c]] = 1; coef[11] = cycles[c]
      if (seg[c] > 0) coef[11 + seg[c]] = 1
      for (r in coef) { rhs[r] += w * coef[r] * at[c]; for (s in coef) matrix[r, s] += w * coef[r] * coef[s] }
    }
    for (p = 1; p <= size; p++) {
      best = p
      for (r = p + 1; r <= size; r++) if (abs(matrix[r, p]) > abs(matrix[best, p])) best = r
      if (best != p) {
        for (s = 1; s <= size; s++) { x = matrix[p, s]; matrix[p, s] = matrix[best, s]; matrix[best, s] = x }
        x = rhs[p]; rhs[p] = rhs[best]; rhs[best] = x
      }
      if (matrix[p, p] == 0) { print "the phase fit is singular" > "/dev/stderr"; exit 1 }
      for (r = p + 1; r <= size; r++) {
        f = matrix[r, p] / matrix[p, p]
        if (f == 0) continue
        for (s = p; s <= size; s++) matrix[r, s] -= f * matrix[p, s]
        rhs[r] -= f * rhs[p]
      }
    }
    for (p = size; p >= 1; p--) { x = rhs[p]; for (s = p + 1; s <= size; s++) x -= matrix[p, s] * solution[s]; solution[p] = x / matrix[p, p] }

    residual = weight = 0
    for (c = 1; c <= count; c++) {
      w = 1 / seen[seg[c], kind[c]]
      e = at[c] - solution[kind[c]] - cycles[c] * solution[11] - (seg[c] > 0 ? solution[11 + seg[c]] : 0)
      residual += w * e * e; weight += w
    }
    T = solution[11]
    printf "period_ps %.6f\ncrossings %d\nresidual_fs %.3f\n", T, count, sqrt(residual / weight) * 1e3 > fit_file
    for (node = 0; node < 5; node++) printf "rising_ps %d %.6f\n", node, solution[2 * node + 2] > fit_file

    # phase 0 is the rising crossing of the kicked node
    print "kick,node,phase,time_s,charge_c,shift_s,h_s_per_c"
    theta[0] = 0
    for (k = 1; k <= kicks; k++) theta[k] = solution[11 + k]
    for (k = 0; k < kicks; k++) {
      node = kick_node[k]
      phase = (kick_time[k] - solution[2 * node + 2] - theta[k]) / T
      phase -= int(phase); if (phase < 0) phase += 1
      shift = (theta[k + 1] - theta[k]) * 1e-12
      printf "%d,%d,%.5f,%.6e,%.5e,%.6e,%.6e\n", k, node, phase, kick_time[k] * 1e-12, kick_charge[k], shift, shift / kick_charge[k]
    }
  }
  function abs(x) { return x < 0 ? -x : x }' "$kick/kicks.txt" "$kick/wave.txt" > "$work/isf.csv" ||
  bench_fail "no impulse sensitivity from the kick run"

# BIAS POINTS
# One cycle from a rising crossing of ring0 that ends before the first kick, sampled at
# equal steps and interpolated linearly between the samples of the record.
awk -v points="$bias_points" -v fit_file="$work/fit_phase.txt" -v kicks_file="$kick/kicks.txt" '
  BEGIN {
    while ((getline line < fit_file) > 0) {
      split(line, part, " ")
      if (part[1] == "period_ps") period = part[2]
      if (part[1] == "rising_ps" && part[2] == 0) rising = part[3]
    }
    getline line < kicks_file; split(line, part, " "); first_kick = part[3] * 1e12
    cycle = int((first_kick - period - rising) / period); if (rising + cycle * period + period > first_kick) cycle--
    from = rising + cycle * period
    for (k = 0; k < points; k++) want[k] = from + k * period / points
    j = 0
  }
  NR == 1 {
    printf "time_s"
    for (i = 2; i <= NF; i++) { name = $i; gsub(/^v\(xdco\.|^i\(|\)$/, "", name); printf " %s", name }
    printf "\n"; next
  }
  {
    t = $1 * 1e12
    if (t > from && last_t < from + period) {
      low = last_t < from ? from : last_t; high = t > from + period ? from + period : t
      if (high > low) charge -= (last[2] + $2) / 2 * (high - low) * 1e-12
    }
    while (j < points && t >= want[j]) {
      printf "%.6e", want[j] * 1e-12
      for (i = 2; i <= NF; i++) printf " %.6g", last[i] + ($i - last[i]) * (want[j] - last_t) / (t - last_t)
      printf "\n"; j++
    }
    last_t = t; for (i = 2; i <= NF; i++) last[i] = $i
  }
  END { if (j != points) exit 1; printf "supply_charge_c %.6e\n", charge >> fit_file }' "$kick/wave.txt" > "$work/bias.txt" || bench_fail "no bias cycle before the first kick"

# NOISE UNITS
# A unit is one group of devices on one ring node. Its output is that node, held at its bias
# through a noiseless 1 ohm resistor, and its noise current is the noise voltage across that
# resistor. Its other ring nodes, supply and code lines are DC sources. Its inner nodes (stack
# middle of stage 0, bank plate, dummy drain) are set through 1 GH inductors, so that they sit at the
# voltages of the transient but keep their own impedance at every frequency of the runs.
# Identical fine elements (same node and state) are one unit with a count. The output buffer
# is taken from ck_bar back to ring2 only through its first stage, and the hold device, which
# is off while en is high, is taken with the dummies of ring0.
{
  for node in 0 1 2 3 4; do
    if (( node == 0 )); then
      echo "nmos0 ring_nmos 0 1 Nstage0_n Nstage0_en cw_stage0_n"
    else
      echo "nmos$node ring_nmos $node 1 Nstage${node}_n"
    fi
    echo "pmos$node ring_pmos $node 1 Nstage${node}_p"
  done
  while read -r node state element count; do
    echo "fine_$state$node fine_bank $node $count Nfine$element"
  done < "$work/fine_classes.txt"
  for ((bit = 0; bit < 6; bit++)); do
    for node in 0 1 2 3 4; do
      echo "band${bit}_$node coarse_bank $node 1 cband${bit}_$node Nband${bit}_$node rband${bit}_${node}_up rband${bit}_${node}_down cw_bank_band${bit}_$node"
    done
  done
  for node in 0 1 2 3 4; do
    extra=""
    (( node == 0 )) && extra=" Nhold"
    (( node == 2 )) && extra=" Nbuffer1_n Nbuffer1_p cw_ck_bar"
    echo "load$node fixed_load $node 1 Ndummy${node}_n Ndummy${node}_p cw_dummy$node$extra"
  done
} > "$work/units.txt"

noise=$work/noise
mkdir -p "$noise"
spiceinit "$noise"
f0_hz=$(awk '$1 == "period_ps" { printf "%.6e", 1e12 / $2 }' "$work/fit_phase.txt")
if awk -v f="$f0_hz" -v t="$target_hz" 'BEGIN { exit !(f > 1.01 * t || f < 0.99 * t) }'; then
  bench_fail "the ring ran at $f0_hz Hz at band $band fine $fine, more than 1 % from 4.0 GHz"
fi
awk -v dir="$noise" -v header="$SIGNOFF_HEADER" -v vdd="$vdd" -v band="$band" -v fine="$fine" \
    -v f0="$f0_hz" -v sense="$sense_ohm" '
  FILENAME == ARGV[1] {
    if ($1 ~ /^\.subckt/ && $2 == "dco") inside = 1
    else if ($1 ~ /^\.ends/) inside = 0
    else if (inside && $1 !~ /^[*+]/ && NF > 2) { sub(/ *\$.*$/, ""); element[$1] = $0 }
    next
  }
  FILENAME == ARGV[2] {
    if (FNR == 1) { for (i = 2; i <= NF; i++) column[$i] = i; next }
    points++; for (name in column) bias[points, name] = $(column[name])
    next
  }
  {
    unit = $1; output = "ring" $3; file = dir "/" unit ".sp"
    delete nodes
    print "noise of " unit > file
    print ".include " header > file
    for (i = 5; i <= NF; i++) {
      if (!($i in element)) { print "no element " $i " in the dco netlist" > "/dev/stderr"; exit 1 }
      count = split(element[$i], field, " ")
      terminals = (field[1] ~ /^[Nn]/) ? 4 : 2
      line = field[1]
      for (k = 2; k <= count; k++) {
        word = field[k]
        if (k <= terminals + 1) {
          if (word == output) word = "out"
          else if (word == "vss") word = "0"
          else if (word == "vdd") word = "supply"
          else nodes[word] = 1
        }
        line = line " " word
      }
      print line > file
    }
    print "vsense hold 0 dc 0 ac 1" > file
    print "rsense out hold " sense " noisy=0" > file
    print "vsupply supply 0 dc " vdd > file
    for (name in nodes) {
      if (name ~ /^ring[0-4]$/) kind[name] = "bias"
      else if (name == "en") { kind[name] = "fixed"; level[name] = vdd }
      else if (name ~ /^fine[0-9]+$/) { kind[name] = "fixed"; level[name] = (substr(name, 5) + 0 < fine) ? vdd : 0 }
      else if (name ~ /^band[0-5]$/) { kind[name] = "fixed"; level[name] = int(band / 2 ^ substr(name, 5)) % 2 ? vdd : 0 }
      else if (name in column) kind[name] = "inner"
      else { print "no bias for node " name " of " unit > "/dev/stderr"; exit 1 }
      if (kind[name] == "fixed") print "v_" name " " name " 0 dc " level[name] > file
      else if (kind[name] == "bias") print "v_" name " " name " 0 dc 0" > file
      else { print "v_" name " feed_" name " 0 dc 0" > file; print "l_" name " feed_" name " " name " 1e9" > file }
    }
    print ".control" > file
    print "set wr_singlescale" > file
    print "set appendwrite" > file
    for (j = 1; j <= points; j++) {
      printf "alter vsense dc = %s\n", bias[j, output] > file
      for (name in nodes) if (kind[name] != "fixed") printf "alter v_%s dc = %s\n", name, bias[j, name] > file
      print "noise v(out) vsense dec 1 1e3 1e10" > file
      printf "setplot noise%d\n", 4 * j - 3 > file
      print "wrdata " unit ".txt onoise_spectrum" > file
      printf "noise v(out) vsense lin 2 %s %s\n", f0, f0 * 1.01 > file
      printf "setplot noise%d\n", 4 * j - 1 > file
      print "wrdata " unit ".txt onoise_spectrum" > file
    }
    print ".endc" > file
    print ".end" > file
    close(file)
  }' "$SIGNOFF_NETLIST" "$work/bias.txt" "$work/units.txt" || bench_fail "noise decks not written"

# NOISE RUNS
# The default sparse solver, because KLU breaks .noise.
while read -r unit rest; do
  rm -f "$noise/$unit.txt"
  (cd "$noise" && ngspice -b "$unit.sp" > "$unit.log" 2>&1) || bench_fail "ngspice failed on $unit (see $noise/$unit.log)"
  check_run "$unit" "$noise/$unit.log"
  rows=$(awk 'NF == 2' "$noise/$unit.txt" 2>/dev/null | wc -l)
  (( rows == 10 * bias_points )) || bench_fail "$unit gave $rows noise rows, not $((10 * bias_points))"
done < "$work/units.txt"

# COMBINATION
# The sensitivity h of every node is the pooled one of all 30 kicks against the phase from
# that node's own rising crossing, because the five stages are alike. Between samples h, the
# white noise S and the flicker coefficient A (S = A/f + B fitted from 1 kHz to 1 MHz) are
# taken linearly in phase, and each unit's period variance is the integral over the cycle of
# h^2 S / 2 with S one-sided. Its flicker FM is (H/T)^2 A with H the integral of
# h sqrt(A/A_ref) and A_ref = A, so HM1 is the square of the cycle mean of h sqrt(A).
awk -F'[ ,]+' -v sense="$sense_ohm" -v points="$bias_points" -v grid=2000 \
    -v units_file="$work/units.txt" -v noise_dir="$noise" -v sources="$work/sources.csv" '
  function wrap(x) { x -= int(x); return x < 0 ? x + 1 : x }
  # periodic linear interpolation over the sorted phases p[1..n] of values y[]
  function between(x, p, y, n,   i, lo, hi, span) {
    for (i = 1; i <= n && p[i] <= x; i++);
    if (i == 1 || i > n) { lo = n; hi = 1; span = wrap(p[1] - p[n]); if (span == 0) span = 1
      return y[lo] + (y[hi] - y[lo]) * wrap(x - p[lo]) / span }
    return y[i - 1] + (y[i] - y[i - 1]) * (x - p[i - 1]) / (p[i] - p[i - 1])
  }
  FILENAME ~ /fit_phase.txt$/ { if ($1 == "period_ps") T = $2 * 1e-12; if ($1 == "rising_ps") rising[$2] = $3 * 1e-12; next }
  FILENAME ~ /isf.csv$/ { if (FNR > 1) { samples++; sp[samples] = $3; sh[samples] = $7 }; next }
  FILENAME ~ /bias.txt$/ { if (FNR > 1) time[FNR - 1] = $1; next }
  END {
    # sort the sensitivity samples by phase
    for (i = 2; i <= samples; i++) for (k = i; k > 1 && sp[k] < sp[k - 1]; k--) {
      x = sp[k]; sp[k] = sp[k - 1]; sp[k - 1] = x; x = sh[k]; sh[k] = sh[k - 1]; sh[k - 1] = x
    }
    print "unit,group,node,count,point,time_s,phase,h_s_per_c,white_a2_per_hz,flicker_a2,lf_white_a2_per_hz" > sources
    while ((getline line < units_file) > 0) {
      split(line, field, " ")
      unit = field[1]; group = field[2]; node = field[3]; count = field[4]
      groups[group] = 1
      file = noise_dir "/" unit ".txt"
      row = 0
      while ((getline line < file) > 0) {
        split(line, part, " ")
        if (part[2] == "") continue
        j = int(row / 10) + 1; k = row % 10; row++
        if (k < 4) { f[k] = part[1]; s[k] = (part[2] / sense) ^ 2 }
        if (k == 8) white[j] = (part[2] / sense) ^ 2
        if (k == 9) {
          # weighted least squares of S = A/f + B, weights 1/S^2
          a11 = a12 = a22 = b1 = b2 = 0
          for (q = 0; q < 4; q++) { w = 1 / s[q] ^ 2; x = 1 / f[q]; a11 += w * x * x; a12 += w * x; a22 += w; b1 += w * x * s[q]; b2 += w * s[q] }
          det = a11 * a22 - a12 * a12
          flick[j] = (b1 * a22 - b2 * a12) / det; floor_[j] = (a11 * b2 - a12 * b1) / det
          if (flick[j] < 0) flick[j] = 0
        }
      }
      close(file)
      if (row != 10 * points) { print "bad noise record " file > "/dev/stderr"; exit 1 }

      # unit samples in the phase of its node, sorted
      for (j = 1; j <= points; j++) { up[j] = wrap((time[j] - rising[node]) / T); uw[j] = white[j]; ua[j] = sqrt(flick[j]) }
      for (i = 2; i <= points; i++) for (k = i; k > 1 && up[k] < up[k - 1]; k--) {
        x = up[k]; up[k] = up[k - 1]; up[k - 1] = x; x = uw[k]; uw[k] = uw[k - 1]; uw[k - 1] = x; x = ua[k]; ua[k] = ua[k - 1]; ua[k - 1] = x
      }
      for (j = 1; j <= points; j++) {
        phase = wrap((time[j] - rising[node]) / T)
        printf "%s,%s,%d,%d,%d,%.6e,%.5f,%.6e,%.6e,%.6e,%.6e\n", unit, group, node, count, j, time[j], phase, between(phase, sp, sh, samples), white[j], flick[j], floor_[j] > sources
      }
      variance = mean = 0
      for (g = 0; g < grid; g++) {
        x = (g + 0.5) / grid
        h = between(x, sp, sh, samples)
        variance += h * h * between(x, up, uw, points) / 2
        mean += h * between(x, up, ua, points)
      }
      variance *= T / grid; mean /= grid
      group_variance[group] += count * variance
      group_hm1[group] += count * mean * mean
    }
    for (group in groups) printf "%s %.6e %.6e\n", group, sqrt(group_variance[group]) * 1e15, group_hm1[group]
  }' "$work/fit_phase.txt" "$work/isf.csv" "$work/bias.txt" > "$work/groups.txt" || bench_fail "noise combination failed"

# DETECTOR NOISE
# The detector's bench deck for one reference edge, from its operating point with the latch
# precharged. The divided edge is placed at the flip point of the decision, found by bisection
# within 10 ps of the pins' edges coinciding (the skew from source to pins is taken from a
# first run with div 0.5 ns late), so that the latch starts from a balance as it does in lock.
# At the instant the mean of the two sampled edges crosses half supply, the latch's input
# pair is biased again with DC sources and its noise is referred to the div_sample gate by
# .noise. The white part is taken over the noise bandwidth of the regeneration, 1/(4 tau),
# with tau fitted from the growth of the latch's split, and divided by the slope of
# div_sample there. The flicker part moves the flip point slowly, which the loop tracks, and
# the input inverters are left out.
detector=$work/detector
mkdir -p "$detector"
spiceinit "$detector"
detector_deck() {
  local name=$1 shift_ps=$2 stop_ns=$3 step_ps=$4
  cat > "$detector/$name.sp" <<DECK
detector noise $name
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.subckt bench_inverter in out vdd vss fins=2
Nn out in vss vss nmos_lvt l=20n nfin={fins} asej={fins*1.08e-15} adej={fins*1.08e-15} psej={2*(fins*27e-9+40e-9)} pdej={2*(fins*27e-9+40e-9)}
Np out in vdd vdd pmos_lvt l=20n nfin={fins} asej={fins*1.08e-15} adej={fins*1.08e-15} psej={2*(fins*27e-9+40e-9)} pdej={2*(fins*27e-9+40e-9)}
.ends bench_inverter

.param edge=50p
.param shift=${shift_ps}p

vsup vdd 0 {vdd}
vdet vdd_det 0 {vdd}
vref source 0 pwl(0 0 50p 0 {50p+edge} {vdd})
rsource source ref_in {50*rspread}
cpad ref_in 0 {1f*cspread}
xreceiver ref_in ref vdd 0 refrx
ctree ref 0 {3f*cspread}
cwire_ref ref 0 {1f*wlscale*cspread}
vdiv div_source 0 pwl(0 0 {50p+shift} 0 {50p+shift+edge} {vdd})
xdriver1 div_source div_inverted vdd 0 bench_inverter fins=1
xdriver2 div_inverted div vdd 0 bench_inverter fins=3
cwire_div div 0 {1f*wlscale*cspread}
xdut ref div early vdd_det 0 bbpd
cwire_early early 0 {1f*wlscale*cspread}
xlogic early logic_in vdd 0 bench_inverter fins=2

.control
set wr_singlescale
set wr_vecnames
option method=trap
tran ${step_ps}p ${stop_ns}n 0 ${step_ps}p
rusage traniter tranpoints
wrdata $name.txt v(ref) v(div) v(xdut.div_sample) v(xdut.ref_sample) v(xdut.tail) v(xdut.left) v(xdut.right) v(xdut.set_n) v(xdut.reset_n)
.endc
.end
DECK
  (cd "$detector" && ngspice -b "$name.sp" > "$name.log" 2>&1) || bench_fail "ngspice failed on the detector run $name"
  check_run "the detector run $name" "$detector/$name.log"
  log_cost "detector_$name" "$detector/$name.log"
  [[ -s $detector/$name.txt ]] && awk -v stop="$stop_ns" 'END { exit !($1 >= stop * 1e-9 * 0.999) }' "$detector/$name.txt" ||
    bench_fail "the detector run $name ended early"
}
first_edge() { "$nosmeas" edges "$detector/$1.txt" "$2" --threshold "$half" | sed -n 1p; }
side() { awk 'END { print ($(NF - 1) > $NF) ? 1 : 0 }' "$detector/$1.txt"; }
detector_deck skew 500 0.8 2
skew_ps=$(calc "($(first_edge skew 'v(div)') - $(first_edge skew 'v(ref)')) * 1e12 - 500")
low=$(calc "-10 - $skew_ps")
high=$(calc "10 - $skew_ps")
detector_deck low "$low" 0.2 2
detector_deck high "$high" 0.2 2
low_side=$(side low)
[[ $low_side != "$(side high)" ]] || bench_fail "the detector decides the same way 10 ps either side of the pins' skew"
for step in 1 2 3 4 5 6; do
  middle=$(calc "($low + $high) / 2")
  detector_deck search "$middle" 0.2 2
  if [[ $(side search) == "$low_side" ]]; then low=$middle; else high=$middle; fi
done
detector_deck placed "$(calc "($low + $high) / 2")" 0.25 0.25

# sampling instant, bias, slope of div_sample and the regeneration time constant
read -r sample_s slope_v_per_s bias_line tau_s < <(awk -v half="$half" '
  NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
  {
    t = $1; d = $(column["v(xdut.div_sample)"]); r = $(column["v(xdut.ref_sample)"]); m = (d + r) / 2
    if (sample == "" && NR > 2 && last_m < half && m >= half) {
      x = (half - last_m) / (m - last_m)
      sample = last_t + x * (t - last_t); slope = (d - last_d) / (t - last_t)
      bias = sprintf("%.5g,%.5g,%.5g,%.5g,%.5g", last_d + x * (d - last_d), last_r + x * (r - last_r), \
        $(column["v(xdut.tail)"]), $(column["v(xdut.left)"]), $(column["v(xdut.right)"]))
    }
    signed[NR] = $(column["v(xdut.set_n)"]) - $(column["v(xdut.reset_n)"]); at[NR] = t
    last_t = t; last_d = d; last_r = r; last_m = m
  }
  END {
    # ln|split| against time from 20 to 200 mV, after the sampling instant and the last
    # change of sign of the split
    for (i = NR; i > 2 && signed[i] * signed[i - 1] > 0 && at[i - 1] > sample; i--);
    for (; i <= NR; i++) {
      split_ = signed[i] < 0 ? -signed[i] : signed[i]
      if (split_ >= 0.2) break
      if (split_ > 0.02) { n++; sx += at[i]; sy += log(split_); sxx += at[i] ^ 2; sxy += at[i] * log(split_) }
    }
    if (sample == "" || n < 3) exit 1
    rate = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    if (rate <= 0) exit 1
    printf "%.6e %.6e %s %.6e\n", sample, slope, bias, 1 / rate
  }' "$detector/placed.txt") || bench_fail "no sampling instant or regeneration in the detector run"
IFS=, read -r gate_div gate_ref tail_v left_v right_v <<< "$bias_line"
awk '
  $1 ~ /^\.subckt/ && $2 == "bbpd" { inside = 1; next }
  $1 ~ /^\.ends/ { inside = 0 }
  inside && ($1 == "Ninp" || $1 == "Ninn") { sub(/ *\$.*$/, ""); print }' "$SIGNOFF_NETLIST" > "$detector/pair.sp"
[[ $(grep -c . "$detector/pair.sp") == 2 ]] || bench_fail "no input pair Ninp, Ninn in the bbpd netlist"
{
  echo "detector input pair noise"
  echo ".include $SIGNOFF_HEADER"
  sed -e 's/ vss$/ 0/; s/ vss / 0 /g' "$detector/pair.sp"
  echo "vdiv div_sample 0 dc $gate_div ac 1"
  echo "vref ref_sample 0 dc $gate_ref"
  echo "vtail tail 0 dc $tail_v"
  echo "vleft left_hold 0 dc $left_v"
  echo "vright right_hold 0 dc $right_v"
  echo "rleft left left_hold $sense_ohm noisy=0"
  echo "rright right right_hold $sense_ohm noisy=0"
  echo ".control"
  echo "set wr_singlescale"
  echo "noise v(left,right) vdiv lin 2 1e9 1.01e9"
  echo "setplot noise1"
  echo "wrdata pair_noise.txt inoise_spectrum onoise_spectrum"
  echo ".endc"
  echo ".end"
} > "$detector/pair_noise.sp"
(cd "$detector" && ngspice -b pair_noise.sp > pair_noise.log 2>&1) || bench_fail "ngspice failed on the input pair noise"
check_run "the input pair noise" "$detector/pair_noise.log"
bbpd_noise_fs=$(awk -v tau="$tau_s" -v slope="$slope_v_per_s" 'NR == 1 && NF >= 3 { printf "%.4g", $2 * sqrt(1 / (4 * tau)) / slope * 1e15; found = 1 }
  END { exit !found }' "$detector/pair_noise.txt") || bench_fail "no input pair noise"

# FIGURES
# Phase noise of the free-running ring at f0 from the contract's sum of the groups, and the
# sensitivity normalised as Gamma = 2 pi q h / T, with q the supply charge of a cycle shared
# by the five nodes.
awk -v f0="$f0_hz" -v fit_file="$work/fit_phase.txt" -v isf="$work/isf.csv" '
  BEGIN {
    while ((getline line < fit_file) > 0) { split(line, part, " "); if (part[1] == "supply_charge_c") charge = part[2]; if (part[1] == "period_ps") T = part[2] * 1e-12 }
    while ((getline line < isf) > 0) { split(line, part, ","); if (part[1] ~ /^[0-9]+$/) { n++; g = 2 * 3.141592653589793 * charge / 5 * part[7] / T; sum += g * g; dc += g } }
  }
  { white += ($2 * 1e-15) ^ 2; hm1 += $3 }
  END {
    printf "isf_rms = %.4f\nisf_dc = %.4f\n", sqrt(sum / n), dc / n
    printf "jitter_white_fs = %.4g\nhm1 = %.4g\n", sqrt(white) * 1e15, hm1
    for (k = 1; k <= 2; k++) {
      f = (k == 1) ? 1e6 : 1e7
      printf "pn_%dmhz_dbc = %.2f\n", (k == 1) ? 1 : 10, 10 * log(f0 ^ 3 * white / f ^ 2 + f0 ^ 2 * hm1 / (2 * f ^ 3)) / log(10)
    }
  }' "$work/groups.txt" > "$work/totals.txt"

echo "f0_hz = $f0_hz"
echo "band = $band"
echo "fine = $fine"
echo "kick_fc = $kick_fc"
awk '$1 == "residual_fs" { print "phase_fit_residual_fs = " $2 }' "$work/fit_phase.txt"
cat "$work/totals.txt"
sort "$work/groups.txt" | awk '{ printf "white_fs_%s = %.4g\nhm1_%s = %.4g\n", $1, $2, $1, $3 }'
echo "bbpd_noise_fs = $bbpd_noise_fs"
echo "bbpd_regeneration_ps = $(calc "$tau_s * 1e12")"
awk '$1 == "kick" { printf "kick_time_points = %d\nkick_newton_iterations = %d\n", $2, $3 }
  { points += $2; iterations += $3 }
  END { printf "spice_runs = %d\ntime_points = %d\nnewton_iterations = %d\n", NR, points, iterations }' "$work/runs.cost"

# CPU
# The shell's own counters: this script and every child it waited for.
times > "$work/cpu.txt"
awk '{ for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
  END { printf "cpu_s = %.1f\n", total }' "$work/cpu.txt"
