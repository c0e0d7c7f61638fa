#!/bin/bash
set -euo pipefail

source "$(dirname "$0")/setup.sh"
cd "$SIGNOFF_DIR"
spiceinit .
: > runs.cost

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')

# The divider takes its first ck rising edge after restart falls as edge 1
# and raises div on edge N.
restart_offset=0

calc() { awk "BEGIN { printf \"%.6f\", $1 }"; }

# cpu_seconds FILE: CPU seconds of the children waited for, from a line of `times` that this
# shell wrote, because a subshell has no children of its own to count
cpu_seconds() { awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } } END { printf "%.2f", total }' "$1"; }

# The summed time points, Newton iterations and CPU seconds of every run
cost_figures() {
    awk '{ points += $2; iterations += $3; cpu += $4; printf "# run %s: %d points, %d iterations, %.1f s\n", $1, $2, $3, $4 }
        END { printf "time_points = %d\nnewton_iterations = %d\nspice_cpu_s = %.1f\n", points, iterations, cpu }' runs.cost
}

# STIMULUS
# A program is a list of tokens:
#   rN    hold restart with ck stopped low, load N, release
#   hN    the same with ck stopped high, as the held DCO leaves it. ck falls half a period
#         after the release and rises a period after it.
#   N/k   write N after the div rising edge that opens its first period, expect k periods
#   @ps   later writes land this long after the div rising edge
# The clock runs at f0 GHz up to the first div edge and then sweeps to f1 GHz over the
# counted periods (geometric, f1 = f0 for a fixed clock).
# Writes are timed from the source edge that raises div plus the lag found in the probe run.
make_stimulus() {
    local name=$1 f0=$2 f1=$3 lag_ps=$4 program=$5
    awk -v vdd="$vdd" -v restart_offset="$restart_offset" -v f0="$f0" -v f1="$f1" -v lag="${lag_ps}e-12" -v program="$program" -v out="$name" '
    function setn(n,   p, e) {
        e = (n >= 16); p = e ? n - 16 : n - 8
        bit[0] = p % 2; bit[1] = int(p / 2) % 2; bit[2] = int(p / 4) % 2; bit[3] = int(p / 8) % 2; bit[4] = e
    }
    function level(line, t, v) {
        if (last[line] == v) return
        pwl[line] = pwl[line] sprintf("\n+ %.5e %.4g\n+ %.5e %.4g", t, last[line] * vdd, t + edge, v * vdd)
        last[line] = v
    }
    function write(t, n,   j) { setn(n); for (j = 0; j <= 4; j++) level(lines[j], t, bit[j]) }
    function period(   c) { c = cycle - ramp_from; return (c < 0) ? t0 : (c < cycles) ? t0 * exp(-log(f1 / f0) * c / cycles) : t0 / (f1 / f0) }
    function rise(   p) { p = period(); edges[++count] = tnext; ck = ck sprintf("\n+ %.5e 0\n+ %.5e %.4g\n+ %.5e %.4g\n+ %.5e 0", tnext, tnext + edge, vdd, tnext + p / 2, vdd, tnext + p / 2 + edge); print tnext > (out ".edges"); tnext += p; cycle++ }
    function run_to(k) { while (count < k) rise() }
    function ck_level(t, v) { ck = ck sprintf("\n+ %.5e %.4g\n+ %.5e %.4g", t, (1 - v) * vdd, t + edge, v * vdd) }
    BEGIN {
        t0 = 1e-9 / f0; edge = 25e-12
        lines[0] = "p0"; lines[1] = "p1"; lines[2] = "p2"; lines[3] = "p3"; lines[4] = "ext"; lines[5] = "restart"
        split(program, token, " ")
        for (i = 1; i in token; i++) {
            if (token[i] ~ /\//) { split(token[i], part, "/"); cycles += part[1] * part[2] }
        }
        offset = 200e-12; t = 0.2e-9
        for (i = 1; i in token; i++) {
            tk = token[i]
            if (tk ~ /^@/) { offset = substr(tk, 2) * 1e-12; continue }

            if (tk ~ /^[rh]/) {
                n = substr(tk, 2) + 0; high = (tk ~ /^h/)
                if (count == 0) {
                    setn(n); last["restart"] = 1; pwl["restart"] = sprintf("\n+ 0 %.4g", vdd)
                    for (j = 0; j <= 4; j++) { last[lines[j]] = bit[j]; pwl[lines[j]] = sprintf("\n+ 0 %.4g", bit[j] * vdd) }
                    if (high) ck_level(t, 1)
                } else {
                    t = edges[divedge] + lag + 0.3e-9
                    while (tnext + period() * 0.625 < t) rise()
                    level("restart", t, 1); if (high) ck_level(t + 0.1e-9, 1)
                    write(t + 0.3e-9, n); t += 0.6e-9
                }
                level("restart", t + 0.3e-9, 0)
                tnext = t + 0.3e-9 + edge / 2 + period() / 2
                if (high) { ck_level(tnext, 0); tnext += period() / 2 }
                print "restart", n, high ? "high" : "low" > (out ".expected")
                divedge = count + n + restart_offset; if (count == 0) ramp_from = divedge; run_to(divedge); current = n
                printf "%d %.9e\n", n, edges[divedge] > (out ".starts")
                continue
            }

            split(tk, part, "/"); n = part[1] + 0; k = part[2] + 0
            if (n != current) write(edges[divedge] + lag + offset, n)
            current = n
            for (j = 0; j < k; j++) { print "period", n > (out ".expected"); divedge += n; run_to(divedge) }
        }
        stop = edges[divedge] + lag + 0.4e-9
        while (tnext < stop) rise()
        printf "vclock clock_source 0 pwl(\n+ 0 0%s)\n", ck > (out ".stimulus")
        for (j = 0; j <= 5; j++) printf "v%s %s_source 0 pwl(%s)\n", lines[j], lines[j], pwl[lines[j]] > (out ".stimulus")
        # Steps are capped at 5 ps: at 1.5 GHz, 13 ps steps stalled ngspice on the
        # clock driver with a too-small time step.
        step = t0 / (f1 / f0) / 50
        printf "%.5e %.4e\n", stop, (step < 5e-12) ? step : 5e-12 > (out ".times")
    }'
}

# DECK
write_deck() {
    local name=$1 stop tmax
    read -r stop tmax < "$name.times"
    cat > "$name.sp" <<DECK
divider testbench $name
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.subckt bench_inverter in out vdd vss fins=2
Nn out in vss vss nmos_lvt l=20n nfin={fins} asej={fins*1.08e-15} adej={fins*1.08e-15} psej={2*(fins*27e-9+40e-9)} pdej={2*(fins*27e-9+40e-9)}
Np out in vdd vdd pmos_lvt l=20n nfin={fins} asej={fins*1.08e-15} adej={fins*1.08e-15} psej={2*(fins*27e-9+40e-9)} pdej={2*(fins*27e-9+40e-9)}
.ends bench_inverter

* SUPPLIES
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* SOURCES
.include $name.stimulus

* CLOCK FROM THE RING BUFFER
xclock1 clock_source clock_mid vdd 0 bench_inverter fins=2
xclock2 clock_mid ck vdd 0 bench_inverter fins=4
cwire_ck ck 0 {1f*wlscale*cspread}

* LOGIC OUTPUTS
rp0 p0_source p0 {1k*rspread}
rp1 p1_source p1 {1k*rspread}
rp2 p2_source p2 {1k*rspread}
rp3 p3_source p3 {1k*rspread}
rext ext_source ext {1k*rspread}
rrestart restart_source restart {1k*rspread}
cwire_p0 p0 0 {1f*wlscale*cspread}
cwire_p1 p1 0 {1f*wlscale*cspread}
cwire_p2 p2 0 {1f*wlscale*cspread}
cwire_p3 p3 0 {1f*wlscale*cspread}
cwire_ext ext 0 {1f*wlscale*cspread}
cwire_restart restart 0 {1f*wlscale*cspread}

* DIVIDER AND ITS LOAD
* The detector input pair is stood in for by a 2+2 fin inverter and the
* counter's clock pin by a 1+1 fin inverter.
xdut ck p0 p1 p2 p3 ext restart div vdd_dut 0 divider
xdetector div detector_in vdd 0 bench_inverter fins=2
xcounter div counter_in vdd 0 bench_inverter fins=1
cwire_div div 0 {1f*wlscale*cspread}

* The run starts from zero volts under restart, which sets every state node,
* because the latches give no unique operating point.
.control
set wr_singlescale
set wr_vecnames
save v(ck) v(div) v(restart) v(p0) v(p1) v(p2) v(p3) v(ext) i(vdut)
tran 1p $stop 0 $tmax uic
rusage traniter tranpoints
wrdata $name.txt v(ck) v(div) v(restart) v(p0) v(p1) v(p2) v(p3) v(ext) i(vdut)
.endc
.end
DECK
}

# RUN AND COUNT
# ngspice can stop on a too-small time step and still exit 0, so every run is
# judged by its log.
simulate() {
    local name=$1
    write_deck "$name"
    times > "$name.cpu_before"
    if ! ngspice -b "$name.sp" > "$name.log" 2>&1; then
        bench_fail "ngspice failed in $name"
    fi
    times > "$name.cpu_after"
    if grep -qiE "too small|aborted|error|failed" "$name.log"; then
        bench_fail "$name did not complete, see $SIGNOFF_DIR/$name.log"
    fi
    [ -s "$name.txt" ] || bench_fail "no waveform from $name"
    awk -v stop="$(cut -d' ' -f1 "$name.times")" 'NR > 1 { t = $1 } END { exit !(t >= stop * 0.999) }' "$name.txt" \
        || bench_fail "the record of $name ends early"
    awk -v name="$name" -v cpu="$(calc "$(cpu_seconds "$name.cpu_after") - $(cpu_seconds "$name.cpu_before")")" '
        /^Transient timepoints = / { points = $4 } /^Transient iterations = / { iterations = $4 }
        END { if (points == "" || iterations == "") exit 1; print name, points, iterations, cpu }' "$name.log" >> runs.cost \
        || bench_fail "no time points or iterations in $name.log"
    "$nosmeas" edges "$name.txt" "v(ck)" --threshold "$half" > "$name.ck"
    "$nosmeas" edges "$name.txt" "v(div)" --threshold "$half" > "$name.rise"
    "$nosmeas" edges "$name.txt" "v(div)" --threshold "$half" --falling > "$name.fall"
    "$nosmeas" edges "$name.txt" "v(restart)" --threshold "$half" --falling > "$name.release"
}

# Walks the expected list against the edges. Each period is printed as
#   period N count start_s end_s delay_s high_s
# and each restart as "restart N edge level", where edge is the ck rising edge
# after the release that raised div and level is where ck rested under restart.
# A missing div edge is a count or edge of -1.
count_periods() {
    local name=$1
    awk -v name="$name" -v offset="$restart_offset" '
    function load(file, list,   n, x) { n = 0; while ((getline x < file) > 0) list[++n] = x + 0; close(file); return n }
    function after(list, n, t,   i) { for (i = 1; i <= n; i++) if (list[i] > t) return i; return 0 }
    function between(a, b,   i, c) { c = 0; for (i = 1; i <= nck; i++) if (ck[i] > a && ck[i] <= b) c++; return c }
    BEGIN {
        nck = load(name ".ck", ck); ndiv = load(name ".rise", rise)
        nfall = load(name ".fall", fall); nrel = load(name ".release", release)
        while ((getline line < (name ".expected")) > 0) {
            split(line, word, " ")
            if (word[1] == "restart") {
                s++; n = word[2]
                if (s > nrel) { print "restart", n, -1, word[3]; broken = 1; continue }
                d = after(rise, ndiv, release[s]); limit = (s < nrel) ? release[s + 1] : 1e9
                if (!d || rise[d] > limit) { print "restart", n, -1, word[3]; broken = 1; continue }
                broken = 0
                print "restart", n, between(release[s], rise[d]), word[3]
                e = after(ck, nck, release[s]) + n + offset - 1
                continue
            }
            n = word[2]
            if (broken || d + 1 > ndiv || rise[d + 1] > limit) { print "period", n, -1, 0, 0, 0, 0; broken = 1; continue }
            f = after(fall, nfall, rise[d]); high = f ? fall[f] - rise[d] : 0
            printf "period %d %d %.6e %.6e %.6e %.6e\n", n, between(rise[d], rise[d + 1]), rise[d], rise[d + 1], rise[d] - ck[e], high
            d++; e += n
        }
    }' > "$name.periods"
}

wrong() { awk -v offset="$restart_offset" '($1 == "restart" && $3 != $2 + offset) || ($1 == "period" && $3 != $2) { n++ } END { print n + 0 }' "$@"; }
wrong_restarts() { awk -v offset="$restart_offset" '$1 == "restart" && $3 != $2 + offset { n++ } END { print n + 0 }' "$@"; }

# A line that does not move in a run has no crossing to report.
crossings() {
    if ! "$nosmeas" edges "$1.txt" "v($2)" --threshold "$half" "${@:3}" 2> "$1.error"; then
        grep -q "no .* crossing" "$1.error" || { cat "$1.error" >&2; exit 1; }
    fi
}

# Control-line crossings outside restart, each timed from the div rising edge before it.
write_offsets() {
    local name=$1 line
    for line in p0 p1 p2 p3 ext; do
        crossings "$name" "$line"
        crossings "$name" "$line" --falling
    done > "$name.writes"
    crossings "$name" restart > "$name.hold"
    awk -v name="$name" '
    function load(file, list,   n, x) { n = 0; while ((getline x < file) > 0) list[++n] = x + 0; close(file); return n }
    function before(list, n, t,   i, b) { b = 0; for (i = 1; i <= n; i++) if (list[i] < t) b = list[i]; return b }
    BEGIN { nr = load(name ".rise", rise); nh = load(name ".hold", hold); nl = load(name ".release", release) }
    {
        t = $1; h = before(hold, nh, t)
        if (h > 0 && h > before(release, nl, t)) next
        printf "%.1f\n", (t - before(rise, nr, t)) * 1e12
    }' "$name.writes"
}

# RESTART AT EVERY N
# Each restart runs up to its first div edge, both ways across the range boundary. The run makes
# no writes, and its restart at 16 gives the lag from the source edge to div that times the
# writes of the later runs. Its restarts are placed for a lag of 200 ps, above the 153 ps at
# ss_hot, so each still comes well after the div edge it follows. The last three hold ck high
# under restart, where the DCO parks it, and must count the same as the others.
make_stimulus restarts 4.0 4.0 200 "r9 r16 r12 r15 r10 r11 r13 r14 h16 h8 h12"
simulate restarts
count_periods restarts
lag_ps=$(awk 'FILENAME ~ /starts$/ { n[FNR] = $1; edge[FNR] = $2; next }
    FILENAME ~ /release$/ { release[FNR] = $1; next }
    { rise[++count] = $1 }
    END {
        for (s = 1; s in n && n[s] != 16; s++) ;
        if (!(s in release)) exit 1
        for (i = 1; i <= count && rise[i] <= release[s]; i++) ;
        if (i > count) exit 1
        printf "%.1f", (rise[i] - edge[s]) * 1e12
    }' restarts.starts restarts.release restarts.rise) \
    || bench_fail "no div edge after the restart at 16"

awk -v lag="$lag_ps" 'BEGIN { exit !(lag < 400) }' \
    || bench_fail "div lags its source edge by $lag_ps ps, too close to the restarts 500 ps after it"

# COUNTS AND HOPS AT 4.0 GHZ
# Every N from 8 to 16, the four level hops written 300 ps and 100 ps after the div edge, and
# the restarts at 16 and 8 with a full period after them. The other restarts stop at their first
# div edge, because a period after it counts as any other and the writes count every N.
make_stimulus main 4.0 4.0 "$lag_ps" \
    "r16 16/2 @300 12/1 16/1 8/1 16/1 @100 12/1 16/1 8/1 16/1 @200 9/1 10/1 11/1 13/1 14/1 15/1 8/1 r8 8/1"
simulate main
count_periods main

# LOW END OF THE DCO RANGE
make_stimulus slow 1.5 1.5 "$lag_ps" "r16 16/1 @300 15/1 @100 8/1"
simulate slow
count_periods slow

# HIGHEST INPUT FREQUENCY
# The clock sweeps from the DCO's estimated top frequency at the corner to 1.8
# times it while N hops between 15 and 16 every period. fmax is the clock
# frequency over the last period counted right before the first wrong one.
# No row judges it, so it runs only with DIVIDER_FMAX=1, to keep a fifth of
# the bench's CPU out of every sign-off run.
if [[ ${DIVIDER_FMAX:-0} == 1 ]]; then
    case ${SIGNOFF_CORNER:-} in
        tt) dco_top=6.0 ;;
        ss_hot) dco_top=4.4 ;;
        ff_cold) dco_top=9.0 ;;
        *) bench_fail "no DCO top frequency for corner ${SIGNOFF_CORNER:-(unset)}" ;;
    esac
    make_stimulus sweep "$dco_top" "$(calc "$dco_top * 1.8")" "$lag_ps" "r15 @20 15/1 16/1 15/1 16/1 15/1 16/1 15/1 16/1"
    simulate sweep
    count_periods sweep
    read -r fmax_ghz fmax_limit_found < <(awk -v offset="$restart_offset" '
        $1 == "restart" && $3 != $2 + offset { bad = 1; exit }
        $1 == "period" { if ($3 != $2) { bad = 1; exit } f = $2 / ($5 - $4) / 1e9 }
        END { printf "%.2f %d\n", f, bad }' sweep.periods)
    [ -n "$fmax_ghz" ] || bench_fail "no period counted in the sweep run"
fi

# FIGURES
count_errors=$(wrong restarts.periods main.periods slow.periods)
restart_errors=$(wrong_restarts restarts.periods main.periods slow.periods)
# restart_count is the first div edge less N, from the main run's restart at 16
restart_count=$(awk '$1 == "restart" { print ($3 < 0) ? -1 : $3 - $2; exit }' main.periods)
[ -n "$restart_count" ] || bench_fail "no restart in the main run"
read -r delay duty from to < <(awk '
    $1 == "period" && $2 == 16 && $3 == 16 { n++; d += $6; h += $7 / ($5 - $4); if (n == 1) a = $4; b = $5; if (n == 2) exit }
    END { if (n < 2) exit 1; printf "%.2f %.2f %.6e %.6e\n", d / n * 1e12, h / n * 100, a, b }' main.periods) \
    || bench_fail "no clean N = 16 periods in the main run"
current=$("$nosmeas" mean main.txt "i(vdut)" --from "$from" --to "$to" | awk '$1 == "mean" { print $3 }')
[ -n "$current" ] || bench_fail "no supply current"
power_uw=$(calc "-($current) * $vdd * 1e6")
duty_min=$(awk '$1 == "period" && $3 > 0 { d = $7 / ($5 - $4) * 100; if (!n++ || d < m) m = d } END { if (!n) exit 1; printf "%.2f", m }' main.periods) \
    || bench_fail "no duty cycle in the main run"
write_offsets main > main.offsets
write_offsets slow > slow.offsets
read -r write_min write_max < <(sort -g main.offsets slow.offsets | awk 'NR == 1 { a = $1 } { b = $1 } END { if (NR == 0) exit 1; print a, b }') \
    || bench_fail "no writes found"

echo "count_errors = $count_errors"
echo "restart_count = $restart_count"
echo "restart_errors = $restart_errors"
echo "delay_ps = $delay"
echo "duty_pct = $duty"
echo "duty_min_pct = $duty_min"
echo "power_uw = $power_uw"
echo "write_min_ps = $write_min"
echo "write_max_ps = $write_max"
if [[ ${DIVIDER_FMAX:-0} == 1 ]]; then
    echo "fmax_ghz = $fmax_ghz"
    echo "fmax_limit_found = $fmax_limit_found"
fi
cost_figures
