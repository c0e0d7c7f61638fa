#!/bin/bash
# Closed loop at one corner: every analog block on transistors, the logic in Icarus through d_cosim.
set -euo pipefail

fail() { echo "loop: $*" >&2; exit 1; }

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
meas=$root/build/bin/nosmeas
image=$root/build/cosim/nosgear_cosim
for file in "$header" "$netlist" "$meas" "$image" "$root/spice/nosgear.sp" "$root/bench/dco_freq.sh"; do
  [ -e "$file" ] || fail "missing $file (run make first)"
done

# RUN SETTINGS
target_hz=4.0e9
divide_ratio=16
lock_window=16
ref_period=4e-9
step=${LOOP_STEP:-2.5e-12}         # 100 steps a DCO cycle at 4 GHz
cycles=${LOOP_CYCLES:-128}         # most reference cycles of the closed-loop run
hold_cycles=32                     # tracking-gear cycles held before the run ends
start_error=30e-12                 # divided edge this late at the first decision
fit_window=10e-9                   # open-loop runs that place codes and edges
first_ref=8e-9                     # nominal first reference edge, well after the ring has started

cd "$work"
cat > .spiceinit <<'EOF'
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=15
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
EOF
ln -sf "$image" nosgear_cosim

# LOGIC SECTION
# The wrapper takes one input vector and gives one output vector, bridged in groups of at
# most 32 bits (one wide dac_bridge crashes ngspice 45). Codes reach the top through 1 kohm,
# the output resistance of a logic cell.
wrap() { fold -w 100 -s | sed '2,$s/^/+ /'; }
bits() { local name=$1 high=$2 low=$3 prefix=$4 i; for ((i = high; i >= low; i--)); do printf ' %s%s%d' "$prefix" "$name" "$i"; done; }

logic_section() {
  local plusargs=$1 group
  echo "abridge_in [ref div early reset] [d_ref d_div d_early d_reset] bridge_in"
  echo ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p"
  {
    printf 'acore [d_ref d_div d_early d_reset] [%s d_en d_p3 d_p2 d_p1 d_p0 d_ext d_restart' "$(bits band 5 0 d_)"
    printf ' d_lock d_gear d_rail%s%s%s] nosgear_logic\n' "$(bits code 7 0 d_)" "$(bits level 11 0 d_)" "$(bits fine 191 0 d_)"
  } | wrap
  echo ".model nosgear_logic d_cosim simulation=\"ivlng\" delay=50p"
  echo "+ sim_args=[\"nosgear_cosim\" $plusargs]"
  printf 'abridge_control [%s d_en d_p3 d_p2 d_p1 d_p0 d_ext d_restart] [%s drv_en drv_p3 drv_p2 drv_p1 drv_p0 drv_ext drv_restart] bridge_out\n' \
    "$(bits band 5 0 d_)" "$(bits band 5 0 drv_)" | wrap
  printf 'abridge_status [d_lock d_gear d_rail%s] [lock gear rail%s] bridge_out\n' "$(bits code 7 0 d_)" "$(bits code 7 0 '')" | wrap
  for group in 5 4 3 2 1 0; do
    printf 'abridge_fine%d [%s] [%s] bridge_out\n' "$group" \
      "$(bits fine $((group * 32 + 31)) $((group * 32)) d_)" "$(bits fine $((group * 32 + 31)) $((group * 32)) drv_)" | wrap
  done
  echo ".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p"
  for net in en p3 p2 p1 p0 ext restart $(bits band 5 0 '') $(bits fine 191 0 ''); do
    echo "rdrv_$net drv_$net $net {1k*rspread}"
  done
}

# DECK
# deck NAME PLUSARGS REF_DELAY STOP_TIME [TRACKING_CYCLES]
deck() {
  local name=$1 plusargs=$2 ref_delay=$3 stop=$4 hold=${5:-}
  {
    echo "nosgear closed loop ($name)"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/spice/nosgear.sp"
    echo
    echo "* SUPPLY AND REFERENCE"
    echo "* 250 MHz from a 50 ohm source with 50 ps (10-90) edges."
    echo "vdd vdd_macro 0 {vdd}"
    echo "vref ref_source 0 pulse(0 {vdd} $ref_delay 62.5p 62.5p 1.9375n $ref_period)"
    echo "rref ref_source ref_in 50"
    echo "vreset reset 0 0"
    echo
    echo "* MACRO"
    {
      printf 'xnos ref_in clk_out'
      for ((i = 0; i < 6; i++)); do printf ' band%d' $i; done
      for ((i = 0; i < 192; i++)); do printf ' fine%d' $i; done
      printf ' en p0 p1 p2 p3 ext restart ref div early vdd_macro 0 nosgear\n'
    } | wrap
    echo
    echo "* LOADS"
    echo "* The tile's clock, and the logic's clock tree and flop inputs."
    echo "cout clk_out 0 20f"
    echo "cref_logic ref 0 3f"
    echo "cdiv_logic div 0 0.5f"
    echo "cearly_logic early 0 0.5f"
    echo
    echo "* LOGIC"
    logic_section "$plusargs"
    echo
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    if [ -n "$hold" ]; then
      # The run pauses at the gear shift and then goes on for the tracking cycles to hold.
      echo "stop when v(gear) > $(calc "$vdd / 2")"
      echo "tran $step $stop 0 $step uic"
      echo "let shift_time = time[length(time) - 1]"
      echo "if shift_time < $(calc "$stop - $step")"
      echo "  let end_time = shift_time + $(calc "$hold * $ref_period")"
      echo "  delete all"
      echo "  stop when time > \$&end_time"
      echo "  resume"
      echo "  delete all"
      echo "end"
      echo "let run_end = time[length(time) - 1]"
      echo "echo run_end = \$&run_end"
    else
      echo "tran $step $stop 0 $step uic"
    fi
    echo "wrdata $name.txt v(ref) v(div) v(xnos.ck) v(lock) v(gear) i(vdd)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# run NAME STOP_TIME: ngspice can abort on a time step with exit code 0, so the log and the
# end of the record are checked too.
run() {
  local name=$1 stop=$2 last
  times > "$name.cpu_before"
  ngspice -b "$name.sp" > "$name.log" 2>&1 || fail "ngspice failed on $name (see $work/$name.log)"
  times > "$name.cpu_after"
  if grep -Eq '^Error|[Ee]rror:|[Aa]bort|[Tt]imestep too small|singular matrix' "$name.log"; then
    grep -Em3 '^Error|[Ee]rror:|[Aa]bort|[Tt]imestep too small|singular matrix' "$name.log" >&2
    fail "ngspice reported a failure on $name"
  fi
  [ -s "$name.txt" ] || fail "no waveform from $name"
  if grep -q '^run_end = ' "$name.log"; then
    stop=$(awk '$1 == "run_end" {print $3}' "$name.log")
  fi
  last=$(tail -n 1 "$name.txt" | awk '{print $1}')
  awk -v last="$last" -v stop="$stop" 'BEGIN { exit !(last >= 0.999 * stop) }' || fail "$name stopped at $last s of $stop s"
}

value() { awk -v key="$1" '$1 == key && $2 == "=" {print $3; found = 1} END {exit !found}'; }
calc() { awk "BEGIN { printf \"%.12g\", $1 }"; }

# BAND FIT
# Bisection over the band at mid fine code for the band whose range is centred nearest 4.0 GHz.
freq_at() { "$root/bench/dco_freq.sh" "$work/dco_fit" "$1" "$2" | awk -v b="$1" -v c="$2" '$1 == b && $2 == c {print $3; found = 1} END {exit !found}'; }
low=0
high=63
for ((i = 0; i < 7 && high - low > 1; i++)); do
  middle=$(((low + high) / 2))
  f=$(freq_at "$middle" 96) || fail "DCO fit failed at band $middle"
  if awk -v f="$f" -v t="$target_hz" 'BEGIN { exit !(f >= t) }'; then low=$middle; else high=$middle; fi
done
f_low_band=$(freq_at "$low" 96) || fail "DCO fit failed at band $low"
f_high_band=$(freq_at "$high" 96) || fail "DCO fit failed at band $high"
band=$(awk -v a="$f_low_band" -v b="$f_high_band" -v t="$target_hz" -v lo="$low" -v hi="$high" \
  'BEGIN { da = a - t; db = t - b; print (da <= db ? lo : hi) }')
# The fine code for 4.0 GHz comes from the band ends, with 1/f linear in the code. Near a rail
# the next band over takes it (a higher band is slower, so the code falls there).
band_ends() {
  local ends
  ends=$("$root/bench/dco_freq.sh" "$work/dco_fit" "$1" 0 "$1" 192) || fail "DCO fit failed at the ends of band $1"
  f_top=$(echo "$ends" | awk -v b="$1" '$1 == b && $2 == 0 {print $3}')
  f_bottom=$(echo "$ends" | awk -v b="$1" '$1 == b && $2 == 192 {print $3}')
  [ -n "$f_top" ] && [ -n "$f_bottom" ] || fail "DCO fit gave no ends for band $1"
  fine_guess=$(calc "192 * (1 / $target_hz - 1 / $f_top) / (1 / $f_bottom - 1 / $f_top)")
}
band_ends "$band"
if awk -v c="$fine_guess" 'BEGIN { exit !(c > 184) }' && [ "$band" -lt 63 ]; then
  band=$((band + 1)); band_ends "$band"
elif awk -v c="$fine_guess" 'BEGIN { exit !(c < 8) }' && [ "$band" -gt 0 ]; then
  band=$((band - 1)); band_ends "$band"
fi
awk -v c="$fine_guess" 'BEGIN { exit !(c >= 8 && c <= 184) }' || fail "4.0 GHz lies at fine code $fine_guess of band $band, too near a rail"

# FINE FIT
# Two open-loop runs of the whole deck (gains zero) at integer codes, because the preset must
# sit within a fraction of an LSB: a larger error drifts the phase faster than the wide gear's
# proportional step can follow.
# Every run writes the same registers, because the wrapper's set-up takes a time per register
# and moves the start of the ring with it.
registers() { echo "\"+divide_ratio=$divide_ratio\" \"+lock_window=$lock_window\" \"+kp_wide=$1\" \"+ki_wide=$2\" \"+kp_track=$3\" \"+ki_track=$4\" \"+preset_band=$band\""; }
open_loop=$(registers 0 0 0 0)
code_a=$(awk -v c="$fine_guess" 'BEGIN { printf "%d", c - 4 }')
code_b=$((code_a + 8))
for code in "$code_a" "$code_b"; do
  deck "fit_$code" "$open_loop \"+preset_fine=$((code * 16))\"" 20e-9 "$fit_window"
  run "fit_$code" "$fit_window"
done
f_a=$("$meas" freq "fit_$code_a.txt" "v(xnos.ck)" --threshold "$(calc "$vdd / 2")" --from 2e-9 | value freq_hz) || fail "no frequency in fit_$code_a"
f_b=$("$meas" freq "fit_$code_b.txt" "v(xnos.ck)" --threshold "$(calc "$vdd / 2")" --from 2e-9 | value freq_hz) || fail "no frequency in fit_$code_b"
preset_fine=$(awk -v a="$code_a" -v b="$code_b" -v fa="$f_a" -v fb="$f_b" -v t="$target_hz" \
  'BEGIN { c = a + (b - a) * (1 / t - 1 / fa) / (1 / fb - 1 / fa); printf "%d", c * 16 + 0.5 }')
awk -v p="$preset_fine" 'BEGIN { exit !(p >= 64 && p <= 3008) }' || fail "fitted fine level $preset_fine is off the fine range"

# EDGE PLACEMENT
# The same deck open loop at the preset, with a reference edge at first_ref: the divided edge
# nearest to it says how far to move the reference so that the first decision sees the
# divided edge start_error late. Until that decision the closed-loop run is the same waveform.
deck place "$open_loop \"+preset_fine=$preset_fine\"" "$first_ref" "$fit_window"
run place "$fit_window"
placed=$("$meas" phase place.txt "v(ref)" "v(div)" --threshold "$(calc "$vdd / 2")" | awk 'NF == 3 {print $3; exit}')
[ -n "$placed" ] || fail "no divided edge near the reference edge in the placement run"
ref_delay=$(calc "$first_ref + $placed * 1e-12 - $start_error")

# CLOSED LOOP
closed="$(registers 12 128 4 16) \"+preset_fine=$preset_fine\""
stop=$(calc "$ref_delay + ($cycles + 0.5) * $ref_period")
deck closed "$closed" "$ref_delay" "$stop" "$((hold_cycles + 1))"
run closed "$stop"
stop=$(tail -n 1 closed.txt | awk '{print $1}')
summary=$("$meas" loop closed.txt --ref "v(ref)" --div "v(div)" --lock "v(lock)" --gear "v(gear)" \
  --threshold "$(calc "$vdd / 2")" --window-ps 10 --table loop_table.txt) || fail "the loop summary failed"
echo "$summary"

# POWER
# Supply power over the tracking-gear cycles; the logic's own power is not in this deck.
shift_cycle=$(echo "$summary" | value shift_cycle || true)
if [ -n "$shift_cycle" ]; then
  from=$(awk -v k="$shift_cycle" '$1 == k {print $2}' loop_table.txt)
  [ -n "$from" ] || from=$(calc "$stop - 32 * $ref_period")
else
  from=$(calc "$stop - 32 * $ref_period")
fi
from=$(awk -v a="$from" -v b="$ref_delay" 'BEGIN { print (a > b ? a : b) }')
current=$("$meas" mean closed.txt "i(vdd)" --from "$from" --to "$stop" | value mean) || fail "no supply current"
echo "power_mw = $(calc "-1000 * $current * $vdd")"

# FIT AND COST
echo "band = $band"
echo "preset_fine_lsb = $(calc "$preset_fine / 16")"
echo "fit_top_ghz = $(calc "$f_top / 1e9")"
echo "fit_bottom_ghz = $(calc "$f_bottom / 1e9")"
# Child CPU time from the shell's own counters, read before and after each run.
cpu_of() { awk 'NR == 2 { split($1, a, /[ms]/); split($2, b, /[ms]/); printf "%.1f\n", a[1] * 60 + a[2] + b[1] * 60 + b[2] }' "$1"; }
times > all.cpu_after
echo "closed_run_cpu_s = $(calc "$(cpu_of closed.cpu_after) - $(cpu_of closed.cpu_before)")"
echo "cpu_s = $(cpu_of all.cpu_after)"
