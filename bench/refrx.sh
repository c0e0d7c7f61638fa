#!/bin/bash
set -euo pipefail

source "$(dirname "$0")/setup.sh"
cd "$SIGNOFF_DIR"
spiceinit .

vdd=$SIGNOFF_VDD
level() { awk -v v="$vdd" -v f="$1" 'BEGIN { printf "%.6g", v * f }'; }

# DECK
# Two reference cycles are run and the second pair of edges is measured.
# The detector is the real load on ref, with div held low.
cat > refrx.sp <<DECK
refrx testbench
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param edge=50p

* SUPPLIES
vsup vdd 0 {vdd}
vrx vdd_rx 0 {vdd}

* 50 OHM REFERENCE SOURCE
vref source 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd} 2.2n {vdd} {2.2n+edge} 0 4.2n 0 {4.2n+edge} {vdd} 6.2n {vdd} {6.2n+edge} 0)
rsource source ref_in {50*rspread}
cwire_in ref_in 0 {1f*wlscale*cspread}

* RECEIVER AND ITS LOAD
xdut ref_in ref vdd_rx 0 refrx
xdetector ref 0 early vdd 0 bbpd
ctree ref 0 {3f*cspread}
cwire_ref ref 0 {1f*wlscale*cspread}
cwire_early early 0 {1f*wlscale*cspread}

.control
set wr_singlescale
set wr_vecnames
tran 1p 6.6n 0 1p
wrdata refrx.txt v(ref_in) v(ref)
meas tran current avg i(vrx) from=2.3n to=6.3n
.endc
.end
DECK

# ngspice can stop on a too-small time step and still exit 0, so the log is checked.
ngspice -b refrx.sp > refrx.log 2>&1 || bench_fail "ngspice failed"
if grep -qiE "too small|aborted|error|failed" refrx.log; then
    bench_fail "simulation did not complete, see $SIGNOFF_DIR/refrx.log"
fi
[ -s refrx.txt ] || bench_fail "no waveform"
awk 'NR > 1 { t = $1 } END { exit !(t >= 6.6e-9 * 0.999) }' refrx.txt || bench_fail "the record ends before 6.6 ns"

# MEASUREMENT
# Second crossing of each kind, in seconds.
crossing() {
    local value
    value=$("$nosmeas" edges refrx.txt "$1" --threshold "$(level "$2")" ${3:-} | sed -n 2p)
    [ -n "$value" ] || bench_fail "no second crossing of $1 at $2 vdd ${3:-}"
    echo "$value"
}

in_rise=$(crossing "v(ref_in)" 0.5)
in_fall=$(crossing "v(ref_in)" 0.5 --falling)
out_rise=$(crossing "v(ref)" 0.5)
out_fall=$(crossing "v(ref)" 0.5 --falling)
rise_10=$(crossing "v(ref)" 0.1)
rise_90=$(crossing "v(ref)" 0.9)
fall_90=$(crossing "v(ref)" 0.9 --falling)
fall_10=$(crossing "v(ref)" 0.1 --falling)
current=$(awk '$1 == "current" && $2 == "=" { print $3; found = 1 } END { exit !found }' refrx.log) \
    || bench_fail "no supply current in the log"

awk -v ir="$in_rise" -v if_="$in_fall" -v or="$out_rise" -v of="$out_fall" \
    -v r10="$rise_10" -v r90="$rise_90" -v f90="$fall_90" -v f10="$fall_10" \
    -v i="$current" -v v="$vdd" 'BEGIN {
    rise = (or - ir) * 1e12; fall = (of - if_) * 1e12
    up = (r90 - r10) * 1e12; down = (f10 - f90) * 1e12
    if (rise <= 0 || fall <= 0 || up <= 0 || down <= 0) { print "refrx: crossings out of order" > "/dev/stderr"; exit 1 }
    printf "delay_ps = %.3f\n", (rise > fall) ? rise : fall
    printf "delay_rise_ps = %.3f\n", rise
    printf "delay_fall_ps = %.3f\n", fall
    printf "edge_ps = %.3f\n", (up > down) ? up : down
    printf "edge_rise_ps = %.3f\n", up
    printf "edge_fall_ps = %.3f\n", down
    printf "power_uw = %.3f\n", -i * v * 1e6
    printf "duty_pct = %.3f\n", 100 * (of - or) / 4e-9
}'
