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
# The rows hold at tt only, and these are the tt codes of the DCO bench. Band 11 holds 4.0 GHz
# (4.256 to 3.912 GHz), and fine codes 139 and 140 sit within 2.5 MHz of it. The two codes give
# the step of element 139 on ring node 4, the largest of the four steps measured around 4.0 GHz
# at tt: 1.755 MHz against 1.623 to 1.740 MHz for elements 138, 140 and 141.
#
# The capacitors are ideal, so mismatch acts through the ring, the varactors and the switches.
# The ring is common to both bands of a pair, so a pair's overlap moves with the switches that
# change state, and 31/32 changes the most (bits 0 to 4 open, bit 5 closes). Both bands reach
# into 2.0 to 4.0 GHz at tt (2.211 to 2.118 GHz and 2.158 to 2.069 GHz).
band_4g=11
fine_4g=139
pair=(31 32)

# RUN SETTINGS
# Every run starts with its ring nodes held at 0.483 vdd, near their mean in the running ring,
# so the bank capacitors start near their running charge and a run needs no long lead.
# Crossings are cubic: linear ones moved single 12-cycle windows by up to 35 kHz at 4.0 GHz and
# 2.4 ps. The fine run keeps the DCO bench's 2.4 ps step, starts its first window 1.5 ns after
# the start and measures 7 cycles a code. A band run measures 4 cycles at 2.0 GHz at each end
# after 0.3 ns at 2.4 ps, because seed 4 stopped at 3 ps with "Timestep too small" on band0.
preset=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", 0.483 * v }')
fine_options=(--preset "$preset" --cubic --step 2.4 --lead 1.2 --settle 0.3 --window 1.75)
band_options=(--preset "$preset" --cubic --step 2.4 --lead 0.3 --settle 0.3 --window 2.0)

# Reads "band fine freq" lines, failing on anything else.
collect() {
  awk 'NF != 3 || $3 !~ /^[0-9.eE+-]+$/ || $3 <= 0 { bad = 1 } { print } END { exit bad }'
}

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
  SIGNOFF_NETLIST=$dir/netlist.sp "$freq" "${fine_options[@]}" "$dir/fine" \
    "$band_4g" "$fine_4g" "$band_4g" $((fine_4g + 1)) | collect >> "$dir/points.txt"
  for band in "${pair[@]}"; do
    SIGNOFF_NETLIST=$dir/netlist.sp "$freq" "${band_options[@]}" "$dir/band$band" "$band" 0 "$band" 192 |
      collect >> "$dir/points.txt"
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
cat seed*/*/cost.txt | awk 'NF != 2 { bad = 1 } { points += $1; iterations += $2; runs++ }
  END { if (bad || runs == 0) exit 1; printf "spice_runs = %d\ntime_points = %d\nnewton_iterations = %d\n", runs, points, iterations }' ||
  bench_fail "a run left no time points or iterations"
