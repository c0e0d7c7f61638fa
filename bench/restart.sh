#!/bin/bash
set -euo pipefail

source "$(dirname "$0")/setup.sh"

(( $# > 0 )) || bench_fail "usage: restart.sh N:BAND:FINE ..."
cd "$SIGNOFF_DIR"
spiceinit .

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
release_ns=0.2

# DECK
# The DCO drives the divider and the output buffer as the top level wires them. The logic's
# outputs are static levels through 1 kohm and the 1 fF crossing wire, and en and restart
# change together on one 20 ps edge. The run starts from the operating point with the ring
# held and restart high, as the cold path's first step does.
write_deck() {
  local name=$1 n=$2 band=$3 fine=$4 stop=$5 step=$6
  local ext=0 p=$((n - 8)) bit line level
  (( n == 16 )) && { ext=1; p=0; }
  {
    echo "DCO and divider restart at N = $n, band $band fine $fine"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo
    echo ".subckt bench_inverter in out vdd vss fins=2"
    echo "Nn out in vss vss nmos_lvt l=20n nfin={fins} asej={fins*1.08e-15} adej={fins*1.08e-15} psej={2*(fins*27e-9+40e-9)} pdej={2*(fins*27e-9+40e-9)}"
    echo "Np out in vdd vdd pmos_lvt l=20n nfin={fins} asej={fins*1.08e-15} adej={fins*1.08e-15} psej={2*(fins*27e-9+40e-9)} pdej={2*(fins*27e-9+40e-9)}"
    echo ".ends bench_inverter"
    echo
    echo "* SUPPLIES"
    echo "* Not named vdd: ngspice reads a node named like a .param as that parameter when it stands"
    echo "* past the 100th node of an instance line."
    echo "vsup vdd_dut 0 {vdd}"
    echo
    echo "* LOGIC OUTPUTS"
    for ((bit = 0; bit < 6; bit++)); do
      level=0; (( (band >> bit) & 1 )) && level=$vdd
      echo "vband$bit band${bit}_level 0 $level"
    done
    for ((bit = 0; bit < 192; bit++)); do
      level=0; (( bit < fine )) && level=$vdd
      echo "vfine$bit fine${bit}_level 0 $level"
    done
    for ((bit = 0; bit < 4; bit++)); do
      level=0; (( (p >> bit) & 1 )) && level=$vdd
      echo "vp$bit p${bit}_level 0 $level"
    done
    level=0; (( ext )) && level=$vdd
    echo "vext ext_level 0 $level"
    echo "ven en_level 0 pwl(0 0 ${release_ns}n 0 $(awk -v t="$release_ns" 'BEGIN { print t + 0.02 }')n $vdd)"
    echo "vrestart restart_level 0 pwl(0 $vdd ${release_ns}n $vdd $(awk -v t="$release_ns" 'BEGIN { print t + 0.02 }')n 0)"
    for line in band{0..5} fine{0..191} p{0..3} ext en restart; do
      echo "r$line ${line}_level $line {1k*rspread}"
      echo "cw_$line $line 0 {1f*wlscale*cspread}"
    done
    echo
    echo "* DCO, DIVIDER AND OUTPUT BUFFER"
    {
      printf 'xdco band0 band1 band2 band3 band4 band5'
      for ((bit = 0; bit < 192; bit++)); do printf ' fine%d' "$bit"; done
      printf ' en ck vdd_dut 0 dco\n'
    } | fold -w 100 -s | sed '2,$s/^/+ /'
    echo "xdivider ck p0 p1 p2 p3 ext restart div vdd_dut 0 divider"
    echo "xoutbuf ck clk_out vdd_dut 0 outbuf"
    echo "cw_ck ck 0 {1f*wlscale*cspread}"
    echo "cw_clk_out clk_out 0 {1f*wlscale*cspread}"
    echo "cpad clk_out 0 20f"
    echo
    echo "* DIVIDED CLOCK LOAD"
    echo "* The detector's input pair and the edge counter's clock pin, as in the divider bench"
    echo "xdetector div detector_in vdd_dut 0 bench_inverter fins=2"
    echo "xcounter div counter_in vdd_dut 0 bench_inverter fins=1"
    echo "cw_div div 0 {1f*wlscale*cspread}"
    echo
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option method=trap rshunt=1e9 klu"
    echo "save v(en) v(restart) v(ck) v(div)"
    echo "tran 1p ${stop}n 0 ${step}p"
    echo "rusage traniter tranpoints"
    echo "wrdata $name.txt v(en) v(restart) v(ck) v(div)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# RUNS
# Each run stops a little after its first divided edge. A step of 3 ps moved the offsets by
# under 1 ps against 1 ps at tt. The first divided edge is counted in ck rising edges from the
# release (the ring's first rising edge is 1), and its offset is taken at the target period
# T = 4 ns / N: the first divided edge less en at half supply less N T, with the ring's own
# period error over the count taken out.
: > runs.cost
for item in "$@"; do
  IFS=: read -r n band fine <<< "$item"
  [[ $n =~ ^[0-9]+$ && $band =~ ^[0-9]+$ && $fine =~ ^[0-9]+$ ]] && (( n >= 8 && n <= 16 && band < 64 && fine <= 192 )) ||
    bench_fail "bad restart case $item"
  name=restart_$n
  stop=$(awk -v n="$n" -v t="$release_ns" 'BEGIN { printf "%.3f", t + 0.8 + (n + 1) * 4 / n }')
  write_deck "$name" "$n" "$band" "$fine" "$stop" 3
  ngspice -b "$name.sp" > "$name.log" 2>&1 || bench_fail "ngspice failed on $name (see $SIGNOFF_DIR/$name.log)"
  if grep -qiE 'error|timestep too small|aborted|simulation interrupted' "$name.log"; then
    bench_fail "ngspice reported a failure on $name (see $SIGNOFF_DIR/$name.log)"
  fi
  [[ -s $name.txt ]] && awk -v stop="$stop" 'END { exit !($1 >= stop * 1e-9 * 0.999) }' "$name.txt" ||
    bench_fail "the record of $name ends early"
  awk -v name="$name" '/^Transient timepoints = / { points = $4 } /^Transient iterations = / { iterations = $4 }
    END { if (points == "" || iterations == "") exit 1; print name, points, iterations }' "$name.log" >> runs.cost ||
    bench_fail "no time points or iterations in $name.log"

  en=$("$nosmeas" edges "$name.txt" 'v(en)' --threshold "$half" | head -n 1)
  [[ -n $en ]] || bench_fail "en never rose in $name"
  "$nosmeas" edges "$name.txt" 'v(ck)' --threshold "$half" --from "$en" > "$name.ck" ||
    bench_fail "the ring never ran in $name"
  "$nosmeas" edges "$name.txt" 'v(div)' --threshold "$half" --from "$en" > "$name.div" ||
    bench_fail "no divided edge in $name"
  rest=$(awk -v en="$en" 'NR > 1 && $1 < en - 50e-12 { v = $4 } END { if (v == "") exit 1; print v }' "$name.txt") ||
    bench_fail "no ck level before the release in $name"
  awk -v n="$n" -v en="$en" -v rest="$rest" -v vdd="$vdd" -v band="$band" -v fine="$fine" '
    FILENAME == ARGV[1] { ck[++edges] = $1; next }
    FNR == 1 { first = $1 }
    END {
      if (first == "" || edges < 3) exit 1
      count = 0
      for (i = 1; i <= edges; i++) if (ck[i] <= first) count = i
      if (count < 3) exit 1
      period = (ck[count] - ck[2]) / (count - 2)
      if (first - ck[count] > 0.8 * period) exit 1
      target = 4e-9 / n
      offset = first - en + (count - 1) * (target - period) - n * target
      printf "count_%d = %d\n", n, count - n
      printf "start_ps_%d = %.2f\n", n, (ck[1] - en) * 1e12
      printf "freq_hz_%d = %.6e\n", n, 1 / period
      printf "delay_ps_%d = %.2f\n", n, (first - ck[count]) * 1e12
      printf "offset_ps_%d = %.2f\n", n, offset * 1e12
      printf "# N = %d at band %d fine %d, ck %s under restart\n", n, band, fine, (rest > vdd / 2) ? "high" : "low"
    }' "$name.ck" "$name.div" || bench_fail "too few ck or divided edges in $name"
done
awk '{ points += $2; iterations += $3 } END { printf "time_points = %d\nnewton_iterations = %d\n", points, iterations }' runs.cost
