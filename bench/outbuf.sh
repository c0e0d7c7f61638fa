#!/bin/bash
set -euo pipefail

source "$(dirname "$0")/setup.sh"
cd "$SIGNOFF_DIR"
spiceinit .

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
stop=2.4e-9
from=1.3e-9
to=2.3e-9

# DECK
# The ring starts at 0.3 ns, after the divider's restart, and the four cycles from 1.3 to
# 2.3 ns are measured.
cat > outbuf.sp <<DECK
outbuf testbench
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.subckt bench_inverter in out vdd vss fins=2
Nn out in vss vss nmos_lvt l=20n nfin={fins} asej={fins*1.08e-15} adej={fins*1.08e-15} psej={2*(fins*27e-9+40e-9)} pdej={2*(fins*27e-9+40e-9)}
Np out in vdd vdd pmos_lvt l=20n nfin={fins} asej={fins*1.08e-15} adej={fins*1.08e-15} psej={2*(fins*27e-9+40e-9)} pdej={2*(fins*27e-9+40e-9)}
.ends bench_inverter

.param ring_edge=60p

* SUPPLIES
vsup vdd 0 {vdd}
vdco vdd_dco 0 {vdd}
vbuf vdd_buf 0 {vdd}

* RING NODE
* ring2 of the DCO at 4.0 GHz, through 100 ohm. The whole ring at tt near 4.05 GHz gave this
* node 10-90 % edges of 43 ps falling and 53 ps rising, so the ramps here are 60 ps end to end.
vring ring_source 0 pulse(0 {vdd} 0.3n {ring_edge} {ring_edge} {125p-ring_edge} 250p)
rring ring_source ring2 {100*rspread}
cw_ring2 ring2 0 {0.15f*wlscale*cspread}

* DCO OUTPUT STAGE
* The same devices as the DCO's own output inverters.
Nbuffer1_n ck_bar ring2 0 0 nmos_lvt l=20n nfin=8 asej=8.64e-15 psej=5.12e-07 adej=8.64e-15 pdej=5.12e-07
Nbuffer1_p ck_bar ring2 vdd_dco vdd_dco pmos_lvt l=20n nfin=8 asej=8.64e-15 psej=5.12e-07 adej=8.64e-15 pdej=5.12e-07
Nbuffer2_n ck ck_bar 0 0 nmos_lvt l=20n nfin=16 asej=1.728e-14 psej=9.44e-07 adej=1.728e-14 pdej=9.44e-07
Nbuffer2_p ck ck_bar vdd_dco vdd_dco pmos_lvt l=20n nfin=16 asej=1.728e-14 psej=9.44e-07 adej=1.728e-14 pdej=9.44e-07
cw_ck_bar ck_bar 0 {0.15f*wlscale*cspread}
cw_ck ck 0 {1f*wlscale*cspread}

* DIVIDER ON CK
* N = 16 (p = 0, ext high), restart released at 0.2 ns while ck is still low
vp0 p0_source 0 0
vp1 p1_source 0 0
vp2 p2_source 0 0
vp3 p3_source 0 0
vext ext_source 0 {vdd}
vrestart restart_source 0 pwl(0 {vdd} 0.2n {vdd} 0.225n 0)
rp0 p0_source p0 {1k*rspread}
rp1 p1_source p1 {1k*rspread}
rp2 p2_source p2 {1k*rspread}
rp3 p3_source p3 {1k*rspread}
rext ext_source ext {1k*rspread}
rrestart restart_source restart {1k*rspread}
cw_p0 p0 0 {1f*wlscale*cspread}
cw_p1 p1 0 {1f*wlscale*cspread}
cw_p2 p2 0 {1f*wlscale*cspread}
cw_p3 p3 0 {1f*wlscale*cspread}
cw_ext ext 0 {1f*wlscale*cspread}
cw_restart restart 0 {1f*wlscale*cspread}
xdivider ck p0 p1 p2 p3 ext restart div vdd 0 divider
cw_div div 0 {1f*wlscale*cspread}
xdetector div detector_in vdd 0 bench_inverter fins=2
xcounter div counter_in vdd 0 bench_inverter fins=1

* BUFFER AND PAD LOAD
xdut ck clk_out vdd_buf 0 outbuf
cpad clk_out 0 {20f*cspread}
cw_clk_out clk_out 0 {1f*wlscale*cspread}

* The divider's latches have no unique operating point, so the run starts from zero volts
* under restart.
.control
set wr_singlescale
set wr_vecnames
tran 1p $stop 0 2p uic
wrdata outbuf.txt v(ck) v(clk_out) v(div)
meas tran high max v(clk_out) from=$from to=$to
meas tran low min v(clk_out) from=$from to=$to
meas tran current avg i(vbuf) from=$from to=$to
.endc
.end
DECK

# ngspice can stop on a too-small time step and still exit 0, so the log and the record's
# end are checked.
ngspice -b outbuf.sp > outbuf.log 2>&1 || bench_fail "ngspice failed"
if grep -qiE "too small|aborted|error|failed" outbuf.log; then
    bench_fail "simulation did not complete, see $SIGNOFF_DIR/outbuf.log"
fi
[ -s outbuf.txt ] || bench_fail "no waveform"
awk -v stop="$stop" 'NR > 1 { t = $1 } END { exit !(t >= stop * 0.999) }' outbuf.txt \
    || bench_fail "the record ends before $stop s"
"$nosmeas" edges outbuf.txt "v(div)" --threshold "$half" > div_edges.txt \
    || bench_fail "the divider never toggled"

measured() {
    awk -v k="$1" '$1 == k && $2 == "=" { print $3; found = 1 } END { exit !found }' outbuf.log \
        || bench_fail "$1 missing from the log"
}

# DELAY
# Each input edge in the window is paired with the first output edge that follows it.
delays() {
    "$nosmeas" edges outbuf.txt "v(ck)" --threshold "$half" "$@" > input_edges.txt
    "$nosmeas" edges outbuf.txt "v(clk_out)" --threshold "$half" "$@" > output_edges.txt
    awk -v from="$from" -v to="$to" '
         NR == FNR { if ($1 > from && $1 < to - 100e-12) input[++count] = $1; next }
         { output[++outputs] = $1 }
         END {
             if (count < 3) exit 1
             for (i = 1; i <= count; i++) {
                 for (j = 1; j <= outputs && output[j] <= input[i]; j++) ;
                 if (j > outputs) exit 1
                 delay = (output[j] - input[i]) * 1e12
                 if (delay > worst) worst = delay
             }
             printf "%.3f\n", worst
         }' input_edges.txt output_edges.txt
}

rise=$(delays) || bench_fail "rising edges could not be paired"
fall=$(delays --falling) || bench_fail "falling edges could not be paired"
frequency=$("$nosmeas" freq outbuf.txt "v(clk_out)" --threshold "$half" --from "$from" --to "$to" \
    | awk '$1 == "freq_hz" && $2 == "=" { print $3; found = 1 } END { exit !found }') \
    || bench_fail "no output frequency"

# SETTLED LEVELS
# The output level of each half period is its mean over the last quarter of the ck half
# period, which ends one buffer delay before the output answers the next ck edge, so the
# overshoot of the last edge is over and the next edge has not begun. No output edge may
# fall inside a window. The swing is the lowest settled high less the highest settled low.
{ "$nosmeas" edges outbuf.txt "v(ck)" --threshold "$half" --from "$from" --to "$to" | sed 's/$/ 1/'
  "$nosmeas" edges outbuf.txt "v(ck)" --threshold "$half" --from "$from" --to "$to" --falling | sed 's/$/ 0/'
} | sort -g > ck_edges.txt
"$nosmeas" edges outbuf.txt "v(clk_out)" --threshold "$half" > output_all.txt
[ "$(wc -l < ck_edges.txt)" -ge 5 ] || bench_fail "fewer than five ck edges in the window"
high=""
low=""
while read -r start level end; do
    begin=$(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.6e", b - (b - a) / 4 }')
    if awk -v a="$begin" -v b="$end" '$1 > a && $1 < b { found = 1 } END { exit !found }' output_all.txt; then
        bench_fail "an output edge falls inside the settled window $begin to $end s"
    fi
    mean=$("$nosmeas" mean outbuf.txt "v(clk_out)" --from "$begin" --to "$end" \
        | awk '$1 == "mean" && $2 == "=" { print $3; found = 1 } END { exit !found }') \
        || bench_fail "no mean level from $begin to $end s"
    if [ "$level" = 1 ]; then
        high=$(awk -v a="$high" -v b="$mean" 'BEGIN { print (a == "" || b < a) ? b : a }')
    else
        low=$(awk -v a="$low" -v b="$mean" 'BEGIN { print (a == "" || b > a) ? b : a }')
    fi
done < <(awk 'NR > 1 { print start, level, $1 } { start = $1; level = $2 }' ck_edges.txt)
[ -n "$high" ] && [ -n "$low" ] || bench_fail "no settled high or low level"

awk -v h="$high" -v l="$low" -v ph="$(measured high)" -v pl="$(measured low)" \
    -v i="$(measured current)" -v v="$vdd" -v r="$rise" -v f="$fall" -v fr="$frequency" 'BEGIN {
    printf "swing_pct = %.2f\n", (h - l) / v * 100
    printf "peak_swing_pct = %.2f\n", (ph - pl) / v * 100
    printf "delay_ps = %.3f\n", (r > f) ? r : f
    printf "power_uw = %.3f\n", -i * v * 1e6
    printf "freq_ghz = %.4f\n", fr / 1e9
}'
