#!/bin/bash
# Writes the datasheet's plots from the runs that signoff sim leaves under build/signoff.
#   tools/plots.sh tuning [TT SS_HOT FF_COLD]   DCO tuning curves from the dco bench's tuning.csv
#   tools/plots.sh lock [TABLE]                  lock transient from the loop bench's loop_table.txt
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/doc/plots
mkdir -p "$out"

# tuning [TT_CSV SS_HOT_CSV FF_COLD_CSV]: tuning.csv of the dco bench at each corner
tuning() {
  local tt=${1:-} ss_hot=${2:-} ff_cold=${3:-} file
  [ -n "$tt" ] || tt=$root/build/signoff/nosgear.sim.dco/spec/dco/tt/tuning.csv
  [ -n "$ss_hot" ] || ss_hot=$root/build/signoff/nosgear.sim.dco/spec/dco/ss_hot/tuning.csv
  [ -n "$ff_cold" ] || ff_cold=$root/build/signoff/nosgear.sim.dco/spec/dco/ff_cold/tuning.csv
  for file in "$tt" "$ss_hot" "$ff_cold"; do
    [ -s "$file" ] || { echo "no tuning table at $file" >&2; exit 1; }
  done
  gnuplot -e "tt='$tt'; ss_hot='$ss_hot'; ff_cold='$ff_cold'; out='$out/dco_tuning.png'" "$root/tools/dco_tuning.gp"
}

# lock [TABLE]: loop_table.txt of the loop bench at tt
lock() {
  local table=${1:-$root/build/signoff/nosgear.sim.loop/spec/loop/tt/loop_table.txt}
  [ -s "$table" ] || { echo "no loop table at $table" >&2; exit 1; }
  gnuplot -e "table='$table'; out='$out/lock_transient_tt.png'" "$root/tools/lock_transient.gp"
}

case "${1:-}" in
  tuning) shift; tuning "$@" ;;
  lock) shift; lock "$@" ;;
  *) echo "usage: tools/plots.sh tuning|lock" >&2; exit 2 ;;
esac
