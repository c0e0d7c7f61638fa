#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/bench/setup.sh"
freq=$root/bench/dco_freq.sh

cd "$SIGNOFF_DIR"
design=$(readlink -f "$SIGNOFF_NETLIST")

# Seeds 1 to 10 unless named on the command line (seed 0 is the design without mismatch).
seeds=("$@")
(( ${#seeds[@]} )) || seeds=($(seq 1 10))

# CODES
# The rows hold at tt only. The fine step is read on the element next to 4.0 GHz whose step is
# the largest, and the overlap on the carry from band 31 to 32. The codes of that element are
# found under the run's own conditions (corner, wire load, netlist) from the design without
# mismatch, below.
#
# The capacitors are ideal, so mismatch acts through the ring, the varactors and the switches.
# The ring is common to both bands of a pair, so a pair's overlap moves with the switches that
# change state, and 31/32 changes the most (bits 0 to 4 open, bit 5 closes).
pair=(31 32)

# RUN SETTINGS
# Every run starts with its ring nodes held at 0.483 vdd, near their mean in the running ring,
# so the bank capacitors start near their running charge and a run needs no long lead.
# Crossings are cubic: linear ones moved single 12-cycle windows by up to 35 kHz at 4.0 GHz and
# 2.4 ps. The fine run keeps the DCO bench's 2.4 ps step, starts its first window 1.5 ns after
# the start and measures 7 cycles a code. A band run measures each end after 0.3 ns at 2.4 ps,
# because seed 4 stopped at 3 ps with "Timestep too small" on band0.
preset=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", 0.483 * v }')
fine_options=(--preset "$preset" --cubic --step 2.4 --lead 1.2 --settle 0.3)
fine_window=1.75
band_options=(--preset "$preset" --cubic --step 2.4 --lead 0.3 --settle 0.3)

# Reads "band fine freq" lines, failing on anything else.
collect() {
  awk 'NF != 3 || $3 !~ /^[0-9.eE+-]+$/ || $3 <= 0 { bad = 1 } { print } END { exit bad }'
}

# run_points KIND POINTS NETLIST WORKDIR WINDOW BAND FINE...
# One run of dco_freq.sh with the options KIND_options, its "band fine freq" lines appended to
# POINTS. A window that held fewer than 3 cycles runs again half as long again, in WORKDIR_2
# and then WORKDIR_3.
run_points() {
  local -n options=$1_options
  local points=$2 netlist=$3 work=$4 window=$5 attempt dir output status
  shift 5
  for attempt in 1 2 3; do
    dir=$work
    (( attempt == 1 )) || dir=${work}_$attempt
    status=0
    output=$(SIGNOFF_NETLIST=$netlist "$freq" "${options[@]}" --window "$window" "$dir" "$@") || status=$?
    (( status == 4 )) || break
    window=$(awk -v w="$window" 'BEGIN { printf "%.3f", 1.5 * w }')
  done
  (( status == 0 )) || { echo "$bench_name: run $dir failed (status $status)" >&2; return 1; }
  (( $(collect <<< "$output" | wc -l) == $# / 2 )) || { echo "$bench_name: run $dir gave no frequency for every code" >&2; return 1; }
  collect <<< "$output" >> "$points"
}

# NOMINAL CODES
# The design without mismatch (seed 0) gives the codes of the fine step. The search takes the
# lowest band whose fine range holds 4.0 GHz, as the DCO bench does. It starts at band 11, the
# band at tt with wlscale 1. Each run reads the ends of one band, or the band below at fine code
# 192 alone, over windows of 4 periods at 3.2 GHz, and the search moves by a band step taken
# from two bands read, or by half a fine range. Five codes around 4.0 GHz in that band, placed
# linearly in period between its ends, then run at the seeds' fine settings, and the element
# with the largest step scaled to 4.0 GHz is taken.
# The five codes are read on the ring nodes. At tt ck put element 138 ahead of 139 (1.7260
# against 1.7246 MHz), while the ring nodes put 139 ahead in each of three runs with shifted
# windows. The elements on nodes 1, 3 and 4 read within about 1 % of each other, about the
# scatter between those runs, so a change to the design can move the choice among them. Node 0
# reads about 3 % lower.
nominal=$SIGNOFF_DIR/nominal
mkdir -p "$nominal"
"$root/bench/mismatch.sh" 0 "$nominal/draws.txt" dco < "$design" > "$nominal/netlist.sp"
: > "$nominal/points.txt"
probe_options=(--preset "$preset" --cubic --step 2.4 --lead 0.3 --settle 0.3)
probe_window=1.25
ring_options=("${fine_options[@]}" --ring)

# next_probe BAND: "ends B", "bottom B" or "found B" from the nominal points so far
next_probe() {
  awk -v b="$1" '
    { p[$1, $2] = 1 / $3 }
    function slope(end,   k, best) {
      best = -1
      for (k = 0; k < 64; k++)
        if (k != b && (k, end) in p && (best < 0 || (k - b) ^ 2 < (best - b) ^ 2)) best = k
      if (best >= 0) return (p[b, end] - p[best, end]) / (b - best)
      return (p[b, 192] - p[b, 0]) / 2
    }
    END {
      target = 0.25e-9
      if (p[b, 192] < target) {
        move = int((target - p[b, 192]) / slope(192) + 0.999)
        if (move < 1) move = 1
        if (b + move > 63) move = 63 - b
        if (move < 1) { print "fail"; exit }
        print "ends", b + move
      } else if (p[b, 0] > target) {
        move = int((p[b, 0] - target) / slope(0) + 0.999)
        if (move < 1) move = 1
        if (b - move < 0) move = b
        if (move < 1) { print "fail"; exit }
        print "ends", b - move
      } else if (b == 0 || ((b - 1, 192) in p && p[b - 1, 192] < target)) {
        print "found", b
      } else if ((b - 1, 192) in p) {
        print "ends", b - 1
      } else {
        print "bottom", b - 1
      }
    }' "$nominal/points.txt"
}

band_4g=
band=11
for ((probe = 0; probe < 8; probe++)); do
  if ! awk -v b="$band" '$1 == b && $2 == 0 { found = 1 } END { exit !found }' "$nominal/points.txt"; then
    run_points probe "$nominal/points.txt" "$nominal/netlist.sp" "$nominal/band$band" "$probe_window" "$band" 0 "$band" 192 ||
      bench_fail "no nominal ends of band $band"
  fi
  read -r action value <<< "$(next_probe "$band")"
  case $action in
    found) band_4g=$value; break ;;
    ends) band=$value ;;
    bottom)
      run_points probe "$nominal/points.txt" "$nominal/netlist.sp" "$nominal/bottom$value" "$probe_window" "$value" 192 ||
        bench_fail "no nominal point at band $value fine 192" ;;
    *) bench_fail "the nominal search left the band codes at band $band" ;;
  esac
done
[[ -n $band_4g ]] || bench_fail "no band found to hold 4.0 GHz in 8 nominal runs"

start=$(awk -v b="$band_4g" '$1 == b && $2 == 0 { p0 = 1 / $3 } $1 == b && $2 == 192 { p1 = 1 / $3 }
  END { center = int(192 * (0.25e-9 - p0) / (p1 - p0) + 0.5); start = center - 2
    if (start < 0) start = 0; if (start > 188) start = 188; print start }' "$nominal/points.txt")
codes=()
for fine in $(seq "$start" $((start + 4))); do codes+=("$band_4g" "$fine"); done
run_points ring "$nominal/points.txt" "$nominal/netlist.sp" "$nominal/fine" "$fine_window" "${codes[@]}" ||
  bench_fail "no nominal fine points in band $band_4g"
fine_4g=$(awk -v b="$band_4g" -v start="$start" '$1 == b { f[$2] = $3 } END {
  best = -1
  for (c = start; c < start + 4; c++) {
    mid = (f[c] + f[c + 1]) / 2
    if (mid < 3.9e9 || mid > 4.1e9) continue
    step = (f[c] - f[c + 1]) * (4e9 / mid) ^ 2
    if (best < 0 || step > largest) { largest = step; best = c }
  }
  if (best >= 0) print best }' "$nominal/points.txt")
[[ -n $fine_4g ]] || bench_fail "no nominal fine step within 3.9 to 4.1 GHz in band $band_4g"

# FIGURES A SEED
# seed_figures SEED prints the seed's line of mismatch.csv. Overlap as in the DCO bench: the
# frequencies that both fine ranges of the pair hold, as a share of the larger range, with both
# bands reaching into 2.0 to 4.0 GHz. Two ranges apart give a negative share, so a carry that
# runs the wrong way cannot read as a large overlap. The fine step is scaled to 4.0 GHz as
# (4 GHz / midpoint)^2, and its midpoint must lie within 3.9 to 4.1 GHz.
seed_figures() {
  local seed=$1
  awk -v seed="$seed" -v low="${pair[0]}" -v high="${pair[1]}" -v b4="$band_4g" -v c="$fine_4g" '
    { f[$1, $2] = $3 }
    function need(b, k) { if (!((b, k) in f)) { print "seed " seed ": no point at band " b " fine " k > "/dev/stderr"; exit 1 } }
    END {
      need(low, 0); need(low, 192); need(high, 0); need(high, 192); need(b4, c); need(b4, c + 1)
      for (i = 0; i < 2; i++) {
        b = i ? high : low
        if (f[b, 192] > 4e9 || f[b, 0] < 2e9) { print "seed " seed ": band " b " does not reach into 2.0 to 4.0 GHz" > "/dev/stderr"; exit 1 }
      }
      range = f[low, 0] - f[low, 192]
      if (f[high, 0] - f[high, 192] > range) range = f[high, 0] - f[high, 192]
      top = f[low, 0] < f[high, 0] ? f[low, 0] : f[high, 0]
      bottom = f[low, 192] > f[high, 192] ? f[low, 192] : f[high, 192]
      overlap = 100 * (top - bottom) / range
      mid = (f[b4, c] + f[b4, c + 1]) / 2
      step = ""
      if (mid < 3.9e9 || mid > 4.1e9)
        printf "seed %d: the fine step lies at %.4f GHz, so it gives no fine step (overlap %.2f %%)\n", seed, mid / 1e9, overlap > "/dev/stderr"
      else
        step = sprintf("%.4f", (f[b4, c] - f[b4, c + 1]) * (4e9 / mid) ^ 2 / 1e6)
      printf "%d,%.3f,%s,%.5f,%.6f,%.6f,%.6f,%.6f\n", seed, overlap, step, mid / 1e9,
        f[low, 0] / 1e9, f[low, 192] / 1e9, f[high, 0] / 1e9, f[high, 192] / 1e9
    }' "$SIGNOFF_DIR/seed$seed/points.txt"
}

# SEED
# Writes seedN/points.txt with the seed's "band fine freq" lines and seedN/figures.csv with its
# line of mismatch.csv.
run_seed() {
  local seed=$1
  local dir=$SIGNOFF_DIR/seed$seed
  mkdir -p "$dir"
  "$root/bench/mismatch.sh" "$seed" "$dir/draws.txt" dco < "$design" > "$dir/netlist.sp"
  : > "$dir/points.txt"
  run_points fine "$dir/points.txt" "$dir/netlist.sp" "$dir/fine" "$fine_window" \
    "$band_4g" "$fine_4g" "$band_4g" $((fine_4g + 1)) || return 1

  # A window holds 3 whole cycles once it spans 4 periods of its slower end. The first band
  # gets 2.0 ns, 4 periods at 2.0 GHz. The second gets at least 4 periods of a bound on its
  # slower end, the first band's period at fine code 192 plus 1.05 times its fine range, which
  # holds while the two ranges overlap.
  local band window=2.0
  for band in "${pair[@]}"; do
    run_points band "$dir/points.txt" "$dir/netlist.sp" "$dir/band$band" "$window" "$band" 0 "$band" 192 || return 1
    window=$(awk -v b="$band" '$1 == b && $2 == 0 { p0 = 1 / $3 } $1 == b && $2 == 192 { p1 = 1 / $3 }
      END { w = 4e9 * (p1 + 1.05 * (p1 - p0)); printf "%.3f\n", (w > 2 ? w : 2) }' "$dir/points.txt")
  done
  seed_figures "$seed" > "$dir/figures.csv" || bench_fail "seed $seed has no figures"
}

# Two workers, each with its own seeds and run folders. A seed whose pair of fine ranges lies
# apart (negative overlap) fails the overlap row whatever the other seeds give, so neither
# worker starts another seed after it, and the figures below say so.
run_lane() {
  local seed
  for seed in "$@"; do
    [[ -e $SIGNOFF_DIR/apart ]] && break
    run_seed "$seed"
    if awk -F, '$2 < 0 { found = 1 } END { exit !found }' "$SIGNOFF_DIR/seed$seed/figures.csv"; then
      echo "$seed" >> "$SIGNOFF_DIR/apart"
    fi
  done
}
rm -f "$SIGNOFF_DIR/apart"
lanes=("" "")
for ((i = 0; i < ${#seeds[@]}; i++)); do lanes[i % 2]+="${seeds[i]} "; done
( run_lane ${lanes[0]} ) &
first=$!
status=0
if [[ -n ${lanes[1]} ]]; then
  ( run_lane ${lanes[1]} ) &
  wait $! || status=1
fi
wait $first || status=1
(( status == 0 )) || bench_fail "a seed failed, see $SIGNOFF_DIR/seed*/"

echo "seed,overlap_pct,fine_step_mhz,fine_mid_ghz,f${pair[0]}_0_ghz,f${pair[0]}_192_ghz,f${pair[1]}_0_ghz,f${pair[1]}_192_ghz" > mismatch.csv
for seed in "${seeds[@]}"; do
  if [[ -s seed$seed/figures.csv ]]; then
    cat "seed$seed/figures.csv" >> mismatch.csv
  elif [[ ! -e apart ]]; then
    bench_fail "seed $seed has no figures"
  fi
done

# WORST OVER THE SEEDS
# A seed whose fine points moved off 4.0 GHz gives its overlap only, and the fine-step figures
# are left out when no seed gives one, so that row is not measured. After a stop on ranges
# apart, the overlap is the worst of the seeds run, which already fails, and the fine step is
# left out because the other seeds were not run.
stopped=0
[[ -e apart ]] && stopped=1
echo "band_4g = $band_4g"
echo "fine_4g = $fine_4g"
awk -F, -v stopped="$stopped" 'NR > 1 {
  printf "# seed %d: overlap %.2f %%, fine step %s MHz at %.4f GHz\n", $1, $2, ($3 == "" ? "(none)" : $3), $4
  if (n == 0 || $2 < overlap) overlap = $2
  if (n == 0 || $2 > overlap_max) overlap_max = $2
  n++
  if ($3 == "") next
  if (steps == 0 || $3 > step) step = $3
  if (steps == 0 || $3 < step_min) step_min = $3
  steps++
}
END {
  if (n == 0) exit 1
  if (stopped) printf "# stopped after %d seeds, on fine ranges of the pair that lie apart\n", n
  printf "overlap_min_pct = %.2f\n", overlap
  printf "overlap_max_pct = %.2f\n", overlap_max
  if (steps > 0 && !stopped) {
    printf "fine_step_mhz = %.4f\n", step
    printf "fine_step_min_mhz = %.4f\n", step_min
  }
  printf "seeds = %d\n", n
}' mismatch.csv

# COST
cat nominal/*/cost.txt seed*/*/cost.txt | awk 'NF != 2 { bad = 1 } { points += $1; iterations += $2; runs++ }
  END { if (bad || runs == 0) exit 1; printf "spice_runs = %d\ntime_points = %d\nnewton_iterations = %d\n", runs, points, iterations }' ||
  bench_fail "a run left no time points or iterations"
times > cpu.txt
awk '{ for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
  END { printf "cpu_s = %.1f\n", total }' cpu.txt
