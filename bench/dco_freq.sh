#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/bench/setup.sh"

step_ps=2.5
settle_ns=0.5
window_ns=2.5
start_ns=2
preset=
crossing=()
while [[ $# -gt 0 && $1 == --* ]]; do
  case $1 in
    --step) step_ps=$2; shift ;;
    --settle) settle_ns=$2; shift ;;
    --window) window_ns=$2; shift ;;
    --lead) start_ns=$2; shift ;;
    --preset) preset=$2; shift ;;
    --cubic) crossing=(--cubic) ;;
    *) echo "dco_freq: unknown option $1" >&2; exit 2 ;;
  esac
  shift
done

if [[ $# -lt 3 || $(( ($# - 1) % 2 )) -ne 0 ]]; then
  echo "usage: dco_freq.sh [--step PS] [--settle NS] [--window NS] [--lead NS] [--preset V] [--cubic] WORKDIR BAND FINE ..." >&2
  exit 2
fi

work=$1
shift
mkdir -p "$work"
work=$(cd "$work" && pwd)
codes=("$@")
for value in "${codes[@]}"; do
  [[ $value =~ ^[0-9]+$ ]] || { echo "dco_freq: bad code $value" >&2; exit 2; }
done

# CODE SCHEDULE
# Point k holds its codes from start + k*period, and its first settle_ns is not measured. The
# first codes run for the lead time (start_ns) before that. The open bank plates start at vdd
# from the operating point and their mean moves once the ring swings, and it returns to vdd
# with a time constant of about 1.4 ns.
# Every code line is driven through 1 kohm and carries the 1 fF that the top level gives it.
period_ns=$(awk -v s="$settle_ns" -v w="$window_ns" 'BEGIN { print s + w }')
count=$(( ${#codes[@]} / 2 ))
stop_ns=$(awk -v t="$start_ns" -v p="$period_ns" -v n="$count" 'BEGIN { printf "%.4f\n", t + n * p + 0.01 }')

awk -v vdd="$SIGNOFF_VDD" -v start="$start_ns" -v period="$period_ns" -v codes="${codes[*]}" '
BEGIN {
  n = split(codes, list, " ")
  edge = 0.02
  for (k = 0; k < n / 2; k++) {
    band = list[2 * k + 1]; fine = list[2 * k + 2]
    if (band > 63 || fine > 192) { print "dco_freq: code out of range: " band " " fine > "/dev/stderr"; exit 3 }
    for (b = 0; b < 6; b++) level["band" b, k] = int(band / 2 ^ b) % 2
    for (f = 0; f < 192; f++) level["fine" f, k] = (f < fine)
  }
  for (b = 0; b < 6; b++) line[b] = "band" b
  for (f = 0; f < 192; f++) line[6 + f] = "fine" f
  for (i = 0; i < 198; i++) {
    name = line[i]
    old = level[name, 0]
    pwl = sprintf("0 %g", old * vdd)
    for (k = 1; k < n / 2; k++) {
      new = level[name, k]
      if (new != old) {
        t = start + k * period
        pwl = pwl sprintf(" %.4fn %g %.4fn %g", t, old * vdd, t + edge, new * vdd)
        old = new
      }
    }
    printf "v%s %s_level 0 pwl(%s)\n", name, name, pwl
    printf "r%s %s_level %s {1k*rspread}\n", name, name, name
    printf "cw_%s %s vss {1f*wlscale*cspread}\n", name, name
  }
  printf "ven en_level 0 pwl(0 0 0.1n 0 0.12n %g)\n", vdd
  printf "ren en_level en {1k*rspread}\n"
  printf "cw_en en vss {1f*wlscale*cspread}\n"
}' > "$work/codes.sp"

# RING PRESET
# With --preset M the ring nodes are held at M in the operating point. With M near the nodes'
# running mean every bank capacitor then starts with the charge it carries in the running ring,
# and the open plates start at their running mean. Without it they start up to vdd/2 away and
# relax with their 1.4 ns time constant once the ring runs: at 4.0 GHz the frequency was still
# 35 kHz low 5 ns after the start. With the nodes held, the first Newton pass of the operating
# point once ended on a plate at -5e30 V that ngspice accepted, so it goes straight to gmin
# stepping (noopiter).
if [[ -n $preset ]]; then
  [[ $preset =~ ^[0-9.]+$ ]] || { echo "dco_freq: bad preset $preset" >&2; exit 2; }
  {
    echo ".option noopiter"
    echo ".ic v(xdco.ring0)=$preset v(xdco.ring1)=$preset v(xdco.ring2)=$preset v(xdco.ring3)=$preset v(xdco.ring4)=$preset"
  } >> "$work/codes.sp"
fi

# CLOCK LOAD CELL
# The kit names its devices M* and gives them W, neither of which the OSDI model accepts, so the
# devices are renamed and W is dropped (nfin sets the width).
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
grep -q '^\.subckt INVx1_ASAP7_75t_L ' "$work/clock_load.sp" || { echo "dco_freq: INVx1_ASAP7_75t_L not found in $kit" >&2; exit 3; }

# DECK
sed -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@NETLIST@#$SIGNOFF_NETLIST#" \
    -e "s#@STEP@#${step_ps}p#g" -e "s#@STOP@#${stop_ns}n#" \
    "$root/bench/dco_deck.sp" > "$work/dco.cir"
spiceinit "$work"

# SIMULATION
# ngspice can end a failed transient with exit code 0, so the log and the waveform's end are checked too.
rm -f "$work/wave.txt"
if ! (cd "$work" && ngspice -b dco.cir > dco.log 2>&1); then
  echo "dco_freq: ngspice failed, see $work/dco.log" >&2; exit 1
fi
if grep -qiE 'error|timestep too small|aborted|simulation interrupted' "$work/dco.log"; then
  echo "dco_freq: ngspice reported a failure, see $work/dco.log" >&2; exit 1
fi
[[ -s $work/wave.txt ]] || { echo "dco_freq: no waveform in $work" >&2; exit 1; }
awk -v stop="$stop_ns" 'END { if ($1 < stop * 1e-9 * 0.999) exit 1 }' "$work/wave.txt" ||
  { echo "dco_freq: transient ended before ${stop_ns} ns" >&2; exit 1; }

# MEASUREMENT
threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
echo "band,fine,from_s,to_s,freq_hz,power_w" > "$work/points.csv"
for ((k = 0; k < count; k++)); do
  band=${codes[2 * k]}
  fine=${codes[2 * k + 1]}
  from=$(awk -v t="$start_ns" -v p="$period_ns" -v s="$settle_ns" -v k="$k" 'BEGIN { printf "%.6e", (t + k * p + s) * 1e-9 }')
  to=$(awk -v t="$start_ns" -v p="$period_ns" -v k="$k" 'BEGIN { printf "%.6e", (t + (k + 1) * p) * 1e-9 }')
  freq_out=$("$nosmeas" freq "$work/wave.txt" 'v(ck)' --threshold "$threshold" --from "$from" --to "$to" "${crossing[@]}")
  freq=$(awk '$1 == "freq_hz" && $2 == "=" { print $3 }' <<< "$freq_out")
  cycles=$(awk '$1 == "cycles" && $2 == "=" { print $3 }' <<< "$freq_out")
  current_out=$("$nosmeas" mean "$work/wave.txt" 'i(vdd)' --from "$from" --to "$to")
  current=$(awk '$1 == "mean" && $2 == "=" { print $3 }' <<< "$current_out")
  if [[ -z $freq || -z $cycles || -z $current ]] || (( cycles < 3 )); then
    echo "dco_freq: no frequency for band $band fine $fine ($freq_out)" >&2; exit 1
  fi
  power=$(awk -v i="$current" -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.6e", -i * v }')
  echo "$band,$fine,$from,$to,$freq,$power" >> "$work/points.csv"
  echo "$band $fine $freq"
done
