#!/bin/bash
set -euo pipefail

root=$PWD
nosmeas=$root/build/bin/nosmeas
[ -x "$nosmeas" ] || { echo "outbuf: $nosmeas is missing, run make" >&2; exit 1; }
[ -r "$SIGNOFF_HEADER" ] && [ -r "$SIGNOFF_NETLIST" ] || { echo "outbuf: header or netlist missing" >&2; exit 1; }
cd "$SIGNOFF_DIR"

cat > .spiceinit <<'INIT'
set num_threads=1
set ng_nomodcheck
set norefvalue
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
INIT

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')

# DECK
# Eight cycles run at 4.0 GHz, and the last four (1.0 to 2.0 ns) are measured.
cat > outbuf.sp <<DECK
outbuf testbench
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.subckt bench_inverter in out vdd vss fins=2
Nn out in vss vss nmos_lvt l=20n nfin={fins} asej={fins*1.08e-15} adej={fins*1.08e-15} psej={2*(fins*27e-9+40e-9)} pdej={2*(fins*27e-9+40e-9)}
Np out in vdd vdd pmos_lvt l=20n nfin={fins} asej={fins*1.08e-15} adej={fins*1.08e-15} psej={2*(fins*27e-9+40e-9)} pdej={2*(fins*27e-9+40e-9)}
.ends bench_inverter

* SUPPLIES
vsup vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}

* DCO OUTPUT STAGE
vclock source 0 pulse(0 {vdd} 20p 20p 20p 105p 250p)
xdco1 source ring vdd 0 bench_inverter fins=2
xdco2 ring ck vdd 0 bench_inverter fins=2
cwire_ck ck 0 {1f*wlscale*cspread}

* BUFFER AND PAD LOAD
xdut ck clk_out vdd_buf 0 outbuf
cpad clk_out 0 {20f*cspread}
cwire_out clk_out 0 {1f*wlscale*cspread}

.control
set wr_singlescale
set wr_vecnames
tran 1p 2.1n 0 2p
wrdata outbuf.txt v(ck) v(clk_out)
meas tran high max v(clk_out) from=1n to=2n
meas tran low min v(clk_out) from=1n to=2n
meas tran current avg i(vbuf) from=1n to=2n
.endc
.end
DECK

# ngspice can stop on a too-small time step and still exit 0, so the log is checked.
ngspice -b outbuf.sp > outbuf.log 2>&1 || { echo "outbuf: ngspice failed" >&2; exit 1; }
if grep -qiE "too small|aborted|error|failed" outbuf.log; then
    echo "outbuf: simulation did not complete, see $SIGNOFF_DIR/outbuf.log" >&2; exit 1
fi
[ -s outbuf.txt ] || { echo "outbuf: no waveform" >&2; exit 1; }

measured() {
    awk -v k="$1" '$1 == k && $2 == "=" { print $3; found = 1 } END { exit !found }' outbuf.log \
        || { echo "outbuf: $1 missing from the log" >&2; exit 1; }
}

# MEASUREMENT
# Each input edge after 1 ns is paired with the first output edge that follows it.
delays() {
    "$nosmeas" edges outbuf.txt "v(ck)" --threshold "$half" "$@" > input_edges.txt
    "$nosmeas" edges outbuf.txt "v(clk_out)" --threshold "$half" "$@" > output_edges.txt
    awk 'NR == FNR { if ($1 > 1e-9 && $1 < 1.9e-9) input[++count] = $1; next }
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

rise=$(delays) || { echo "outbuf: rising edges could not be paired" >&2; exit 1; }
fall=$(delays --falling) || { echo "outbuf: falling edges could not be paired" >&2; exit 1; }
frequency=$("$nosmeas" freq outbuf.txt "v(clk_out)" --threshold "$half" --from 1e-9 --to 2e-9 \
    | awk '$1 == "freq_hz" && $2 == "=" { print $3; found = 1 } END { exit !found }') \
    || { echo "outbuf: no output frequency" >&2; exit 1; }

awk -v h="$(measured high)" -v l="$(measured low)" -v i="$(measured current)" -v v="$vdd" \
    -v r="$rise" -v f="$fall" -v fr="$frequency" 'BEGIN {
    printf "swing_pct = %.2f\n", (h - l) / v * 100
    printf "delay_ps = %.3f\n", (r > f) ? r : f
    printf "power_uw = %.3f\n", -i * v * 1e6
    printf "freq_ghz = %.4f\n", fr / 1e9
}'
