#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/bench/setup.sh"

step_ps=2.5
run_ns=56
while [[ $# -gt 0 && $1 == --* ]]; do
  case $1 in
    --step) step_ps=$2; shift ;;
    --run) run_ns=$2; shift ;;
    *) bench_fail "unknown option $1" ;;
  esac
  shift
done
[[ $# -eq 3 && $2 =~ ^[0-9]+$ && $3 =~ ^[0-9]+$ ]] ||
  { echo "usage: dco_creep.sh [--step PS] [--run NS] WORKDIR BAND PRESET_FINE" >&2; exit 2; }
work=$1
band=$2
preset_fine=$3                     # 1/16 LSB, rounded to a code as the logic's set-up does
fine=$(( (preset_fine + 8) / 16 ))
(( band <= 63 && fine <= 192 )) || bench_fail "code out of range: $band $fine"
awk -v r="$run_ns" 'BEGIN { exit !(r >= 40) }' || bench_fail "a run of $run_ns ns is too short to settle"
mkdir -p "$work"
work=$(cd "$work" && pwd)
vdd=$SIGNOFF_VDD

# CLOCK LOAD CELL
# The kit's devices are renamed to N and lose W, which the OSDI model does not take.
kit=$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp
awk '
/^\.subckt (PM_INVx1_ASAP7_75t_L%|INVx1_ASAP7_75t_L )/ { keep = 1 }
keep {
  sub(/ \$.*$/, "")
  if ($0 == "+") next
  if ($0 ~ /^M/) {
    $0 = "N" substr($0, 2)
    sub(/ [Ww]=[^ ]*/, "")
  }
  print
}
keep && /^\.ends/ { keep = 0 }' "$kit" > "$work/clock_load.sp"
grep -q '^\.subckt INVx1_ASAP7_75t_L ' "$work/clock_load.sp" || bench_fail "INVx1_ASAP7_75t_L not found in $kit"

# INITIAL PLATE VOLTAGES
# The loop deck's own rule, so that this run starts as the deck does.
plates() {
  (
    source "$root/bench/loop_common.sh" > /dev/null
    band=$1
    preset_fine=$2
    plate_conditions
  ) | sed 's/^\.ic v(xnos\.xdco\./.ic v(xdco./'
}

# DECK
# line NAME LEVEL: a code line held at 0 or 1, through 1 kohm with the 1 fF of the top level
line() {
  echo "v$1 $1_level 0 $(awk -v v="$vdd" -v l="$2" 'BEGIN { print v * l }')"
  echo "r$1 $1_level $1 {1k*rspread}"
  echo "cw_$1 $1 vss {1f*wlscale*cspread}"
}

{
  echo "DCO start from zero volts, codes held"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include clock_load.sp"
  echo
  echo "* SUPPLIES"
  echo "vdd vdd_dco 0 {vdd}"
  echo "vss vss 0 0"
  echo "vload vdd_load 0 {vdd}"
  echo
  echo "* CODES AND ENABLE"
  for ((bit = 0; bit < 6; bit++)); do
    line "band$bit" "$(( (band >> bit) & 1 ))"
  done
  for ((bit = 0; bit < 192; bit++)); do
    line "fine$bit" "$(( bit < fine ? 1 : 0 ))"
  done
  echo "ven en_level 0 pwl(0 0 20p 0 40p $vdd)"
  echo "ren en_level en {1k*rspread}"
  echo "cw_en en vss {1f*wlscale*cspread}"
  echo
  echo "* DCO AND ITS CLOCK LOAD"
  {
    printf 'xdco'
    for ((bit = 0; bit < 6; bit++)); do printf ' band%d' $bit; done
    for ((bit = 0; bit < 192; bit++)); do printf ' fine%d' $bit; done
    printf ' en ck vdd_dco vss dco\n'
  } | fold -w 100 -s | sed '2,$s/^/+ /'
  echo "xload vss vdd_load ck ck_load INVx1_ASAP7_75t_L"
  echo "cw_ck ck vss {2f*wlscale*cspread}"
  echo
  echo "* INITIAL PLATE VOLTAGES"
  plates "$band" "$preset_fine"
  echo
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "option method=trap"
  echo "tran ${step_ps}p ${run_ns}n 0 ${step_ps}p uic"
  echo "wrdata wave.txt v(ck)"
  echo ".endc"
  echo ".end"
} > "$work/creep.cir"
plate_lines=$(grep -c '^\.ic v(xdco\.' "$work/creep.cir" || true)
(( plate_lines > 0 )) && ! grep -q 'xnos' "$work/creep.cir" || bench_fail "no initial plate voltage from the loop deck's rule"
spiceinit "$work"

# SIMULATION
# ngspice can end a failed transient with exit code 0, so the log and the waveform's end are checked too.
rm -f "$work/wave.txt"
(cd "$work" && ngspice -b creep.cir > creep.log 2>&1) || bench_fail "ngspice failed, see $work/creep.log"
if grep -qiE 'error|timestep too small|aborted|simulation interrupted' "$work/creep.log"; then
  bench_fail "ngspice reported a failure, see $work/creep.log"
fi
[[ -s $work/wave.txt ]] || bench_fail "no waveform in $work"
awk -v stop="$run_ns" 'END { if ($1 < stop * 1e-9 * 0.999) exit 1 }' "$work/wave.txt" ||
  bench_fail "transient ended before $run_ns ns"

# CREEP
# Frequency in 1 ns windows, against the mean of the last 8 ns. The shortfall is fitted by an
# exponential over the windows from 4 ns to 32 ns, in log scale weighted by the shortfall's
# square, so that the tail's residue does not pull the time constant.
threshold=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
frequency() {
  "$nosmeas" freq "$work/wave.txt" 'v(ck)' --threshold "$threshold" --from "$1" --to "$2" |
    awk '$1 == "freq_hz" && $2 == "=" { print $3; found = 1 } END { exit !found }'
}
settled=$(frequency "$(awk -v r="$run_ns" 'BEGIN { print (r - 8) * 1e-9 }')" "${run_ns}e-9") ||
  bench_fail "no settled frequency"
: > "$work/creep.txt"
for ((from = 2; from < 32; from++)); do
  value=$(frequency "${from}e-9" "$((from + 1))e-9") || bench_fail "no frequency at $from ns"
  awk -v t="$from" -v f="$value" -v s="$settled" 'BEGIN { printf "%.1f %.3f\n", t + 0.5, 1e6 * (1 - f / s) }' >> "$work/creep.txt"
done
read -r creep_ppm creep_ns < <(awk '
  $1 >= 4 && $2 > 0 { w = $2 * $2; y = log($2); sw += w; sx += w * $1; sy += w * y; sxx += w * $1 * $1; sxy += w * $1 * y; n++ }
  END {
    if (n < 5) exit 1
    slope = (sw * sxy - sx * sy) / (sw * sxx - sx * sx)
    if (!(slope < 0)) exit 1
    printf "%.1f %.3f\n", exp((sy - slope * sx) / sw), -1 / slope
  }' "$work/creep.txt") || bench_fail "the shortfall does not decay (see $work/creep.txt)"

echo "settled_hz = $settled"
echo "creep_ppm = $creep_ppm"
echo "creep_ns = $creep_ns"
echo "shortfall_6ns_ppm = $(awk '$1 == 6.5 { print $2 }' "$work/creep.txt")"
