#!/bin/bash
set -euo pipefail

source "$(dirname "$0")/setup.sh"
fit_only=0
[[ ${1:-} == --fit ]] && fit_only=1
cd "$SIGNOFF_DIR"
spiceinit .
: > runs.cost

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
period_ps=4000

calc() { awk "BEGIN { printf \"%.6f\", $1 }"; }

# DECK
# The reference source rises at 0.2 ns and 4.2 ns. In the first cycle div rises
# 1.2 ns late, so the latch always enters the measured cycle holding "late".
# A search run stops at 4.8 ns, 0.6 ns after the measured ref edge, and its decision is read
# from the SR latch, which the retiming flop only copies. Up to then it is the full deck, step
# for step, so it decides as the full deck would.
write_deck() {
    local name=$1 shift_ps=$2 stop=$3 measures
    if [[ $stop == 7n ]]; then
        measures="meas tran level find v(early) at=6.9n
meas tran set_n find v(xdut.set_n) when v(ref)=$half fall=2
meas tran reset_n find v(xdut.reset_n) when v(ref)=$half fall=2
meas tran early_held find v(xdut.early_held) when v(ref)=$half fall=2
meas tran late_held find v(xdut.late_held) when v(ref)=$half fall=2
meas tran current avg i(vdet) from=2.35n to=6.35n"
    else
        measures="meas tran set_n find v(xdut.set_n) at=4.78n
meas tran reset_n find v(xdut.reset_n) at=4.78n
meas tran early_held find v(xdut.early_held) at=4.78n
meas tran late_held find v(xdut.late_held) at=4.78n"
    fi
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
tran 1p $stop 0 2p
rusage traniter tranpoints
let split = abs(v(xdut.set_n) - v(xdut.reset_n))
wrdata $name.txt v(ref) v(div) v(early) split
$measures
.endc
.end
DECK
}

# RUN AND READ
# ngspice can stop on a too-small time step and still exit 0, so every run is judged by its
# log and the end of its record.
run() {
    local name=$1 shift_ps=$2 stop=${3:-7n}
    write_deck "$name" "$shift_ps" "$stop"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || bench_fail "ngspice failed in $name"
    if grep -qiE "too small|aborted|error|failed" "$name.log"; then
        bench_fail "$name did not complete, see $SIGNOFF_DIR/$name.log"
    fi
    [ -s "$name.txt" ] || bench_fail "no waveform from $name"
    awk -v stop="${stop%n}e-9" 'NR > 1 { t = $1 } END { exit !(t >= stop * 0.999) }' "$name.txt" \
        || bench_fail "the record of $name ends before $stop"
    awk -v name="$name" '/^Transient timepoints = / { points = $4 } /^Transient iterations = / { iterations = $4 }
        END { if (points == "" || iterations == "") exit 1; print name, points, iterations }' "$name.log" >> runs.cost \
        || bench_fail "no time points or iterations in $name.log"
}

measured() {
    awk -v k="$2" '$1 == k && $2 == "=" { print $3; found = 1 } END { exit !found }' "$1.log" \
        || bench_fail "$2 missing from $1.log"
}

edge() {
    local name=$1 signal=$2 index=$3; shift 3
    local value
    value=$("$nosmeas" edges "$name.txt" "$signal" --threshold "$half" "$@" | sed -n "${index}p")
    [ -n "$value" ] || bench_fail "no edge $index of $signal in $name"
    echo "$value"
}

# Sets dt_ps (div minus ref at the detector), decision (1 early, 0 late, -1 when early is
# not a logic level at the end of the run), leaning (the SR latch's side at the retiming
# edge), resolved (latch split by 0.8 vdd and the SR latch outputs 0.8 vdd apart at the ref
# falling edge), decision_ps (ref rising to the latch split reaching vdd/2) and, when early
# rises, margin_ps from early settling to the next ref rising edge. A search run ends before
# the retiming edge, so its decision is the SR latch's side once resolved, and it sets no
# half_ps or margin_ps.
evaluate() {
    local name=$1 short=${2:-0} level set_n reset_n held lost ref_rise div_rise ref_fall early_edge split_edge
    set_n=$(measured "$name" set_n)
    reset_n=$(measured "$name" reset_n)
    held=$(measured "$name" early_held)
    lost=$(measured "$name" late_held)
    ref_rise=$(edge "$name" "v(ref)" 2)
    div_rise=$(edge "$name" "v(div)" 2)
    dt_ps=$(calc "($div_rise - $ref_rise) * 1e12")
    leaning=$(awk -v a="$held" -v b="$lost" 'BEGIN { print (a > b) ? 1 : 0 }')
    resolved=$(awk -v a="$set_n" -v b="$reset_n" -v c="$held" -v d="$lost" -v v="$vdd" \
        'BEGIN { x = a - b; y = c - d; if (x < 0) x = -x; if (y < 0) y = -y; print (x > 0.8 * v && y > 0.8 * v) ? 1 : 0 }')
    split_edge=$("$nosmeas" edges "$name.txt" split --threshold "$half" | awk -v t="$ref_rise" '$1 > t { print; exit }')
    decision_ps=""
    [ -z "$split_edge" ] || decision_ps=$(calc "($split_edge - $ref_rise) * 1e12")
    margin_ps=""
    if (( short )); then
        decision=-1
        (( resolved == 0 )) || decision=$leaning
        return 0
    fi
    level=$(measured "$name" level)
    ref_fall=$(edge "$name" "v(ref)" 2 --falling)
    half_ps=$(calc "($ref_fall - $ref_rise) * 1e12")
    decision=$(awk -v l="$level" -v v="$vdd" 'BEGIN { print (l > 0.8 * v) ? 1 : (l < 0.2 * v) ? 0 : -1 }')
    [ "$decision" = 1 ] || return 0
    early_edge=$("$nosmeas" edges "$name.txt" "v(early)" --threshold "$half" | awk -v t="$ref_fall" '$1 > t { print; exit }')
    [ -n "$early_edge" ] || bench_fail "early never rises in $name"
    margin_ps=$(calc "($ref_rise - $early_edge) * 1e12 + $period_ps")
}

# Every run is kept as "placement decision resolved decision_ps dt_ps" for the window figures.
: > points.txt
record() { echo "$1 $decision $resolved ${decision_ps:--} $dt_ps" >> points.txt; }

# SIGN CHECKS
# The first placement, 1 ns early, also gives the skew from source to detector. A run whose
# early output is not a logic level counts as an error. With --fit only the +-20 ps cases run,
# which bracket the offset search, and the first of them gives the skew.
sign_errors=0
margin_min=""
skew_ps=""
power_uw=""
targets="-1000 -200 -20 20 200"
(( fit_only )) && targets="-20 20"
for target in $targets; do
    if [ -z "$skew_ps" ]; then shift_ps=$target; else shift_ps=$(calc "$target - $skew_ps"); fi
    name=sign_${target/-/m}
    run "$name" "$shift_ps"
    evaluate "$name"
    record "$shift_ps"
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
[ -n "$margin_min" ] || bench_fail "early never rose in the sign checks"

# OFFSET SEARCH
# Bisection on the source placement between the +-20 ps checks, 12 steps, so the last
# bracket is 40 ps / 2^12 = 0.0098 ps wide. An unresolved run is steered by the side that
# its SR latch leans to.
low=$(calc "-20 - $skew_ps")
high=$(calc "20 - $skew_ps")
low_dt=""; high_dt=""
for step in $(seq 1 12); do
    middle=$(calc "($low + $high) / 2")
    name=search_$step
    run "$name" "$middle" 4.8n
    evaluate "$name" 1
    record "$middle"
    side=$decision
    [ "$side" != -1 ] || side=$leaning
    if [ "$side" = 1 ]; then low=$middle; low_dt=$dt_ps; else high=$middle; high_dt=$dt_ps; fi
    echo "bbpd: dt $dt_ps ps, early $decision, resolved $resolved, latch ${decision_ps:-none} ps" >&2
done
[ -n "$low_dt" ] && [ -n "$high_dt" ] || bench_fail "the search never crossed the flip point"
offset_ps=$(calc "($low_dt + $high_dt) / 2")

# METASTABILITY WINDOW
# The window is where the retiming flop would see an unresolved latch. Its measured bound is
# the gap between the nearest resolved runs on either side of the flip point, in source
# placement, which maps one to one onto the divided-edge delay at the detector. When every
# run resolved, this is the last bracket of the search and the true window is narrower.
read -r window_ps unresolved < <(awk '
    $3 == 1 && $2 == 1 && (e == "" || $1 > e) { e = $1 }
    $3 == 1 && $2 == 0 && (l == "" || $1 < l) { l = $1 }
    $3 != 1 { u++ }
    END { if (e == "" || l == "") exit 1; w = l - e; if (w < 0) w = -w; printf "%.5f %d\n", w, u }' points.txt) \
    || bench_fail "no resolved run on one side of the flip point"

# Regeneration: the latch's decision time grows as tau ln(1/|x|) near the flip point. It is
# fitted over the runs from 4 brackets to 5 ps away, where the bracket does not blur |x|
# and the latch is still in its small-signal start.
flip=$(calc "($low + $high) / 2")
bracket=$(calc "$high - $low")
read -r regeneration_ps fit_points decision_max_ps < <(awk -v f="$flip" -v b="$bracket" '
    $4 != "-" && $4 + 0 > m { m = $4 + 0 }
    {
        x = $1 - f; if (x < 0) x = -x
        if ($3 == 1 && $4 != "-" && x >= 4 * b && x <= 5) { n++; u = log(x); sx += u; sy += $4; sxx += u * u; sxy += u * $4 }
    }
    END {
        tau = (n >= 3 && n * sxx - sx * sx > 0) ? -(n * sxy - sx * sy) / (n * sxx - sx * sx) : -1
        printf "%.3f %d %.3f\n", tau, n, m
    }' points.txt)
resolve_margin_ps=$(calc "$half_ps - $decision_max_ps")

# Extrapolated from the slowest run to the time left before the ref falling edge, the window
# is about 2 |x| exp(-margin / tau), given as its base-10 logarithm in ps. This is an
# estimate only, far below what a transient can place. The spread of the measured skew from
# source to detector over all runs, kickback on the pins included, bounds the timing error
# of the pin measurements.
window_estimate=$(awk -v f="$flip" -v t="$regeneration_ps" -v m="$resolve_margin_ps" '
    $4 != "-" && $4 + 0 >= s { s = $4 + 0; x = $1 - f; if (x < 0) x = -x }
    END { if (t <= 0 || x <= 0) exit 1; printf "%.1f\n", log(2 * x) / log(10) - m / t / log(10) }' points.txt) || window_estimate=""
skew_spread_ps=$(awk '{ k = $5 - $1; if (NR == 1 || k < a) a = k; if (NR == 1 || k > b) b = k } END { printf "%.4f\n", b - a }' points.txt)

(( fit_only == 0 || sign_errors == 0 )) || bench_fail "$sign_errors wrong decisions at +-20 ps, so the offset search has no bracket"

echo "offset_ps = $offset_ps"
(( fit_only )) || echo "sign_errors = $sign_errors"
echo "window_ps = $window_ps"
echo "window_unresolved = $unresolved"
echo "skew_spread_ps = $skew_spread_ps"
echo "decision_max_ps = $decision_max_ps"
echo "resolve_margin_ps = $resolve_margin_ps"
if [ "$fit_points" -ge 3 ] && awk -v t="$regeneration_ps" 'BEGIN { exit !(t > 0) }'; then
    echo "regeneration_ps = $regeneration_ps"
    [ -z "$window_estimate" ] || echo "window_log10_ps_estimate = $window_estimate"
else
    echo "bbpd: regeneration not fitted, $fit_points runs in range" >&2
fi
if (( fit_only == 0 )); then
    echo "power_uw = $power_uw"
    echo "early_margin_ps = $margin_min"
fi
awk '{ points += $2; iterations += $3 } END { printf "spice_runs = %d\ntime_points = %d\nnewton_iterations = %d\n", NR, points, iterations }' runs.cost
[ "$sign_errors" = 0 ] || exit 1
