#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/bench/setup.sh"
freq=$root/bench/dco_freq.sh

cd "$SIGNOFF_DIR"
rm -f tuning.csv

measure() {
  local step=$1
  shift
  "$freq" --step "$step" "$@"
}

# Reads "band fine freq" lines into an awk-friendly table, failing on anything else.
collect() {
  awk 'NF != 3 || $3 !~ /^[0-9.eE+-]+$/ || $3 <= 0 { bad = 1 } { print } END { exit bad }'
}

# PILOT
# Both ends of the range, to size the time step and the windows of the sweep, and the state
# from which every run of the sweep starts.
"$root/bench/dco_pilot.sh" "$PWD" | collect > pilot.txt
ends=$(awk '{ f[NR] = $3 } END { if (NR != 2) exit 1; print f[1], f[2] }' pilot.txt)
read -r f_top f_bottom <<< "$ends"
state=$PWD/state.sp

# START-UP
# en rising at vdd/2 on the DCO pin to the first rising ck edge, in the pilot's run at band 0.
threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
"$nosmeas" edges pilot/wave.txt 'v(en)' --threshold "$threshold" > pilot/en_edges.txt
en_rise=$(awk 'NR == 1 { print $1 }' pilot/en_edges.txt)
[[ -n $en_rise ]] || bench_fail "en never rises in the pilot run"
"$nosmeas" edges pilot/wave.txt 'v(ck)' --threshold "$threshold" --from "$en_rise" > pilot/ck_edges.txt
start_ps=$(awk -v en="$en_rise" 'NR == 1 { printf "%.2f\n", ($1 - en) * 1e12 }' pilot/ck_edges.txt)
[[ -n $start_ps ]] || bench_fail "no ck edge after en in the pilot run"

# BAND ENDS
# Every band whose range, estimated from the pilot with the period linear in the code, reaches
# into 2.0 to 4.0 GHz is measured, and then the block of measured bands grows one band at a time
# until the band below it ends above 4.0 GHz at fine code 192 and the band above it starts below
# 2.0 GHz at fine code 0. Bands beyond the block are out of the range because the frequency falls
# with the band code, which the band steps check over the block.
# Each band runs on its own from the saved state, fine code 0 and then 192, so that no bank
# switch opens during the run: an opened plate is kicked toward ground and climbs back to its
# bias in a few ns, which would shift the next point. The step is 50 points a cycle of fine code
# 0 and never over 3 ps, because a 4 ps step stopped the transient at ff_cold (band 17) and
# 7.3 ps at ss_hot. Both points are read on the ring nodes (dco_freq.sh --ring).
# Closing the band's switches from the saved state kicks the ring. In band 20 at ss_hot single
# periods read 4e-3 short at 0.19 ns and came within 1e-5 only from 0.44 ns, about eight stage
# delays, so the first point settles 0.3 ns and 0.7 cycles. The step to fine code 192 kicks less
# and settles 0.05 ns and 0.6 cycles. Each window is 1.5 cycles.
# A cycle is the pilot's estimate over 0.85 until two bands on one side are measured, and then
# the nearer band's period plus the step between the two, taken as positive, plus 5 %. The step
# counts as positive so that a band below the block, or a carry that runs the wrong way
# (coarse_msb_halved), cannot shorten the estimate. A band whose windows still held under 3
# periods runs once more with its cycles half as long again.
measure_band() {
  local band=$1 timing step_ps settle_ns window_ns scale status
  for scale in 1 1.5; do
    timing=$(awk -v top="$f_top" -v bottom="$f_bottom" -v b="$band" -v scale="$scale" '
      function period(units) { return 1 / top + (1 / bottom - 1 / top) * units / 64.5 }
      function extrapolated(fine,   near, far) {
        if ((b - 1, fine) in p && (b - 2, fine) in p) { near = p[b - 1, fine]; far = p[b - 2, fine] }
        else if ((b + 1, fine) in p && (b + 2, fine) in p) { near = p[b + 1, fine]; far = p[b + 2, fine] }
        else return 0
        return near + (near > far ? near - far : far - near)
      }
      { p[$1, $2] = 1 / $3 }
      END {
        step = 1e12 / (50 * 1.05 / period(b))
        if (step > 3) step = 3
        cycle_top = 1.05 * extrapolated(0)
        cycle_bottom = 1.05 * extrapolated(192)
        if (cycle_top <= 0 || cycle_bottom <= 0) cycle_top = cycle_bottom = period(b + 1.5) / 0.85
        cycle_top *= scale * 1e9
        cycle_bottom *= scale * 1e9
        printf "%.3f %.3f,%.3f %.3f,%.3f\n", step, 0.3 + 0.7 * cycle_top, 0.05 + 0.6 * cycle_bottom,
          1.5 * cycle_top, 1.5 * cycle_bottom
      }' ends.txt)
    read -r step_ps settle_ns window_ns <<< "$timing"
    status=0
    measure "$step_ps" --ring --from-state "$state" --lead 0 --settle "$settle_ns" --window "$window_ns" --plates \
      "band$band" "$band" 0 "$band" 192 > "band$band.txt" || status=$?
    (( status == 4 )) || break
  done
  (( status == 0 )) || bench_fail "band $band failed (status $status)"
  collect < "band$band.txt" >> ends.txt
  tail -n +2 "band$band/plates.csv" >> plates.csv
}

selected=$(awk -v top="$f_top" -v bottom="$f_bottom" '
  function freq(units) { return 1 / (1 / top + (1 / bottom - 1 / top) * units / 64.5) }
  BEGIN {
    for (b = 0; b < 64; b++) if (freq(b + 1.5) < 4e9 && freq(b) > 2e9) printf "%d ", b
  }')
[[ -n $selected ]] || bench_fail "no band estimated to reach into 2.0 to 4.0 GHz"
: > ends.txt
: > plates.csv
for band in $selected; do measure_band "$band"; done

# edge: the band to add below or above the block, or nothing when both ends lie outside the range
edge() {
  awk '{ f[$1, $2] = $3; if ($2 == 0) measured[$1] = 1 }
    END {
      low = 64; high = -1
      for (b in measured) { if (b + 0 < low) low = b + 0; if (b + 0 > high) high = b + 0 }
      for (b = low; b <= high; b++) if (!(b in measured)) { print "gap at band " b > "/dev/stderr"; exit 1 }
      if (low > 0 && f[low, 192] <= 4e9) print low - 1
      else if (high < 63 && f[high, 0] >= 2e9) print high + 1
    }' ends.txt
}
while next_band=$(edge) && [[ -n $next_band ]]; do
  measure_band "$next_band"
done
edge > /dev/null || bench_fail "the measured bands are not one block"

# RANGE AND OVERLAP
# The range takes the pilot's points with the band ends. Overlap is taken over adjacent
# bands that both reach into 2.0 to 4.0 GHz, as the frequencies both fine ranges hold, a share of
# the larger range, so that two ranges apart give a negative share.
range=$(awk '
  BEGIN { low = 1e30; high = 0 }
  FILENAME != "ends.txt" { if ($2 == 0 && $3 > high) high = $3; if ($2 == 192 && $3 < low) low = $3; next }
  { f[$1, $2] = $3 }
  END {
    overlap = 1e30; band_4g = -1
    for (b = 0; b < 64; b++) {
      if (!((b, 0) in f)) continue
      if (f[b, 192] < low) low = f[b, 192]
      if (f[b, 0] > high) high = f[b, 0]
      if (band_4g < 0 && f[b, 192] <= 4e9 && f[b, 0] >= 4e9) band_4g = b
    }
    for (b = 0; b < 63; b++) {
      if (!((b, 0) in f) || f[b, 192] > 4e9 || f[b, 0] < 2e9) continue
      if (!((b + 1, 0) in f)) { print "band " b + 1 " was not measured" > "/dev/stderr"; exit 1 }
      if (f[b + 1, 192] > 4e9 || f[b + 1, 0] < 2e9) continue
      range = f[b, 0] - f[b, 192]
      if (f[b + 1, 0] - f[b + 1, 192] > range) range = f[b + 1, 0] - f[b + 1, 192]
      top = f[b, 0] < f[b + 1, 0] ? f[b, 0] : f[b + 1, 0]
      bottom = f[b, 192] > f[b + 1, 192] ? f[b, 192] : f[b + 1, 192]
      share = 100 * (top - bottom) / range
      if (share < overlap) overlap = share
    }
    if (overlap == 1e30) { print "no band pair in 2.0 to 4.0 GHz" > "/dev/stderr"; exit 1 }
    printf "%.6e %.6e %.3f %d\n", low, high, overlap, band_4g
  }' pilot.txt ends.txt)
read -r f_low f_high overlap band_4g <<< "$range"

(( band_4g >= 0 )) || bench_fail "no band holds 4.0 GHz"

# FINE STEPS AT 4.0 GHZ
# Five adjacent codes around 4.0 GHz in every band that holds it, at 1.2 ps, read on the ring
# nodes over windows of 3 cycles. Each band runs on its own from the saved state with its codes
# rising. A point at 2.4 ps still scattered by up to 75 kHz from window to window at ff_cold, 5 %
# of a step, and by 15 kHz at 1.2 ps. Read on ck at 2.4 ps over 3 ns, a single step had moved by
# up to 8 % at tt and 20 % at ff_cold. The first point settles as a band's first point does, and
# every later one 0.05 ns and 0.6 cycles, a cycle being the band ends' period at the code, linear
# in the code, plus 5 %.
# The open plates still creep toward their level at the new band after the start, and the ring
# speeds up by about 40 kHz a ns over the first few ns at ss_hot, so each step reads about 2 %
# small there. The points are as close in time as the settling allows for that reason.
bands=$(awk '{ f[$1, $2] = $3 } END {
  for (b = 0; b < 64; b++) if ((b, 0) in f && f[b, 192] <= 4e9 && f[b, 0] >= 4e9) print b }' ends.txt)

# point_timing BAND FINE...: the settle and window lists of dco_freq.sh for these codes of BAND
window_cycles=3
point_timing() {
  awk -v b="$1" -v codes="${*:2}" -v window_cycles="$window_cycles" '
    $1 == b && $2 == 0 { p0 = 1 / $3 }
    $1 == b && $2 == 192 { p1 = 1 / $3 }
    END {
      n = split(codes, code, " ")
      for (i = 1; i <= n; i++) {
        cycle = 1.05e9 * (p0 + (p1 - p0) * code[i] / 192)
        settle = settle (i > 1 ? "," : "") sprintf("%.3f", i == 1 ? 0.3 + 0.7 * cycle : 0.05 + 0.6 * cycle)
        window = window (i > 1 ? "," : "") sprintf("%.3f", window_cycles * cycle)
      }
      print settle, window
    }' ends.txt
}

: > fine.txt
: > fine_points.csv
for band in $bands; do
  center=$(awk -v b="$band" '$1 == b && $2 == 0 { p0 = 1 / $3 } $1 == b && $2 == 192 { p1 = 1 / $3 }
    END { printf "%d\n", 192 * (0.25e-9 - p0) / (p1 - p0) + 0.5 }' ends.txt)
  start=$((center - 2))
  (( start < 0 )) && start=0
  (( start > 188 )) && start=188
  codes=()
  for fine in $(seq "$start" $((start + 4))); do codes+=("$band" "$fine"); done
  read -r settle_ns window_ns <<< "$(point_timing "$band" $(seq "$start" $((start + 4))))"
  measure 1.2 --ring --from-state "$state" --lead 0 --settle "$settle_ns" --window "$window_ns" "fine$band" "${codes[@]}" |
    collect >> fine.txt
  tail -n +2 "fine$band/points.csv" >> fine_points.csv
done

steps=$(awk -v list="$bands" -v b4="$band_4g" '
  FILENAME == ARGV[1] { f[$1, $2] = $3; next }
  { split($0, column, ",") }
  column[1] == b4 && column[5] > 3.9e9 && column[5] < 4.1e9 { watts += column[6]; count++ }
  END {
    n = split(list, band, /[ \n]+/)
    worst = 0
    for (i = 1; i <= n; i++) {
      b = band[i]
      if (b == "") continue
      for (c = 0; c < 192; c++) {
        if (!((b, c) in f) || !((b, c + 1) in f)) continue
        mid = (f[b, c] + f[b, c + 1]) / 2
        if (mid < 3.9e9 || mid > 4.1e9) continue
        step = (f[b, c] - f[b, c + 1]) * (4e9 / mid) ^ 2
        if (step > worst) worst = step
        if (b == b4) { sum += step; steps++ }
      }
    }
    if (worst <= 0 || steps == 0 || count == 0) { print "no fine step near 4.0 GHz" > "/dev/stderr"; exit 1 }
    printf "%.6e %.6e %.6e\n", worst, sum / steps, watts / count
  }' fine.txt fine_points.csv)
read -r fine_step kdco power <<< "$steps"

# LINE BOUNCE
# The varactor's channel charge (about 0.1 fC a cycle) bounces its code line through the
# decoder cell's 1 kohm. The five codes of band_4g run again with every line driven through
# 10 ohm, and the mean step is compared. Read on ck, the two came -0.4 to +1.4 % apart at every
# corner and wire load but one, about the numerical error of a single step there, and -6.0 % at
# ff_cold with wlscale 1, which a single run could not tell from that error. Read on the ring
# nodes at 1.2 ps, ff_cold with wlscale 1 gives -0.45 %.
# No row reads it, so it runs only with DCO_BOUNCE=1 (make dco-bounce), which keeps its time
# points out of every sign-off run.
bounce=
if [[ ${DCO_BOUNCE:-0} == 1 ]]; then
  mean_step() {
    awk -v b="$band_4g" '$1 == b { f[$2] = $3 } END {
      for (c in f) if ((c + 1) in f) { mid = (f[c] + f[c + 1]) / 2; sum += (f[c] - f[c + 1]) * (4e9 / mid) ^ 2; n++ }
      if (n == 0) exit 1
      printf "%.6e\n", sum / n }' "$1"
  }
  awk -v b="$band_4g" '$1 == b' fine.txt | sort -k2,2n | tail -n 5 > bounce_driven.txt
  read -r -a fines <<< "$(awk '{ printf "%s ", $2 }' bounce_driven.txt)"
  codes=()
  for fine in "${fines[@]}"; do codes+=("$band_4g" "$fine"); done
  read -r settle_ns window_ns <<< "$(point_timing "$band_4g" "${fines[@]}")"
  measure 1.2 --ring --from-state "$state" --lead 0 --settle "$settle_ns" --window "$window_ns" --line-ohms 10 \
    "stiff" "${codes[@]}" | collect > bounce_stiff.txt
  bounce=$(paste <(mean_step bounce_driven.txt) <(mean_step bounce_stiff.txt) |
    awk 'NF == 2 && $2 > 0 { printf "%.3f\n", 100 * ($1 - $2) / $2 }')
  [[ -n $bounce ]] || bench_fail "no fine step for the line-bounce comparison"
fi

# SUPPLY SENSITIVITY
# The code of band_4g nearest 4.0 GHz at vdd +-10 mV on the DCO supply alone, the code lines
# staying at vdd. Both runs start from the state saved at the nominal supply, and both
# frequencies creep up by about 20 kHz a ns over the first 4 ns (tt) while the open plates
# settle, which cancels in the difference.
nearest=$(awk -v b="$band_4g" '$1 == b { d = $3 - 4e9; if (d < 0) d = -d; if (best == "" || d < best) { best = d; code = $2 } }
  END { print code }' fine.txt)
read -r settle_ns window_ns <<< "$(point_timing "$band_4g" "$nearest")"
for offset in 0.01 -0.01; do
  measure 2.4 --ring --from-state "$state" --lead 0 --settle "$settle_ns" --window "$window_ns" --supply-offset "$offset" \
    "supply$offset" "$band_4g" "$nearest" | collect > "supply$offset.txt"
done
supply=$(paste supply0.01.txt supply-0.01.txt | awk 'NF == 6 { printf "%.4f\n", ($3 - $6) / 0.02 / 1e9 }')
[[ -n $supply ]] || bench_fail "no supply sensitivity"

# OPEN PLATES
plate_levels=$(awk -F, 'NF == 4 { if (n == 0 || $3 > high) high = $3; if (n == 0 || $4 < low) low = $4; n++ }
  END { if (n == 0) exit 1; printf "%.4f %.4f\n", high, low }' plates.csv) || bench_fail "no open-plate voltage"
read -r plate_max plate_min <<< "$plate_levels"

# BAND STEP IN FINE LSB
# Measured at band_4g from its ends, in period, where both banks add linearly.
band_step=$(awk -v b="$band_4g" '{ p[$1, $2] = 1 / $3 } END {
  if (!((b + 1, 0) in p)) { print "no band above band_4g" > "/dev/stderr"; exit 1 }
  printf "%.3f\n", (p[b + 1, 0] - p[b, 0]) / ((p[b, 192] - p[b, 0]) / 192) }' ends.txt)

# The same over every measured pair of adjacent bands that both reach into 2.0 to 4.0 GHz.
band_steps=$(awk '{ f[$1, $2] = $3 } END {
  low = 1e30; high = 0
  for (b = 0; b < 63; b++) {
    if (!((b, 0) in f) || !((b + 1, 0) in f)) continue
    if (f[b, 192] > 4e9 || f[b, 0] < 2e9 || f[b + 1, 192] > 4e9 || f[b + 1, 0] < 2e9) continue
    step = (1 / f[b + 1, 0] - 1 / f[b, 0]) / ((1 / f[b, 192] - 1 / f[b, 0]) / 192)
    if (step < low) low = step
    if (step > high) high = step
  }
  if (high == 0) { print "no band pair in 2.0 to 4.0 GHz" > "/dev/stderr"; exit 1 }
  printf "%.3f %.3f\n", low, high }' ends.txt)
read -r band_step_min band_step_max <<< "$band_steps"

# CARRIES
# The band step at fine code 0 in period where the code carries into bit 1 or higher (band b
# odd), as a multiple of the mean of the ordinary steps on either side, over the measured bands.
carry=$(awk '{ p[$1, $2] = 1 / $3 } END {
  worst = 0
  for (b = 1; b < 62; b += 2) {
    if (!((b - 1, 0) in p) || !((b, 0) in p) || !((b + 1, 0) in p) || !((b + 2, 0) in p)) continue
    ordinary = (p[b, 0] - p[b - 1, 0] + p[b + 2, 0] - p[b + 1, 0]) / 2
    ratio = (p[b + 1, 0] - p[b, 0]) / ordinary
    if (ratio > worst) { worst = ratio; band = b }
  }
  if (worst == 0) { print "no carry between measured bands" > "/dev/stderr"; exit 1 }
  printf "%.4f %d\n", worst, band }' ends.txt)
read -r carry_max carry_band <<< "$carry"

# TUNING TABLE
{
  echo "band,fine,freq_hz"
  awk '{ f[$1 "," $2] = $3 } END { for (key in f) print key "," f[key] }' pilot.txt ends.txt fine.txt |
    sort -t, -n -k1,1 -k2,2
} > tuning.csv

awk -v low="$f_low" -v high="$f_high" -v overlap="$overlap" -v step="$fine_step" \
    -v band="$band_4g" -v kdco="$kdco" -v power="$power" -v band_step="$band_step" \
    -v carry="$carry_max" -v carry_band="$carry_band" -v start="$start_ps" \
    -v band_step_min="$band_step_min" -v band_step_max="$band_step_max" -v bounce="$bounce" \
    -v supply="$supply" -v plate_max="$plate_max" -v plate_min="$plate_min" 'BEGIN {
  printf "f_low_ghz = %.4f\n", low / 1e9
  printf "f_high_ghz = %.4f\n", high / 1e9
  printf "overlap_min_pct = %.2f\n", overlap
  printf "fine_step_mhz = %.4f\n", step / 1e6
  printf "band_4g = %d\n", band
  printf "kdco_mhz = %.4f\n", kdco / 1e6
  printf "dt_ps = %.4f\n", 4e-9 * kdco / 4e9 * 1e12
  printf "band_step_lsb = %.2f\n", band_step
  printf "band_step_min_lsb = %.2f\n", band_step_min
  printf "band_step_max_lsb = %.2f\n", band_step_max
  printf "carry_max_steps = %.4f\n", carry
  printf "carry_max_band = %d\n", carry_band
  printf "power_mw = %.4f\n", power * 1e3
  printf "start_ps = %.2f\n", start
  printf "supply_sensitivity_mhz_per_mv = %.4f\n", supply
  printf "plate_max_v = %.4f\n", plate_max
  printf "plate_min_v = %.4f\n", plate_min
  if (bounce != "") printf "fine_step_bounce_pct = %.3f\n", bounce
}'

# COST
# Summed over every ngspice run of this bench, with the CPU of this shell and its children.
cat ./*/cost.txt | awk 'NF != 2 { bad = 1 } { points += $1; iterations += $2; runs++ }
  END { if (bad || runs == 0) exit 1; printf "spice_runs = %d\ntime_points = %d\nnewton_iterations = %d\n", runs, points, iterations }' ||
  bench_fail "a run left no time points or iterations"
times > cpu.txt
awk '{ for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
  END { printf "cpu_s = %.1f\n", total }' cpu.txt
