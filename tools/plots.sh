#!/bin/bash
# Writes the datasheet's plots from the runs that signoff sim leaves under build/signoff.
#   tools/plots.sh tuning   DCO tuning curves at tt, ss_hot and ff_cold (signoff sim ... dco)
#   tools/plots.sh lock     lock transient at tt (signoff sim ... loop --corner tt)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/doc/plots
mkdir -p "$out"

tuning() {
  local dir=$root/build/signoff/nosgear.sim.dco/spec/dco corner
  for corner in tt ss_hot ff_cold; do
    [ -s "$dir/$corner/tuning.csv" ] || { echo "no tuning.csv for $corner in $dir" >&2; exit 1; }
  done
  gnuplot -e "dir='$dir'; out='$out/dco_tuning.png'" "$root/tools/dco_tuning.gp"
}

lock() {
  local table=$root/build/signoff/nosgear.sim.loop/spec/loop/tt/loop_table.txt
  [ -s "$table" ] || { echo "no loop table at $table" >&2; exit 1; }
  gnuplot -e "table='$table'; out='$out/lock_transient_tt.png'" "$root/tools/lock_transient.gp"
}

case "${1:-}" in
  tuning) tuning ;;
  lock) lock ;;
  *) echo "usage: tools/plots.sh tuning|lock" >&2; exit 2 ;;
esac
