#!/bin/bash
# Cold lock at the slow and cold crossing of the specification's ranges (slow transistors,
# 0.665 V, -40 C, passives at 1.15), where the DCO's band step reaches 160 fine LSB: the cold
# sweep of the model bench (bench/cold_sweep.sh) on the model fitted there from the block
# benches, tests/cases/fit_slow_cold.txt (make crossing-model-slow_cold writes it). The locked
# corners hold no such crossing, so the fit is committed and no transistor corner bears on the
# run.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
fit=$root/tests/cases/fit_slow_cold.txt
[[ -r $fit ]] || { echo "cold_crossing: $fit is missing" >&2; exit 1; }

# The logic's outputs act at the blocks 50 ps after its clock edge, as in the model bench.
logic_delay=50

"$root/bench/cold_sweep.sh" "$fit" "$logic_delay" "$work"
