# RUN SETTINGS
target_hz=4.0e9
divide_ratio=16
lock_window=16
ref_period=4e-9
step=${LOOP_STEP:-3e-12}           # largest step bench/loop_step_check.sh shows safe at tt
# The start lies outside the +-10 ps window, and the pull-in gains must close it within W/2
# cycles so that lock asserts with the first block. At ff_cold the slew is about 2 ps a cycle,
# and a 14 ps start made a first run of nine late decisions and lock came a block later.
start_error=${LOOP_START_ERROR:-12e-12}
first_ref=5e-9                     # nominal first reference edge; the ring settles within about 1 ns
preset_tolerance_lsb=${LOOP_PRESET_TOLERANCE:-0.5}
placement_passes=2                 # the deck's ring repeats to about 0.3 LSB, so more passes chase noise
views=transistor                   # or behavioural: the settling run of the split
# A corner whose whole run takes over 30 quiet CPU-minutes would take the split run: the
# settling run with the behavioural DCO and divider, and ten transistor cycles started in
# lock. No corner needs it at the present step and run length.
split_corners=${LOOP_SPLIT_CORNERS-""}
check_start_error=8e-12
check_cycles=10
behavioural_step=1e-12             # the views read their inputs at the time points
record_levels=0                    # 1 adds the filter level to the record

# The wide gear runs at the reset values of the pull-in registers, the gains the logic uses
# for the first 64 cycles after its searches, and the gear shifts on the cycle after lock, so
# that the run reaches the tracking gear within the CPU budget. The tracking gear runs at its
# reset values. The filter takes that fall of the gains in halving stages of 8 cycles, and those
# first tracking cycles are the hand-over. The deterministic jitter is taken over the
# jitter_cycles after it, where the tracking gains run on their own.
kp_wide=48
ki_wide=768
kp_track=3
ki_track=48
shift_delay=1
hand_over_cycles=$(awk -v kp="$kp_wide" -v ki="$ki_wide" -v kt="$kp_track" -v it="$ki_track" '
  BEGIN { while (kp / 2 > kt || ki / 2 > it) { kp /= 2; ki /= 2; stages++ } print 8 * stages }')
jitter_cycles=24
tracking_cycles=$((hand_over_cycles + jitter_cycles))

meas=$nosmeas
image=$root/build/cosim/nosgear_cosim
vdd=$SIGNOFF_VDD
threshold=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
for file in "$image" "$root/spice/nosgear.sp" "$root/bench/dco_freq.sh"; do
  [ -e "$file" ] || bench_fail "missing $file (run make first)"
done

value() { awk -v key="$1" '$1 == key && $2 == "=" {print $3; found = 1} END {exit !found}'; }
calc() { awk "BEGIN { printf \"%.12g\", $1 }"; }
cpu_of() { awk 'NR == 2 { split($1, a, /[ms]/); split($2, b, /[ms]/); printf "%.1f\n", a[1] * 60 + a[2] + b[1] * 60 + b[2] }' "$1"; }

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
  printf 'abridge_level [%s] [%s] bridge_out\n' "$(bits level 11 0 d_)" "$(bits level 11 0 '')" | wrap
  for group in 5 4 3 2 1 0; do
    printf 'abridge_fine%d [%s] [%s] bridge_out\n' "$group" \
      "$(bits fine $((group * 32 + 31)) $((group * 32)) d_)" "$(bits fine $((group * 32 + 31)) $((group * 32)) drv_)" | wrap
  done
  echo ".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p"
  for net in en p3 p2 p1 p0 ext restart $(bits band 5 0 '') $(bits fine 191 0 ''); do
    echo "rdrv_$net drv_$net $net {1k*rspread}"
  done
}

# Every run writes the same registers, because the wrapper's set-up takes a time per register
# and moves the start of the ring with it.
registers() {
  echo "\"+divide_ratio=$divide_ratio\" \"+lock_window=$lock_window\" \"+kp_wide=$1\" \"+ki_wide=$2\"" \
    "\"+kp_track=$3\" \"+ki_track=$4\" \"+shift_delay=$shift_delay\" \"+shift_disable=${5:-0}\"" \
    "\"+preset_band=$band\" \"+preset_fine=$preset_fine\""
}

# INITIAL PLATE VOLTAGES
# The run starts from zero volts (uic), because the divider's latches have no unique operating
# point. An open bank plate is held at its bias through a resistor, and its mean sits there once
# the ring swings. Coupled to a ring node that starts at 0 V, it must start below its bias by
# half the node's mean swing times its coupling to the node, about 0.46 vdd for a coarse plate.
# The DCO biases its open coarse plates at vdd/2, so they start at 0.04 vdd. With plates at vdd
# the same rule gave 0.54 vdd, from which the ring held within 0.02 % over its first 40 ns
# (from vdd it crept 0.26 %). LOOP_COARSE_PLATE_START overrides it, as a share of vdd.
coarse_plate_start=${LOOP_COARSE_PLATE_START:-0.04}
fine_plate_start=0.76

# Plates are the drains of the switches that a band or fine line gates in the DCO subcircuit.
# A fine bank of varactors driven by the code lines has no such switch and gets no .ic, and
# the counts are printed so that a rebuilt DCO whose switches sit in subcircuits is noticed.
plate_conditions() {
  local fine_code=$(((preset_fine + 8) / 16))    # the set-up rounds the preset to the nearest code
  awk -v band="$band" -v code="$fine_code" -v vdd="$vdd" -v coarse="$coarse_plate_start" -v fine="$fine_plate_start" '
    /^\.subckt dco / { inside = 1 }
    inside && /^\.ends/ { inside = 0 }
    !inside { next }
    /^\+/ { next }
    toupper(substr($1, 1, 1)) == "N" && $2 !~ /^vd|^vs/ {
      if ($3 ~ /^band[0-5]$/) { closed = int(band / 2 ^ substr($3, 5)) % 2; start = coarse; kind = "coarse" }
      else if ($3 ~ /^fine[0-9]+$/) { closed = (substr($3, 5) + 0 < code); start = fine; kind = "fine" }
      else next
      if (!closed) { printf ".ic v(xnos.xdco.%s)=%.4g\n", $2, start * vdd; count[kind]++ }
    }
    END { printf "* open plates set: %d coarse, %d fine\n", count["coarse"], count["fine"] }' "$SIGNOFF_NETLIST"
}

# DECK
# deck NAME PLUSARGS REF_DELAY STOP_TIME [END]
# END is "shift" to end the run tracking_cycles after the gear shift, or empty. REF_DELAY
# "none" holds the reference low for the whole run.
deck() {
  local name=$1 plusargs=$2 ref_delay=$3 stop=$4 end=${5:-} i levels
  {
    echo "nosgear closed loop ($name)"
    echo ".include $SIGNOFF_HEADER"
    if [ "$views" = behavioural ]; then
      echo ".include behavioural_cells.spice"
      echo ".include $root/spice/behavioural/dco.sp"
      echo ".include $root/spice/behavioural/divider.sp"
    else
      echo ".include $SIGNOFF_NETLIST"
    fi
    echo ".include $root/spice/nosgear.sp"
    echo
    echo "* SUPPLY AND REFERENCE"
    echo "* 250 MHz from a 50 ohm source with 50 ps (10-90) edges."
    echo "vdd vdd_macro 0 {vdd}"
    if [ "$ref_delay" = none ]; then
      echo "vref ref_source 0 0"
    else
      echo "vref ref_source 0 pulse(0 {vdd} $ref_delay 62.5p 62.5p 1.9375n $ref_period)"
    fi
    echo "rref ref_source ref_in {50*rspread}"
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
    if [ "$views" = transistor ]; then
      echo "* INITIAL PLATE VOLTAGES"
      plate_conditions
    fi
    echo
    echo "* LOADS"
    echo "* The tile's clock, and the logic's clock tree and flop inputs."
    echo "cout clk_out 0 {20f*cspread}"
    echo "cref_logic ref 0 {3f*cspread}"
    echo "cdiv_logic div 0 {0.5f*cspread}"
    echo "cearly_logic early 0 {0.5f*cspread}"
    echo
    echo "* LOGIC"
    logic_section "$plusargs"
    echo
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    # The varactors stalled Newton at ff_cold in the DCO bench until a shunt was added, and KLU
    # gave back the time the shunt cost at ss_hot.
    echo "option method=trap rshunt=1e9 klu"
    if [ "$end" = shift ]; then
      # The run pauses at the gear shift and goes on for tracking_cycles and half a reference
      # cycle, so the table holds exactly tracking_cycles with their divided edges.
      echo "stop when v(gear) > $threshold"
      echo "tran $step $stop 0 $step uic"
      echo "let shift_time = time[length(time) - 1]"
      echo "if shift_time < $(calc "$stop - 2 * $step")"
      echo "  let end_time = shift_time + $(calc "($tracking_cycles + 0.5) * $ref_period")"
      echo "  echo shift_time = \$&shift_time"
      echo "  delete all"
      echo "  stop when time > \$&end_time"
      echo "  resume"
      echo "  delete all"
      echo "end"
      echo "let run_end = time[length(time) - 1]"
      echo "echo run_end = \$&run_end"
    elif [ "$end" = edge ]; then
      # The placement reads the first reference edge and the divided edge nearest it, so the
      # run ends on the first time point with both high, or at STOP_TIME. It pauses once and
      # never resumes, because a resumed run takes other time steps.
      echo "stop when v(ref) > $threshold when v(div) > $threshold"
      echo "tran $step $stop 0 $step uic"
      echo "let run_end = time[length(time) - 1]"
      echo "echo run_end = \$&run_end"
    else
      echo "tran $step $stop 0 $step uic"
    fi
    echo "rusage traniter trantime tranpoints accept rejected"
    levels=""
    [ "$record_levels" = 1 ] && levels=$(bits level 11 0 'v(' | sed 's/\([0-9]\)\( \|$\)/\1)\2/g')
    echo "wrdata $name.txt v(ref_in) v(ref) v(div) v(early) v(xnos.ck) v(lock) v(gear)$(bits code 7 0 'v(' | sed 's/\([0-9]\)\( \|$\)/\1)\2/g')$levels i(vdd)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# run NAME STOP_TIME: ngspice can abort on a time step with exit code 0, so the log and the
# end of the record are checked too.
run() {
  local name=$1 stop=$2 last
  times > "$name.cpu_before"
  ngspice -b "$name.sp" > "$name.log" 2>&1 || bench_fail "ngspice failed on $name (see $SIGNOFF_DIR/$name.log)"
  times > "$name.cpu_after"
  if grep -Eq '^Error|[Ee]rror:|[Aa]bort|[Tt]imestep too small|singular matrix' "$name.log"; then
    grep -Em3 '^Error|[Ee]rror:|[Aa]bort|[Tt]imestep too small|singular matrix' "$name.log" >&2
    bench_fail "ngspice reported a failure on $name"
  fi
  [ -s "$name.txt" ] || bench_fail "no waveform from $name"
  run_cost "$name" > "$name.cost" || bench_fail "no time points or iterations in $name.log"
  if grep -q '^run_end = ' "$name.log"; then
    stop=$(awk '$1 == "run_end" {print $3}' "$name.log")
  fi
  last=$(tail -n 1 "$name.txt" | awk '{print $1}')
  awk -v last="$last" -v stop="$stop" 'BEGIN { exit !(last >= 0.999 * stop) }' || bench_fail "$name stopped at $last s of $stop s"
  echo "$name: $(calc "$(cpu_of "$name.cpu_after") - $(cpu_of "$name.cpu_before")") s of CPU, $(cat "$name.cost") points and iterations" >&2
}

# RUN COST
# run_cost NAME: time points and Newton iterations of a run, from rusage at the end of its
# deck. They do not move with the machine's load, as its CPU time does.
run_cost() {
  awk '/^Transient timepoints = / { points = $4 } /^Transient iterations = / { iterations = $4 }
    END { if (points == "" || iterations == "") exit 1; print points, iterations }' "$1.log"
}

# cost_figures PREFIX NAME...: the summed points, iterations and CPU seconds of runs, as figures
cost_figures() {
  local prefix=$1 name points=0 iterations=0 cpu=0 p i
  shift
  for name in "$@"; do
    read -r p i < "$name.cost"
    points=$((points + p))
    iterations=$((iterations + i))
    cpu=$(calc "$cpu + $(cpu_of "$name.cpu_after") - $(cpu_of "$name.cpu_before")")
  done
  echo "${prefix}time_points = $points"
  echo "${prefix}newton_iterations = $iterations"
  echo "${prefix:-spice_}cpu_s = $cpu"
}

# DCO FIT
# The preset comes from the DCO alone (bench/dco_freq.sh): a coarse
# pass over the bands, the ends of the three bands around the target, then two fine codes
# around it. The chosen band has the target nearest its middle code.
dco() { "$root/bench/dco_freq.sh" --step "$(calc "$step * 1e12")" "$@"; }

fit_preset() {
  local coarse ends fine_points b candidate status=0
  # The coarse pass only picks a band, so its windows are short: each holds about four periods
  # of its band at ss_hot with doubled wire loads. A window that still holds fewer than three
  # cycles makes dco_freq.sh exit with status 4, and the pass then runs again with windows
  # twice as long.
  coarse=$(dco --lead 1 --settle 0.4 --window 1.1,1.4,1.75,2.1 "$SIGNOFF_DIR/dco_coarse" 0 96 5 96 10 96 15 96) || status=$?
  if (( status == 4 )); then
    status=0
    coarse=$(dco --lead 1 --settle 0.4 --window 2.2,2.8,3.5,4.2 "$SIGNOFF_DIR/dco_coarse_long" 0 96 5 96 10 96 15 96) || status=$?
  fi
  (( status == 0 )) || bench_fail "DCO coarse pass failed"
  echo "$coarse" > dco_coarse.txt
  # Period is near linear in the band code, so the target's band is interpolated between
  # the two coarse points around it, or extrapolated from the last two.
  b=$(awk -v t="$target_hz" '
    { band[NR] = $1; period[NR] = 1 / $3 }
    END {
      goal = 1 / t
      if (goal <= period[1]) { print band[1]; exit }
      for (i = 2; i < NR && goal > period[i]; i++) {}
      b = band[i - 1] + (band[i] - band[i - 1]) * (goal - period[i - 1]) / (period[i] - period[i - 1])
      printf "%d", (b > 63 ? 63 : b + 0.5)
    }' dco_coarse.txt)

  # The interpolated band's ends first, and a neighbour only where it would hold the target
  # nearer its middle code, at about 135 fine codes a band step.
  : > dco_ends.txt
  for attempt in 1 2 3; do
    grep -q "^$b 0 " dco_ends.txt && break
    ends=$(dco --settle 1 --window 1.5 "$SIGNOFF_DIR/dco_ends$attempt" "$b" 0 "$b" 192) || bench_fail "DCO band ends failed"
    echo "$ends" >> dco_ends.txt
    # Fine code of the target in each band, with the period linear in the code.
    read -r band fine_guess < <(awk -v t="$target_hz" '
      $2 == 0 { top[$1] = 1 / $3 } $2 == 192 { bottom[$1] = 1 / $3 }
      END {
        best = 1e9
        for (b in top) if (b in bottom) {
          c = 192 * (1 / t - top[b]) / (bottom[b] - top[b])
          d = (c - 96) < 0 ? 96 - c : c - 96
          if (d < best) { best = d; pick = b; code = c }
        }
        print pick, code
      }' dco_ends.txt)
    [ -n "$band" ] || bench_fail "DCO band ends gave no band"
    awk -v c="$fine_guess" 'BEGIN { exit !(c >= 30 && c <= 162) }' && break
    b=$(awk -v b="$band" -v c="$fine_guess" 'BEGIN {
      n = int((c - 96) / 135 + (c > 96 ? 0.5 : -0.5)); if (n == 0) n = (c > 96) ? 1 : -1
      n += b; print (n < 0 ? 0 : (n > 63 ? 63 : n)) }')
  done
  awk -v c="$fine_guess" 'BEGIN { exit !(c >= 8 && c <= 184) }' || bench_fail "4.0 GHz lies at fine code $fine_guess of band $band, too near a rail"

  # Every code within 3 of the target, because the fine elements sit on the five ring nodes in
  # turn and their steps differ, after a lead of a few plate time constants.
  code_a=$(awk -v c="$fine_guess" 'BEGIN { printf "%d", c - 3 }')
  code_b=$((code_a + 6))
  local codes=() code
  for ((code = code_a; code <= code_b; code++)); do codes+=("$band" "$code"); done
  fine_points=$(dco --lead 5 "$SIGNOFF_DIR/dco_fine" "${codes[@]}") || bench_fail "DCO fine points failed"
  echo "$fine_points" > dco_fine.txt
  f_a=$(awk -v b="$band" -v c="$code_a" '$1 == b && $2 == c {print $3}' dco_fine.txt)
  f_b=$(awk -v b="$band" -v c="$code_b" '$1 == b && $2 == c {print $3}' dco_fine.txt)
  [ -n "$f_a" ] && [ -n "$f_b" ] || bench_fail "DCO fine points missing"
  preset_fine=$(awk -v a="$code_a" -v b="$code_b" -v fa="$f_a" -v fb="$f_b" -v t="$target_hz" \
    'BEGIN { c = a + (b - a) * (1 / t - 1 / fa) / (1 / fb - 1 / fa); printf "%d", c * 16 + 0.5 }')
  awk -v p="$preset_fine" 'BEGIN { exit !(p >= 64 && p <= 3008) }' || bench_fail "fitted fine level $preset_fine is off the fine range"

  # Points of the preset band for the fit file: its ends and the two fine codes.
  { awk -v b="$band" '$1 == b && ($2 == 0 || $2 == 192)' dco_ends.txt | sort -u -k2,2n; cat dco_fine.txt; } |
    sort -k2,2n -u > preset_band_points.txt
  f_top=$(awk -v b="$band" '$1 == b && $2 == 0 {print $3; exit}' dco_ends.txt)
  f_bottom=$(awk -v b="$band" '$1 == b && $2 == 192 {print $3; exit}' dco_ends.txt)
}

# EDGE PLACEMENT
# The deck open loop at the preset with its first reference edge at first_ref. The divided
# edge nearest that edge says how far to move the reference so that the first decision sees
# the divided edge start_error late; until that decision the closed-loop run is the same
# waveform, because every run writes the same registers. The run ends once that divided edge
# is in, whichever side of the reference edge it falls.
# The same run gives the ring's frequency in the deck at the code it holds before the first
# reference edge, over 16 DCO cycles from 1 ns, since a 2 ns window read 0.7 LSB apart at
# one code at ff_cold. Where that puts the target further from the preset than the tolerance (half
# an LSB, since two runs at one code read 0.27 LSB apart), the preset moves and the placement is run again, up to placement_passes runs.
place_edge() {
  local base=${1:-place} name stop pass deck_code shift slope last_code last_freq last_preset edge_shift=0
  stop=$(calc "$first_ref + 0.6 * $ref_period")
  placement_runs=()
  for ((pass = 1; pass <= placement_passes; pass++)); do
    name=${base}$pass
    placement_runs+=("$name")
    deck "$name" "$(registers 0 0 0 0)" "$first_ref" "$stop" edge
    run "$name" "$stop"
    deck_freq=$("$meas" freq "$name.txt" "v(xnos.ck)" --threshold "$threshold" --from 1e-9 --to "$first_ref" |
      value freq_hz) || bench_fail "no ring frequency in the placement run"
    static_code=$(awk -v t="$first_ref" -v h="$threshold" '
      NR == 1 { for (i = 1; i <= NF; i++) if ($i ~ /^v\(code[0-7]\)$/) column[i] = substr($i, 7, 1) + 0; next }
      $1 <= t { code = 0; for (i in column) if ($i > h) code += 2 ^ column[i] }
      END { print code }' "$name.txt")
    # Period per code: the DCO alone's at first, then the deck's own from the last two passes.
    if [ "$pass" -gt 1 ] && [ "$static_code" != "$last_code" ]; then
      slope=$(awk -v f="$deck_freq" -v g="$last_freq" -v c="$static_code" -v d="$last_code" 'BEGIN { printf "%.10e", (1 / f - 1 / g) / (c - d) }')
    elif [ "$pass" = 1 ]; then
      slope=$(awk -v a="$code_a" -v b="$code_b" -v fa="$f_a" -v fb="$f_b" 'BEGIN { printf "%.10e", (1 / fb - 1 / fa) / (b - a) }')
    fi
    deck_code=$(awk -v s="$slope" -v f="$deck_freq" -v c="$static_code" -v t="$target_hz" 'BEGIN { printf "%.4f", c + (1 / t - 1 / f) / s }')
    last_code=$static_code
    last_freq=$deck_freq
    shift=$(calc "$deck_code - $preset_fine / 16")
    echo "placement pass $pass: code $static_code runs $deck_freq Hz in the deck, target at code $deck_code" >&2
    [ "$pass" = 1 ] && deck_shift_lsb=$shift
    awk -v x="$shift" -v t="$preset_tolerance_lsb" 'BEGIN { exit !(x > t || x < -t) }' || break
    last_preset=$preset_fine
    preset_fine=$(awk -v c="$deck_code" 'BEGIN { printf "%d", c * 16 + 0.5 }')
    awk -v p="$preset_fine" 'BEGIN { exit !(p >= 64 && p <= 3008) }' || bench_fail "fine level $preset_fine is off the fine range"
    # The last pass moves the preset without another run. Its divided edge then moves by the
    # change of the static code's period over the ck cycles before it, which edge_shift holds.
    # The static code is the sigma-delta's first output, the level plus the residue that the
    # set-up leaves, and the last run bounds that residue.
    if [ "$pass" -eq "$placement_passes" ]; then
      edge_shift=$(awk -v s="$slope" -v f="$deck_freq" -v t="$first_ref" -v c="$static_code" -v p="$preset_fine" -v q="$last_preset" '
        BEGIN {
          low = 16 * c - q; high = low + 15
          if (low < 0) low = 0
          if (high > 15) high = 15
          code = int((p + (low + high) / 2) / 16)
          printf "%.6f", t * f * s * (code - c) * 1e12
        }')
      echo "# preset moved to the deck's target after $pass passes; the divided edge moves $edge_shift ps" >&2
    fi
  done
  preset_error_lsb=$(calc "$deck_code - $preset_fine / 16")
  placed=$("$meas" phase "$name.txt" "v(ref)" "v(div)" --threshold "$threshold" | awk 'NF == 3 && $1 == 0 {print $3}')
  [ -n "$placed" ] || bench_fail "no divided edge near the first reference edge in the placement run"
  # A divided pulse that rose over half a period before the reference edge and is still high at
  # it ends the run before the nearer edge that follows, so the run is then made to STOP_TIME.
  if awk -v x="$placed" -v p="$ref_period" 'BEGIN { exit !(x < -0.5e12 * p) }'; then
    name=${name}_whole
    placement_runs+=("$name")
    deck "$name" "$(registers 0 0 0 0)" "$first_ref" "$stop"
    run "$name" "$stop"
    placed=$("$meas" phase "$name.txt" "v(ref)" "v(div)" --threshold "$threshold" | awk 'NF == 3 && $1 == 0 {print $3}')
    [ -n "$placed" ] || bench_fail "no divided edge near the first reference edge in the placement run"
  fi
  placed=$(calc "$placed + $edge_shift")
  ref_delay=$(calc "$first_ref + $placed * 1e-12 - $start_error")
}

# DECK RATIO
# deck_ratio RECORD FROM TO: the ring's frequency in the deck over the DCO alone's at the same
# codes, read from the rising ck edges between FROM and TO. The cycles counted between the
# first and the last edge are divided by the cycles that the preset band's points give for the
# code the record holds at each time point, with the period linear in the code between points.
# The placement run cannot give it, because the open coarse plates still settle in its first
# 5 ns, and with doubled wire loads it read the deck about 1e-4 slow.
deck_ratio() {
  local record=$1 from=$2 to=$3
  sort -k2,2n preset_band_points.txt | awk -v h="$threshold" -v from="$from" -v to="$to" '
    function code_now(   value, i) { value = 0; for (i in column) if ($i > h) value += 2 ^ column[i]; return value }
    NR == FNR { code[++points] = $2; period[points] = 1 / $3; next }
    FNR == 1 {
      pass++
      for (i = 1; i <= NF; i++) {
        if ($i == "v(xnos.ck)") ck = i
        if ($i ~ /^v\(code[0-7]\)$/) { column[i] = substr($i, 7, 1) + 0; lines++ }
      }
      if (!ck || lines != 8 * pass) { bad = 1; exit }
      last_time = ""
      next
    }

    # FIRST PASS
    pass == 1 {
      high = ($ck > h)
      if (high && last_time != "" && !was_high) {
        crossing = last_time + ($1 - last_time) * (h - last_value) / ($ck - last_value)
        if (crossing >= from && crossing <= to) { if (first == "") first = crossing; last = crossing; edges++ }
      }
      was_high = high; last_time = $1; last_value = $ck
      next
    }

    # SECOND PASS
    {
      if (last_time != "") {
        start = (last_time > first) ? last_time : first
        stop = ($1 < last) ? $1 : last
        if (stop > start) expected += (stop - start) * rate(held)
      }
      held = code_now(); last_time = $1
    }

    function rate(c,   j) {
      if (c in rates) return rates[c]
      for (j = 1; j < points - 1 && code[j + 1] < c; j++) {}
      rates[c] = 1 / (period[j] + (period[j + 1] - period[j]) * (c - code[j]) / (code[j + 1] - code[j]))
      return rates[c]
    }

    END {
      if (bad || points < 2 || edges < 100 || expected <= 0) exit 1
      printf "%.8f %d\n", (edges - 1) / expected, edges - 1
    }' - "$record" "$record"
}

# BEHAVIOURAL VIEWS
# The settling run of the split keeps the receiver, the detector and the output buffer on
# transistors and takes the behavioural DCO and divider, fitted at this corner: the band ends
# measured by the preset (the DCO alone, times the deck's ratio), bands further off extended
# linearly in period, and the divider delay of the transistor deck.
behavioural_cells() {
  local divider_delay_ps=$1
  {
    echo "* generated by bench/loop.sh at corner $SIGNOFF_CORNER"
    awk '/^\.subckt (refrx|bbpd|outbuf) / { keep = 1 } keep { print } /^\.ends/ { keep = 0 }' "$SIGNOFF_NETLIST"
    echo ".param divider_delay=${divider_delay_ps}p"
    awk -v s="$deck_scale" '
      $2 == 0 { top[$1] = 1e9 / ($3 * s) } $2 == 192 { bottom[$1] = 1e9 / ($3 * s) }
      END {
        low = 64; high = -1
        for (b in top) if (b in bottom) { if (b + 0 < low) low = b + 0; if (b + 0 > high) high = b + 0 }
        if (high <= low) exit 1
        top_slope = (top[high] - top[low]) / (high - low)
        bottom_slope = (bottom[high] - bottom[low]) / (high - low)
        for (b = 0; b < 64; b++) {
          if (!((b in top) && (b in bottom))) {
            reference = (b < low) ? low : high
            top[b] = top[reference] + (b - reference) * top_slope
            bottom[b] = bottom[reference] + (b - reference) * bottom_slope
          }
          printf ".param dco_top_%d=%.7f dco_bottom_%d=%.7f\n", b, top[b], b, bottom[b]
        }
      }' dco_ends.txt || bench_fail "the preset measured fewer than two bands for the behavioural DCO"
  } > behavioural_cells.spice
  grep -q '^\.subckt bbpd ' behavioural_cells.spice || bench_fail "no detector in $SIGNOFF_NETLIST"
}

# DIVIDED PERIODS
# count_errors RECORD FROM: divided periods after FROM that do not hold exactly N ck periods.
count_errors() {
  local record=$1 from=$2
  { "$meas" edges "$record" "v(div)" --threshold "$threshold" --from "$from" | sed 's/^/div /'
    "$meas" edges "$record" "v(xnos.ck)" --threshold "$threshold" --from "$from" | sed 's/^/ck /'; } |
    sort -g -k2,2 | awk -v n="$divide_ratio" '
      $1 == "div" { if (started) { periods++; if (count != n) errors++ } started = 1; count = 0; next }
      started { count++ }
      END { if (periods < 2) exit 1; print errors + 0, periods }'
}

# CORRECTION SIGN
# sign_errors TABLE RECORD KP: decisions (all but the last cycle's, which may fall past the
# record's end) that disagree with the sign of the phase error (outside 0.5 ps), and changes
# of decision after which the filter level did not step by at least KP/2 the way the decision
# asks (early raises the level). The proportional step is KP times the band's scale, 13/16 or
# more. The detector shows its decision just after the falling reference edge and the level
# follows within about 100 ps, so both are read a quarter period after that edge, and the
# level before the decision a quarter period before it.
sign_errors() {
  local table=$1 record=$2 kp=$3
  awk -v h="$threshold" -v kp="$kp" -v p="$ref_period" '
    function level_now(   value, i) { value = 0; for (i in column) if ($i > h) value += 2 ^ column[i]; return value }
    FILENAME == ARGV[1] { if ($0 !~ /^#/ && NF >= 3) { n++; error[n] = $3; before[n] = $2 + p / 4; after[n] = $2 + 3 * p / 4 }; next }
    FNR == 1 {
      for (i = 1; i <= NF; i++) {
        if ($i ~ /^v\(level[0-9]+\)$/) column[i] = substr($i, 8) + 0
        if ($i == "v(early)") early_column = i
      }
      if (!early_column) { print "no v(early) in the record" > "/dev/stderr"; bad = 1; exit }
      next
    }
    {
      while (b < n && $1 >= before[b + 1]) level_before[++b] = level_now()
      while (a < n && $1 >= after[a + 1]) { a++; level_after[a] = level_now(); early[a] = ($early_column > h) }
    }
    END {
      if (bad) exit 1
      if (a < n - 1 || a < 3) { print "the record ends before the decision of cycle " a > "/dev/stderr"; exit 1 }
      for (i = 1; i <= a; i++) {
        if ((error[i] > 0.5 && early[i] == 1) || (error[i] < -0.5 && early[i] == 0)) errors++
        if (i == 1 || early[i] != early[i - 1]) {
          step = level_after[i] - level_before[i]
          if ((early[i] == 1 && step < kp / 2) || (early[i] == 0 && step > -kp / 2)) errors++
        }
      }
      print errors + 0
    }' "$table" "$record"
}
