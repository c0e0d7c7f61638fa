#!/bin/bash
set -euo pipefail

source "$(dirname "$0")/setup.sh"
cd "$SIGNOFF_DIR"
design=$(readlink -f "$SIGNOFF_NETLIST")

# Seeds 1 to 10 unless named on the command line (seed 0 is the design without mismatch).
seeds=("$@")
(( ${#seeds[@]} )) || seeds=($(seq 1 10))

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')

calc() { awk "BEGIN { printf \"%.6f\", $1 }"; }

# DECK
# The circuit around the detector is the detector bench's: ref through the receiver from a
# 50 ohm source with 50 ps edges, div from the divider's output inverters, the same wire loads
# and logic input. The cycle before the measured one is shortened to 1 ns high and 1 ns low,
# with div rising 0.5 ns late so that the latches enter the measured cycle holding "late", and
# the run stops 0.4 ns after the measured ref edge. The decision is read from the SR latch,
# which the retiming flop only copies.
write_deck() {
    local name=$1 netlist=$2 shift_ps=$3
    cat > "$name.sp" <<DECK
bbpd mismatch testbench $name
.include $SIGNOFF_HEADER
.include $netlist

.subckt bench_inverter in out vdd vss fins=2
Nn out in vss vss nmos_lvt l=20n nfin={fins} asej={fins*1.08e-15} adej={fins*1.08e-15} psej={2*(fins*27e-9+40e-9)} pdej={2*(fins*27e-9+40e-9)}
Np out in vdd vdd pmos_lvt l=20n nfin={fins} asej={fins*1.08e-15} adej={fins*1.08e-15} psej={2*(fins*27e-9+40e-9)} pdej={2*(fins*27e-9+40e-9)}
.ends bench_inverter

.param edge=50p
.param shift=${shift_ps}p

* SUPPLIES
vsup vdd 0 {vdd}
vdet vdd_det 0 {vdd}

* REFERENCE THROUGH THE RECEIVER
vref source 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd} 1.2n {vdd} {1.2n+edge} 0 2.2n 0 {2.2n+edge} {vdd})
rsource source ref_in {50*rspread}
cpad ref_in 0 {1f*cspread}
xreceiver ref_in ref vdd 0 refrx
ctree ref 0 {3f*cspread}
cwire_ref ref 0 {1f*wlscale*cspread}

* DIVIDER OUTPUT STAGE
vdiv div_source 0 pwl(0 0 0.7n 0 {0.7n+edge} {vdd} 1.45n {vdd} {1.45n+edge} 0 {2.2n+shift} 0 {2.2n+shift+edge} {vdd})
xdriver1 div_source div_inverted vdd 0 bench_inverter fins=1
xdriver2 div_inverted div vdd 0 bench_inverter fins=3
cwire_div div 0 {1f*wlscale*cspread}

* DETECTOR AND LOGIC INPUT
xdut ref div early vdd_det 0 bbpd
cwire_early early 0 {1f*wlscale*cspread}
xlogic early logic_in vdd 0 bench_inverter fins=2

.control
set wr_singlescale
set wr_vecnames
tran 1p 2.6n 0 2p
wrdata $name.txt v(ref) v(div)
meas tran set_n find v(xdut.set_n) at=2.58n
meas tran reset_n find v(xdut.reset_n) at=2.58n
meas tran early_held find v(xdut.early_held) at=2.58n
meas tran late_held find v(xdut.late_held) at=2.58n
.endc
.end
DECK
}

measured() {
    awk -v k="$2" '$1 == k && $2 == "=" { print $3; found = 1 } END { exit !found }' "$1.log" \
        || bench_fail "$2 missing from $1.log"
}

# Runs one placement and sets dt_ps (div minus ref at the detector), side (1 early, 0 late,
# from the SR latch, by its lean when it has not resolved) and resolved (both latches split by
# 0.8 vdd).
place() {
    local name=$1 netlist=$2 shift_ps=$3 set_n reset_n held lost ref_rise div_rise
    write_deck "$name" "$netlist" "$shift_ps"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || bench_fail "ngspice failed in $name"
    if grep -qiE "too small|aborted|error|failed" "$name.log"; then
        bench_fail "$name did not complete, see $PWD/$name.log"
    fi
    [ -s "$name.txt" ] || bench_fail "no waveform from $name"
    awk 'NR > 1 { t = $1 } END { exit !(t >= 2.6e-9 * 0.999) }' "$name.txt" \
        || bench_fail "the record of $name ends before 2.6 ns"
    set_n=$(measured "$name" set_n)
    reset_n=$(measured "$name" reset_n)
    held=$(measured "$name" early_held)
    lost=$(measured "$name" late_held)
    ref_rise=$("$nosmeas" edges "$name.txt" "v(ref)" --threshold "$half" | sed -n 2p)
    div_rise=$("$nosmeas" edges "$name.txt" "v(div)" --threshold "$half" | sed -n 2p)
    [[ -n $ref_rise && -n $div_rise ]] || bench_fail "no second rising edge of ref or div in $name"
    dt_ps=$(calc "($div_rise - $ref_rise) * 1e12")
    side=$(awk -v a="$held" -v b="$lost" 'BEGIN { print (a > b) ? 1 : 0 }')
    resolved=$(awk -v a="$set_n" -v b="$reset_n" -v c="$held" -v d="$lost" -v v="$vdd" \
        'BEGIN { x = a - b; y = c - d; if (x < 0) x = -x; if (y < 0) y = -y; print (x > 0.8 * v && y > 0.8 * v) ? 1 : 0 }')
}

# OFFSET SEARCH A SEED
# The first run places the source edges together and gives the skew from source to detector and
# a first side. Seven bisection steps follow on the divided-edge delay at the detector, inside
# -8 to +8 ps (the design without mismatch flips at -0.5 ps), so the last bracket is about
# 0.1 ps wide (0.07 to 0.18 ps over the ten seeds at tt). Both sides must have been seen.
search() {
    local seed=$1 dir=$SIGNOFF_DIR/seed$1 low=-8 high=8 low_dt="" high_dt="" skew target step
    mkdir -p "$dir"
    "$root/bench/mismatch.sh" "$seed" "$dir/draws.txt" refrx bbpd < "$design" > "$dir/netlist.sp"
    cd "$dir"
    spiceinit .
    : > points.txt
    unresolved=0
    for step in $(seq 0 7); do
        if (( step == 0 )); then
            place "run_$step" "$dir/netlist.sp" 0
            skew=$dt_ps
        else
            target=$(calc "($low + $high) / 2")
            place "run_$step" "$dir/netlist.sp" "$(calc "$target - $skew")"
        fi
        (( resolved )) || unresolved=$((unresolved + 1))
        echo "$dt_ps $side $resolved" >> points.txt
        if (( side )); then
            awk -v d="$dt_ps" -v l="$low" 'BEGIN { exit !(d > l) }' && { low=$dt_ps; low_dt=$dt_ps; }
        else
            awk -v d="$dt_ps" -v h="$high" 'BEGIN { exit !(d < h) }' && { high=$dt_ps; high_dt=$dt_ps; }
        fi
    done
    [[ -n $low_dt && -n $high_dt ]] || bench_fail "seed $seed: the search never crossed the flip point"
    awk -v s="$seed" -v l="$low_dt" -v h="$high_dt" -v u="$unresolved" \
        'BEGIN { printf "%d %.4f %.4f %d\n", s, (l + h) / 2, h - l, u }' > result.txt
}

# Two workers, each with its own seeds and run folders.
run_lane() {
    local seed
    for seed in "$@"; do search "$seed"; done
}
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

# FIGURES
echo "seed,offset_ps,bracket_ps,unresolved" > offsets.csv
for seed in "${seeds[@]}"; do
    [ -s "seed$seed/result.txt" ] || bench_fail "seed $seed has no result"
    tr ' ' ',' < "seed$seed/result.txt" >> offsets.csv
done
awk -F, 'NR > 1 {
  printf "# seed %d: offset %.3f ps, last bracket %.3f ps\n", $1, $2, $3
  o[++n] = $2; sum += $2; a = $2 < 0 ? -$2 : $2
  if (a > worst) worst = a
  if ($3 > bracket) bracket = $3
  unresolved += $4
}
END {
  if (n == 0) exit 1
  mean = sum / n
  for (i = 1; i <= n; i++) squares += (o[i] - mean) ^ 2
  printf "offset_abs_max_ps = %.3f\n", worst
  printf "offset_mean_ps = %.3f\n", mean
  if (n > 1) printf "offset_sigma_ps = %.3f\n", sqrt(squares / (n - 1))
  printf "bracket_max_ps = %.3f\n", bracket
  printf "unresolved_runs = %d\n", unresolved
  printf "seeds = %d\n", n
}' offsets.csv
