#!/bin/bash
# Usage: relock_sweep.sh FIT LOGIC_DELAY_PS FOLDER
# Relock on the model, N = 12 to 16 from stored codes, with the DCO table scaled by 15 factors
# from 0.998 to 1.002, finely around 1: a change of the table by parts in 10^4 moves the stored
# fine codes' fractions and the loop's state at the hop, which can pick a slower outcome. Each
# scale runs with shifting on, with shifting disabled from reset and with it disabled just
# before the hop. A run whose hop never settled, or whose locks before the hop never settled so
# that no hop was made, counts at the run's whole length, 4000 reference cycles.
# FOLDER gets one line a run in relock.txt, relock_no_shift_reset.txt and relock_no_shift_hop.txt:
#   SCALE RELOCK_NS SETTLED RELOCK_LOCK_NS
# and the figures are printed as "name = value" lines.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
model=$root/build/bin/nosgear_model
fail() { echo "relock_sweep: $*" >&2; exit 1; }
(( $# == 3 )) || fail "usage: relock_sweep.sh FIT LOGIC_DELAY_PS FOLDER"
fit=$1
logic_delay=$2
folder=$3
[[ -x $model ]] || fail "$model is missing (run make)"
[[ -r $fit ]] || fail "no fit $fit"
mkdir -p "$folder"

scales="0.998 0.9985 0.999 0.9995 0.9997 0.9998 0.9999 1 1.0001 1.0002 1.0003 1.0005 1.001 1.0015 1.002"
cycles=4000
whole_ns=$((cycles * 4))

# sweep FILE KEY=VALUE...: every scale, one line each, or the sweep stops on a run that failed.
# Status 3 is a relock whose locks before the hop never settled, so no hop was made.
sweep() {
  local file=$1 scale out status
  shift
  : > "$file"
  for scale in $scales; do
    status=0
    out=$("$model" "$fit" relock dco_scale="$scale" cycles="$cycles" logic_delay_ps="$logic_delay" "$@" \
      2> "$folder/run.err") || status=$?
    if (( status == 3 )); then
      echo "$scale $whole_ns 0 -" >> "$file"
      continue
    fi
    (( status == 0 )) || { cat "$folder/run.err" >&2; fail "model run relock dco_scale=$scale $* ended with status $status"; }
    awk -v scale="$scale" -v whole="$whole_ns" '
      $2 == "=" { value[$1] = $3 }
      END {
        if (!("relock_ns" in value) || value["relock_ns"] !~ /^[-+0-9.eE]+$/ || !("locked" in value)) exit 1
        lock = ("relock_lock_ns" in value) ? value["relock_lock_ns"] : "-"
        print scale, (value["locked"] == 1) ? value["relock_ns"] : whole, value["locked"], lock
      }' <<< "$out" >> "$file" || fail "model run relock dco_scale=$scale $* gave no relock_ns or locked"
  done
}

# report PREFIX FILE...: the slowest run over the files, one that never settled at its whole length
report() {
  local prefix=$1
  shift
  awk -v prefix="$prefix" '
    { runs++ }
    $3 != 1 { unsettled++; where = where " " FILENAME ":" $1 }
    $2 + 0 > worst + 0 || runs == 1 { worst = $2; label = FILENAME " at scale " $1 }
    END {
      if (runs == 0) exit 1
      printf "%s_ns = %s\n%s_unsettled = %d\n%s_runs = %d\n", prefix, worst, prefix, unsettled, prefix, runs
      printf "# slowest %s: %s\n", prefix, label
      if (unsettled) printf "# %s never settled:%s\n", prefix, where
    }' "$@" || fail "no runs for $prefix"
}

sweep "$folder/relock.txt"
sweep "$folder/relock_no_shift_reset.txt" shift_disable=1 shift_disable_at=reset
sweep "$folder/relock_no_shift_hop.txt" shift_disable=1 shift_disable_at=hop
(cd "$folder" && report relock relock.txt && report relock_no_shift relock_no_shift_reset.txt relock_no_shift_hop.txt)
