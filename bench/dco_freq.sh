#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/bench/setup.sh"

step_ps=2.5
settle_ns=0.5
window_ns=2.5
start_ns=2
preset=
crossing=()
state_in=
state_out=
line_ohms=1k
supply_offset=0
plates=
ring=
while [[ $# -gt 0 && $1 == --* ]]; do
  case $1 in
    --step) step_ps=$2; shift ;;
    --settle) settle_ns=$2; shift ;;
    --window) window_ns=$2; shift ;;
    --lead) start_ns=$2; shift ;;
    --preset) preset=$2; shift ;;
    --cubic) crossing=(--cubic) ;;
    --from-state) state_in=$2; shift ;;
    --save-state) state_out=$2; shift ;;
    --line-ohms) line_ohms=$2; shift ;;
    --supply-offset) supply_offset=$2; shift ;;
    --plates) plates=1 ;;
    --ring) ring=1 ;;
    *) echo "dco_freq: unknown option $1" >&2; exit 2 ;;
  esac
  shift
done

if [[ $# -lt 3 || $(( ($# - 1) % 2 )) -ne 0 ]]; then
  echo "usage: dco_freq.sh [--step PS] [--settle NS[,NS...]] [--window NS[,NS...]] [--lead NS]" >&2
  echo "                   [--preset V] [--cubic] [--from-state FILE | --save-state FILE]" >&2
  echo "                   [--line-ohms R] [--supply-offset V] [--plates] [--ring] WORKDIR BAND FINE ..." >&2
  exit 2
fi
if [[ -n $state_out && -n $state_in ]]; then
  echo "dco_freq: --save-state and --from-state exclude each other" >&2; exit 2
fi
if [[ -n $preset && -n $state_in ]]; then
  echo "dco_freq: --preset and --from-state exclude each other" >&2; exit 2
fi
[[ $line_ohms =~ ^[0-9.]+[kKmM]?$ ]] || { echo "dco_freq: bad line resistance $line_ohms" >&2; exit 2; }
[[ $supply_offset =~ ^-?[0-9.]+(e-?[0-9]+)?$ ]] || { echo "dco_freq: bad supply offset $supply_offset" >&2; exit 2; }
state_code="-1 -1"
if [[ -n $state_in ]]; then
  state_code=$(awk 'NR == 1 && $1 == "*" && $2 == "state" { print $5, $7 }' "$state_in" 2> /dev/null)
  [[ $state_code =~ ^[0-9]+\ [0-9]+$ ]] || { echo "dco_freq: no state in $state_in" >&2; exit 2; }
fi

work=$1
shift
mkdir -p "$work"
work=$(cd "$work" && pwd)
codes=("$@")
for value in "${codes[@]}"; do
  [[ $value =~ ^[0-9]+$ ]] || { echo "dco_freq: bad code $value" >&2; exit 2; }
done

# CODE SCHEDULE
# Point k holds its codes from its start, and its first settle time is not measured. The first
# codes run for the lead time (start_ns) before that. The open bank plates start at vdd from the
# operating point and their mean moves once the ring swings, and it returns to vdd with a time
# constant of about 1.4 ns. Settle and window take one value for every point or one a point.
# The first codes of a run from a saved state may only close switches against the saved codes
# (bits of band and fine codes only added), because an opened plate is kicked below ground and
# climbs back to vdd through its resistor for several ns. Later steps are the caller's choice:
# the loop bench's coarse pass steps across bands on purpose.
# Every code line is driven through the decoder cell's 1 kohm (--line-ohms) and carries the 1 fF
# that the top level gives it.
count=$(( ${#codes[@]} / 2 ))
awk -v start="$start_ns" -v settle="$settle_ns" -v window="$window_ns" -v n="$count" -v codes="${codes[*]}" \
    -v state="$state_code" '
function value(list, k,   part, m) {
  m = split(list, part, ",")
  if (m == 1) return part[1]
  if (m != n) { print "dco_freq: " m " values for " n " points" > "/dev/stderr"; exit 2 }
  return part[k + 1]
}
BEGIN {
  split(codes, list, " ")
  split(state, old, " ")
  old_band = old[1]; old_fine = old[2]
  t = start
  for (k = 0; k < n; k++) {
    band = list[2 * k + 1]; fine = list[2 * k + 2]
    if (band > 63 || fine > 192) { print "dco_freq: code out of range: " band " " fine > "/dev/stderr"; exit 3 }
    if (k == 0 && old_band >= 0 && fine < old_fine) bad = 1
    for (b = 0; b < 6; b++) if (k == 0 && old_band >= 0 && int(old_band / 2 ^ b) % 2 > int(band / 2 ^ b) % 2) bad = 1
    if (bad) { print "dco_freq: the step to band " band " fine " fine " opens a switch" > "/dev/stderr"; exit 3 }
    s = value(settle, k); w = value(window, k)
    if (s !~ /^[0-9.]+$/ || w !~ /^[0-9.]+$/ || w <= 0) { print "dco_freq: bad settle or window" > "/dev/stderr"; exit 2 }
    printf "%d %d %d %.6f %.6e %.6e %.6f\n", k, band, fine, t, (t + s) * 1e-9, (t + s + w) * 1e-9, t + s + w
    t += s + w
    old_band = band; old_fine = fine
  }
}' > "$work/schedule.txt"
(( $(wc -l < "$work/schedule.txt") == count )) || { echo "dco_freq: no code schedule" >&2; exit 2; }
stop_ns=$(awk 'END { printf "%.4f\n", $7 + 0.01 }' "$work/schedule.txt")

awk -v vdd="$SIGNOFF_VDD" -v running="${state_in:+1}" -v drive="$line_ohms" -v offset="$supply_offset" '
{ k = $1; band = $2; fine = $3; start[k] = $4; n = k + 1
  for (b = 0; b < 6; b++) level["band" b, k] = int(band / 2 ^ b) % 2
  for (f = 0; f < 192; f++) level["fine" f, k] = (f < fine) }
END {
  edge = 0.02
  for (b = 0; b < 6; b++) line[b] = "band" b
  for (f = 0; f < 192; f++) line[6 + f] = "fine" f
  for (i = 0; i < 198; i++) {
    name = line[i]
    old = level[name, 0]
    pwl = sprintf("0 %g", old * vdd)
    for (k = 1; k < n; k++) {
      new = level[name, k]
      if (new != old) {
        t = start[k]
        pwl = pwl sprintf(" %.4fn %g %.4fn %g", t, old * vdd, t + edge, new * vdd)
        old = new
      }
    }
    printf "v%s %s_level 0 pwl(%s)\n", name, name, pwl
    printf "r%s %s_level %s {%s*rspread}\n", name, name, name, drive
    printf "cw_%s %s vss {1f*wlscale*cspread}\n", name, name
  }
  if (running) printf "ven en_level 0 %g\n", vdd
  else printf "ven en_level 0 pwl(0 0 0.1n 0 0.12n %g)\n", vdd
  printf "ren en_level en {1k*rspread}\n"
  printf "cw_en en vss {1f*wlscale*cspread}\n"
  printf ".param supply_offset=%s\n", offset
}' "$work/schedule.txt" > "$work/codes.sp"

# RING PRESET
# With --preset M the ring nodes are held at M in the operating point. With M near the nodes'
# running mean every bank capacitor then starts with the charge it carries in the running ring,
# and the open plates start at their running mean. Without it they start up to vdd/2 away and
# relax with their 1.4 ns time constant once the ring runs: at 4.0 GHz the frequency was still
# 35 kHz low 5 ns after the start. With the nodes held, the first Newton pass of the operating
# point once ended on a plate at -5e30 V that ngspice accepted, so it goes straight to gmin
# stepping (noopiter).
if [[ -n $preset ]]; then
  [[ $preset =~ ^[0-9.]+$ ]] || { echo "dco_freq: bad preset $preset" >&2; exit 2; }
  {
    echo ".option noopiter"
    echo ".ic v(xdco.ring0)=$preset v(xdco.ring1)=$preset v(xdco.ring2)=$preset v(xdco.ring3)=$preset v(xdco.ring4)=$preset"
  } >> "$work/codes.sp"
fi

# CLOCK LOAD CELL
# The kit names its devices M* and gives them W, neither of which the OSDI model accepts, so the
# devices are renamed and W is dropped (nfin sets the width).
kit=$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp
awk '
/^\.subckt (PM_INVx1_ASAP7_75t_L%|INVx1_ASAP7_75t_L )/ { keep = 1 }
keep {
  sub(/ \$.*$/, "")
  if ($0 == "+") next
  if ($0 ~ /^M/) {
    $0 = "N" substr($0, 2)
    sub(/ [Ww]=[^ ]*/, "")
  }
  print
}
keep && /^\.ends/ { keep = 0 }' "$kit" > "$work/clock_load.sp"
grep -q '^\.subckt INVx1_ASAP7_75t_L ' "$work/clock_load.sp" || { echo "dco_freq: INVx1_ASAP7_75t_L not found in $kit" >&2; exit 3; }

# SAVED STATE
# A run can start from the node voltages that another run saved at its end, with en high and
# the ring running: .ic holds them through the operating point and lets go at the start. Its
# first codes may only close switches against the saved codes. From a state saved at band 0
# fine 0 after the plates settled, the ring runs at its new code within a cycle, so such a run
# needs no lead. The nodes that the bench drives (code lines, en and supplies) are left to the
# operating point.
if [[ -n $state_in ]]; then
  cp "$state_in" "$work/state.sp"
else
  : > "$work/state.sp"
fi
save="save v(ck) i(vdd) v(en)"
plate_vectors=
if [[ -n $plates ]]; then
  for k in 0 1 2 3 4 5; do for s in 0 1 2 3 4; do plate_vectors="$plate_vectors v(xdco.bank_band${k}_$s)"; done; done
  save="$save$plate_vectors"
fi
ring_vectors=
if [[ -n $ring ]]; then
  for k in 0 1 2 3 4; do ring_vectors="$ring_vectors v(xdco.ring$k)"; done
  save="$save$ring_vectors"
fi
raw=
if [[ -n $state_out ]]; then
  save="save all"
  raw="set filetype=binary\nwrite state.raw"
fi

# DECK
sed -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@NETLIST@#$SIGNOFF_NETLIST#" \
    -e "s#@STEP@#${step_ps}p#g" -e "s#@STOP@#${stop_ns}n#" -e "s#@SAVE@#$save#" -e "s#@WAVE@#$ring_vectors#" -e "s#@RAW@#$raw#" -e "s#@PLATES@#${plate_vectors:+wrdata plates.txt$plate_vectors}#" \
    "$root/bench/dco_deck.sp" > "$work/dco.cir"
spiceinit "$work"

# SIMULATION
# ngspice can end a failed transient with exit code 0, so the log and the waveform's end are checked too.
rm -f "$work/wave.txt" "$work/state.raw"
if ! (cd "$work" && ngspice -b dco.cir > dco.log 2>&1); then
  echo "dco_freq: ngspice failed, see $work/dco.log" >&2; exit 1
fi
if grep -qiE 'error|timestep too small|aborted|simulation interrupted' "$work/dco.log"; then
  echo "dco_freq: ngspice reported a failure, see $work/dco.log" >&2; exit 1
fi
[[ -s $work/wave.txt ]] || { echo "dco_freq: no waveform in $work" >&2; exit 1; }
awk -v stop="$stop_ns" 'END { if ($1 < stop * 1e-9 * 0.999) exit 1 }' "$work/wave.txt" ||
  { echo "dco_freq: transient ended before ${stop_ns} ns" >&2; exit 1; }
awk '/^Transient timepoints = / { points = $4 } /^Transient iterations = / { iterations = $4 }
  END { if (points == "" || iterations == "") exit 1; print points, iterations }' "$work/dco.log" > "$work/cost.txt" ||
  { echo "dco_freq: no time points or iterations in $work/dco.log" >&2; exit 1; }

# STATE AT THE END
# The last point of the binary output holds every node; the nodes that the bench drives are
# dropped, and so are the devices' own internal nodes.
if [[ -n $state_out ]]; then
  raw_file=$work/state.raw
  [[ -s $raw_file ]] || { echo "dco_freq: no state written in $work" >&2; exit 1; }
  variables=$(awk '/^No. Variables:/ { print $3; exit }' "$raw_file")
  [[ $variables =~ ^[0-9]+$ ]] || { echo "dco_freq: unreadable state in $work" >&2; exit 1; }
  {
    awk '/^Variables:/ { inside = 1; next } /^Binary:/ { exit } inside { print $2, $3 }' "$raw_file"
    tail -c $((variables * 8)) "$raw_file" | od -An -v -t f8 -w8
  } | awk -v n="$variables" -v stop="$stop_ns" -v code="${codes[*]}" '
    NR <= n { name[NR - 1] = $1; kind[NR - 1] = $2; next }
    { value[NR - n - 1] = $1 }
    END {
      if (length(value) != n || value[0] < stop * 1e-9 * 0.999) { print "dco_freq: the state is not at the end of the run" > "/dev/stderr"; exit 1 }
      m = split(code, last, " ")
      printf "* state at band %d fine %d after %.4g ns\n", last[m - 1], last[m], value[0] * 1e9
      for (i = 1; i < n; i++) {
        if (kind[i] != "voltage" || name[i] !~ /^v\(.*\)$/) continue
        node = substr(name[i], 3, length(name[i]) - 3)
        if (node ~ /#|_level$|^(band|fine)[0-9]+$|^(en|vss|vdd_dco|vdd_load)$/) continue
        printf ".ic v(%s)=%s\n", node, value[i]; count++
      }
      if (count < 10) { print "dco_freq: too few nodes in the state" > "/dev/stderr"; exit 1 }
    }' > "$state_out" || exit 1
  rm -f "$raw_file"
fi

# MEASUREMENT
threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
echo "band,fine,from_s,to_s,freq_hz,power_w" > "$work/points.csv"
if [[ -z $ring ]]; then
  while read -r k band fine _ from to _; do
    freq_out=$("$nosmeas" freq "$work/wave.txt" 'v(ck)' --threshold "$threshold" --from "$from" --to "$to" "${crossing[@]}")
    freq=$(awk '$1 == "freq_hz" && $2 == "=" { print $3 }' <<< "$freq_out")
    cycles=$(awk '$1 == "cycles" && $2 == "=" { print $3 }' <<< "$freq_out")
    current_out=$("$nosmeas" mean "$work/wave.txt" 'i(vdd)' --from "$from" --to "$to")
    current=$(awk '$1 == "mean" && $2 == "=" { print $3 }' <<< "$current_out")
    if [[ -z $freq || -z $cycles || -z $current ]]; then
      echo "dco_freq: no frequency for band $band fine $fine ($freq_out)" >&2; exit 1
    fi
    # A window that held fewer than 3 cycles exits with status 4, so that a caller can size it again.
    if (( cycles < 3 )); then
      echo "dco_freq: only $cycles cycles for band $band fine $fine at $freq Hz" >&2; exit 4
    fi
    power=$(awk -v i="$current" -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.6e", -i * v }')
    echo "$band,$fine,$from,$to,$freq,$power" >> "$work/points.csv"
    echo "$band $fine $freq"
  done < "$work/schedule.txt"
else
  # RING NODES
  # ck's sharp edge meets the time grid at a phase that moves from cycle to cycle, so its single
  # periods scatter by up to 6e-4 at ff_cold with a 3 ps step. A ring node's slower edge holds
  # within about 1e-4 there and within 2e-5 at tt and ss_hot (cubic crossings). The rising and
  # falling crossings of the five nodes give ten streams of one edge a period, and a point's
  # frequency is their whole periods in the window over their summed spans, so a window of 1.5
  # periods already holds about five. The supply current is averaged over the whole periods of
  # the stream with the longest span.
  : > "$work/crossings.txt"
  for node in 0 1 2 3 4; do
    for edge in rising falling; do
      direction=()
      [[ $edge == falling ]] && direction=(--falling)
      "$nosmeas" edges "$work/wave.txt" "v(xdco.ring$node)" --threshold "$threshold" --cubic "${direction[@]}" > "$work/edges.txt" ||
        { echo "dco_freq: no crossings of ring node $node" >&2; exit 1; }
      awk -v stream="$node$edge" '{ print stream, $1 }' "$work/edges.txt" >> "$work/crossings.txt"
    done
  done
  rm -f "$work/edges.txt"

  awk 'FILENAME == ARGV[1] { band[$1] = $2; fine[$1] = $3; from[$1] = $5; to[$1] = $6; n = $1 + 1; next }
    {
      streams[$1] = 1
      for (k = 0; k < n; k++) {
        if ($2 < from[k] || $2 > to[k]) continue
        key = k SUBSEP $1
        if (!(key in first)) first[key] = $2
        last[key] = $2
        count[key]++
      }
    }
    END {
      for (k = 0; k < n; k++) {
        periods = 0; span = 0; longest = 0; low = 0; high = 0
        for (s in streams) {
          key = k SUBSEP s
          if (count[key] < 2) continue
          periods += count[key] - 1
          span += last[key] - first[key]
          if (last[key] - first[key] > longest) { longest = last[key] - first[key]; low = first[key]; high = last[key] }
        }
        printf "%d %d %d %d %.12e %.12e %.12e\n", k, band[k], fine[k], periods, (span > 0 ? periods / span : 0), low, high
      }
    }' "$work/schedule.txt" "$work/crossings.txt" > "$work/ring_points.txt"

  while read -r k band fine periods freq low high; do
    # A window that held fewer than 3 periods over all streams exits with status 4, as above.
    if (( periods < 3 )); then
      echo "dco_freq: only $periods ring periods for band $band fine $fine" >&2; exit 4
    fi
    from=$(awk -v k="$k" '$1 == k { print $5 }' "$work/schedule.txt")
    to=$(awk -v k="$k" '$1 == k { print $6 }' "$work/schedule.txt")
    current_out=$("$nosmeas" mean "$work/wave.txt" 'i(vdd)' --from "$low" --to "$high")
    current=$(awk '$1 == "mean" && $2 == "=" { print $3 }' <<< "$current_out")
    [[ -n $current ]] || { echo "dco_freq: no supply current for band $band fine $fine" >&2; exit 1; }
    power=$(awk -v i="$current" -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.6e", -i * v }')
    freq=$(awk -v f="$freq" 'BEGIN { printf "%.10e", f }')
    echo "$band,$fine,$from,$to,$freq,$power" >> "$work/points.csv"
    echo "$band $fine $freq"
  done < "$work/ring_points.txt"
fi

# OPEN PLATES
# Highest and lowest voltage of the plates whose switch is open, over each point's window.
if [[ -n $plates ]]; then
  [[ -s $work/plates.txt ]] || { echo "dco_freq: no plate waveform in $work" >&2; exit 1; }
  awk 'FILENAME == ARGV[1] { band[$1] = $2; fine[$1] = $3; from[$1] = $5; to[$1] = $6; n = $1 + 1; next }
    FNR == 1 { next }
    {
      for (k = 0; k < n; k++) {
        if ($1 < from[k] || $1 > to[k]) continue
        for (bit = 0; bit < 6; bit++) {
          if (int(band[k] / 2 ^ bit) % 2) continue
          for (node = 0; node < 5; node++) {
            v = $(2 + 5 * bit + node)
            if (!((k) in high) || v > high[k]) high[k] = v
            if (!((k) in low) || v < low[k]) low[k] = v
          }
        }
      }
    }
    END {
      print "band,fine,plate_max_v,plate_min_v"
      for (k = 0; k < n; k++) if (k in high) printf "%d,%d,%.5f,%.5f\n", band[k], fine[k], high[k], low[k]
    }' "$work/schedule.txt" "$work/plates.txt" > "$work/plates.csv"
fi
