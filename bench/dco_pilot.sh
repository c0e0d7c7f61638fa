#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/bench/setup.sh"
freq=$root/bench/dco_freq.sh

if [[ $# -ne 1 ]]; then
  echo "usage: dco_pilot.sh WORKDIR" >&2
  exit 2
fi
mkdir -p "$1"
work=$(cd "$1" && pwd)

# Reads one "band fine freq" line for the given code, failing on anything else.
single() {
  awk -v band="$1" -v fine="$2" 'NR == 1 && NF == 3 && $1 == band && $2 == fine && $3 ~ /^[0-9.eE+-]+$/ && $3 > 0 { print; ok = 1 }
    END { exit !(ok && NR == 1) }'
}

# TOP OF THE RANGE
# Band 0 fine 0 from the operating point, with en rising at 0.1 ns and the ring nodes preset at
# vdd/2, so the bank capacitors start near the charge they carry in the running ring and the open
# plates near their bias. Its last point, 6 ns after the start, is the state from which the
# sweeps start their runs with the ring running, so that those runs need no operating point and
# no lead.
preset=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 }')
"$freq" --step 2.5 --settle 0.4 --window 3.6 --preset "$preset" --save-state "$work/state.sp" "$work/pilot" 0 0 |
  single 0 0 > "$work/top.txt" || bench_fail "no frequency at band 0 fine 0"
f_top=$(awk '{ print $3 }' "$work/top.txt")

# BOTTOM OF THE RANGE
# Band 63 fine 192 runs above 0.15 f_top at every corner and wire load, so its window takes
# 3.4 cycles at 0.85 of 0.15 f_top.
timing=$(awk -v top="$f_top" 'BEGIN { slow = 0.85 * 0.15 * top; printf "%.3f %.3f\n", 0.3 + 0.6e9 / slow, 3.4e9 / slow }')
read -r settle_ns window_ns <<< "$timing"
"$freq" --step 3 --from-state "$work/state.sp" --lead 0 --settle "$settle_ns" --window "$window_ns" \
  "$work/bottom" 63 192 | single 63 192 > "$work/bottom.txt" || bench_fail "no frequency at band 63 fine 192"

cat "$work/top.txt" "$work/bottom.txt"
