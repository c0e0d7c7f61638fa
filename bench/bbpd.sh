#!/bin/bash
set -euo pipefail

root=$PWD
nosmeas=$root/build/bin/nosmeas
[ -x "$nosmeas" ] || { echo "bbpd: $nosmeas is missing, run make" >&2; exit 1; }
[ -r "$SIGNOFF_HEADER" ] && [ -r "$SIGNOFF_NETLIST" ] || { echo "bbpd: header or netlist missing" >&2; exit 1; }
cd "$SIGNOFF_DIR"

cat > .spiceinit <<'INIT'
set num_threads=1
set ng_nomodcheck
set norefvalue
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
INIT

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
period_ps=4000

calc() { awk "BEGIN { printf \"%.6f\", $1 }"; }

# DECK
# The reference source rises at 0.2 ns and 4.2 ns. In the first cycle div rises
# 1.2 ns late, so the latch always enters the measured cycle holding "late".
write_deck() {
    local name=$1 shift_ps=$2
    cat > "$name.sp" <<DECK
bbpd testbench $name
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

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
vref source 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd} 2.2n {vdd} {2.2n+edge} 0 4.2n 0 {4.2n+edge} {vdd} 6.2n {vdd} {6.2n+edge} 0)
rsource source ref_in {50*rspread}
cpad ref_in 0 {1f*cspread}
xreceiver ref_in ref vdd 0 refrx
ctree ref 0 {3f*cspread}
cwire_ref ref 0 {1f*wlscale*cspread}

* DIVIDER OUTPUT STAGE
* Sized like the divider's own output inverters, so div has a realistic edge.
vdiv div_source 0 pwl(0 0 1.4n 0 {1.4n+edge} {vdd} 2.8n {vdd} {2.8n+edge} 0 {4.2n+shift} 0 {4.2n+shift+edge} {vdd} {5.6n+shift} {vdd} {5.6n+shift+edge} 0)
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
tran 1p 7n 0 2p
wrdata $name.txt v(ref) v(div) v(early)
meas tran level find v(early) at=6.9n
meas tran set_n find v(xdut.set_n) when v(ref)=$half fall=2
meas tran reset_n find v(xdut.reset_n) when v(ref)=$half fall=2
meas tran current avg i(vdet) from=2.35n to=6.35n
.endc
.end
DECK
}

# RUN AND READ
# ngspice can stop on a too-small time step and still exit 0, so every run is
# judged by its log.
run() {
    local name=$1 shift_ps=$2
    write_deck "$name" "$shift_ps"
    if ! ngspice -b "$name.sp" > "$name.log" 2>&1; then
        echo "bbpd: ngspice failed in $name" >&2; exit 1
    fi
    if grep -qiE "too small|aborted|error|failed" "$name.log"; then
        echo "bbpd: $name did not complete, see $SIGNOFF_DIR/$name.log" >&2; exit 1
    fi
    [ -s "$name.txt" ] || { echo "bbpd: no waveform from $name" >&2; exit 1; }
}

measured() { awk -v k="$2" '$1 == k && $2 == "=" { print $3; found = 1 } END { exit !found }' "$1.log"; }

edge() {
    local name=$1 signal=$2 index=$3; shift 3
    local value
    value=$("$nosmeas" edges "$name.txt" "$signal" --threshold "$half" "$@" | sed -n "${index}p")
    [ -n "$value" ] || { echo "bbpd: no edge $index of $signal in $name" >&2; exit 1; }
    echo "$value"
}

# Sets dt_ps (div minus ref at the detector), decision (1 early, 0 late),
# resolved (latch split by 0.8 vdd at the retiming edge) and, when early
# rises, margin_ps from early settling to the next ref rising edge.
evaluate() {
    local name=$1 level set_n reset_n ref_rise div_rise ref_fall early_edge
    level=$(measured "$name" level)
    set_n=$(measured "$name" set_n)
    reset_n=$(measured "$name" reset_n)
    ref_rise=$(edge "$name" "v(ref)" 2)
    div_rise=$(edge "$name" "v(div)" 2)
    ref_fall=$(edge "$name" "v(ref)" 2 --falling)
    dt_ps=$(calc "($div_rise - $ref_rise) * 1e12")
    decision=$(awk -v l="$level" -v v="$vdd" 'BEGIN { print (l > 0.8 * v) ? 1 : (l < 0.2 * v) ? 0 : -1 }')
    [ "$decision" != -1 ] || { echo "bbpd: early is not a logic level in $name ($level V)" >&2; exit 1; }
    resolved=$(awk -v a="$set_n" -v b="$reset_n" -v v="$vdd" 'BEGIN { d = a - b; if (d < 0) d = -d; print (d > 0.8 * v) ? 1 : 0 }')
    margin_ps=""
    [ "$decision" = 1 ] || return 0
    early_edge=$("$nosmeas" edges "$name.txt" "v(early)" --threshold "$half" | awk -v t="$ref_fall" '$1 > t { print; exit }')
    [ -n "$early_edge" ] || { echo "bbpd: early never rises in $name" >&2; exit 1; }
    margin_ps=$(calc "($ref_rise - $early_edge) * 1e12 + $period_ps")
}

# SIGN CHECKS
# The first placement, 1 ns early, also gives the skew from source to detector.
sign_errors=0
margin_min=""
skew_ps=""
for target in -1000 -200 -20 20 200; do
    if [ -z "$skew_ps" ]; then shift_ps=$target; else shift_ps=$(calc "$target - $skew_ps"); fi
    name=sign_${target/-/m}
    run "$name" "$shift_ps"
    evaluate "$name"
    [ -n "$skew_ps" ] || skew_ps=$(calc "$dt_ps - $shift_ps")
    expected=$(awk -v d="$dt_ps" 'BEGIN { print (d < 0) ? 1 : 0 }')
    [ "$decision" = "$expected" ] || sign_errors=$((sign_errors + 1))
    if [ -n "$margin_ps" ]; then
        margin_min=$(awk -v a="$margin_min" -v b="$margin_ps" 'BEGIN { print (a == "" || b < a) ? b : a }')
    fi
    if [ "$target" = -200 ]; then
        power_uw=$(awk -v i="$(measured "$name" current)" -v v="$vdd" 'BEGIN { printf "%.3f", -i * v * 1e6 }')
    fi
    echo "bbpd: dt $dt_ps ps, early $decision" >&2
done

# OFFSET SEARCH
# Bisection on the source placement between the +-20 ps checks, 12 steps
low=$(calc "-20 - $skew_ps")
high=$(calc "20 - $skew_ps")
low_dt=""; high_dt=""
window_ps=""
points=()
for step in $(seq 1 12); do
    middle=$(calc "($low + $high) / 2")
    name=search_$step
    run "$name" "$middle"
    evaluate "$name"
    points+=("$dt_ps:$resolved")
    if [ "$decision" = 1 ]; then low=$middle; low_dt=$dt_ps; else high=$middle; high_dt=$dt_ps; fi
done
[ -n "$low_dt" ] && [ -n "$high_dt" ] || { echo "bbpd: the search never crossed the flip point" >&2; exit 1; }
offset_ps=$(calc "($low_dt + $high_dt) / 2")

# Smallest distance from the flip point that still resolved before the ref
# falling edge. The last bisection step (about 0.01 ps) bounds it from above.
for point in "${points[@]}"; do
    [ "${point#*:}" = 1 ] || continue
    window_ps=$(awk -v p="${point%%:*}" -v o="$offset_ps" -v w="$window_ps" \
        'BEGIN { d = p - o; if (d < 0) d = -d; printf "%.4f", (w == "" || d < w) ? d : w }')
done
[ -n "$window_ps" ] || { echo "bbpd: no search point resolved" >&2; exit 1; }

echo "offset_ps = $offset_ps"
echo "sign_errors = $sign_errors"
echo "window_ps = $window_ps"
echo "power_uw = $power_uw"
echo "early_margin_ps = $margin_min"
[ "$sign_errors" = 0 ] || exit 1
