#!/bin/bash
# Usage: cold_sweep.sh FIT LOGIC_DELAY_PS FOLDER
# Cold lock on the model over N = 8 to 16 with the target placed across its band, with shifting
# on and with it disabled from reset. The places run in steps of 0.01 over the band's two ends
# (0 to 0.15 and 0.85 to 1), where the target also lies in a neighbouring band and the fine
# search's band step measurement decides, and in steps of 0.1 between them. Every start runs
# 4000 reference cycles at most, and one that never locks counts at its whole length.
# FOLDER gets one line a start in cold.txt and cold_no_shift.txt:
#   N PLACE COLD_LOCK_NS LOCKED CAL_FAIL BAND_STEP_CALIBRATED
# and the figures are printed as "name = value" lines.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
model=$root/build/bin/nosgear_model
fail() { echo "cold_sweep: $*" >&2; exit 1; }
(( $# == 3 )) || fail "usage: cold_sweep.sh FIT LOGIC_DELAY_PS FOLDER"
fit=$1
logic_delay=$2
folder=$3
[[ -x $model ]] || fail "$model is missing (run make)"
[[ -r $fit ]] || fail "no fit $fit"
mkdir -p "$folder"

places=$(awk 'BEGIN {
  for (i = 0; i <= 15; i++) printf "%.2f ", i / 100
  for (i = 2; i <= 8; i++) printf "%.2f ", i / 10
  for (i = 85; i <= 100; i++) printf "%.2f ", i / 100
}')

# sweep FILE KEY=VALUE...: every start, one line each, or the sweep stops on a run that failed
sweep() {
  local file=$1 n place out status
  shift
  : > "$file"
  for n in 8 9 10 11 12 13 14 15 16; do
    for place in $places; do
      status=0
      out=$("$model" "$fit" cold n="$n" place="$place" logic_delay_ps="$logic_delay" "$@" 2> "$folder/run.err") || status=$?
      (( status == 0 )) || { cat "$folder/run.err" >&2; fail "model run cold n=$n place=$place $* ended with status $status"; }
      awk -v n="$n" -v place="$place" '
        $2 == "=" { value[$1] = $3 }
        END {
          split("cold_lock_ns locked cal_fail", key, " ")
          for (i = 1; i <= 3; i++) if (!(key[i] in value) || value[key[i]] !~ /^[-+0-9.eE]+$/) exit 1
          step = ("band_step_calibrated" in value) ? value["band_step_calibrated"] : "-"
          print n, place, value["cold_lock_ns"], value["locked"], value["cal_fail"], step
        }' <<< "$out" >> "$file" || fail "model run cold n=$n place=$place $* gave no cold_lock_ns, locked or cal_fail"
    done
  done
}

# report FILE PREFIX: the worst start, a start that never locked or asserted cal_fail taken at
# its figure, which is then the run's whole length
report() {
  awk -v prefix="$2" '
    { starts++ }
    $4 != 1 || $5 != 0 { unlocked++; where = where " n=" $1 ",place=" $2 }
    $3 + 0 > worst + 0 || NR == 1 { worst = $3; label = "n=" $1 ",place=" $2 }
    END {
      if (starts == 0) exit 1
      printf "%s_ns = %s\n%s_unlocked = %d\n%s_starts = %d\n", prefix, worst, prefix, unlocked, prefix, starts
      printf "# worst %s at %s\n", prefix, label
      if (unlocked) printf "# %s never locked at%s\n", prefix, where
    }' "$1" || fail "no starts in $1"
}

sweep "$folder/cold.txt"
sweep "$folder/cold_no_shift.txt" shift_disable=1
report "$folder/cold.txt" cold_lock
report "$folder/cold_no_shift.txt" cold_lock_no_shift
