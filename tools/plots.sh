#!/bin/bash
# Writes the datasheet's plots from the runs that signoff sim leaves under build/signoff.
#   tools/plots.sh tuning [TT SS_HOT FF_COLD]   DCO tuning curves from the dco bench's tuning.csv
#   tools/plots.sh lock [TABLE]                  lock transient from the loop bench's loop_table.txt
#   tools/plots.sh phase-noise [FIT [PNG]]       the model's phase noise at tt by source, from the model bench's fit
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
# Plots go to build/plots unless PLOTS_OUT names another folder (doc/plots replaces the
# committed ones).
out=${PLOTS_OUT:-$root/build/plots}
mkdir -p "$out"

# tuning [TT_CSV SS_HOT_CSV FF_COLD_CSV]: tuning.csv of the dco bench at each corner
tuning() {
  local tt=${1:-} ss_hot=${2:-} ff_cold=${3:-} file
  [ -n "$tt" ] || tt=$root/build/signoff/nosgear.sim.dco/spec/dco/tt/tuning.csv
  [ -n "$ss_hot" ] || ss_hot=$root/build/signoff/nosgear.sim.dco/spec/dco/ss_hot/tuning.csv
  [ -n "$ff_cold" ] || ff_cold=$root/build/signoff/nosgear.sim.dco/spec/dco/ff_cold/tuning.csv
  for file in "$tt" "$ss_hot" "$ff_cold"; do
    [ -s "$file" ] || { echo "no tuning table at $file" >&2; exit 1; }
  done
  gnuplot -e "tt='$tt'; ss_hot='$ss_hot'; ff_cold='$ff_cold'; out='$out/dco_tuning.png'" "$root/tools/dco_tuning.gp"
}

# lock [TABLE]: loop_table.txt of the loop bench at tt
lock() {
  local table=${1:-$root/build/signoff/nosgear.sim.loop/spec/loop/tt/loop_table.txt}
  [ -s "$table" ] || { echo "no loop table at $table" >&2; exit 1; }
  gnuplot -e "table='$table'; out='$out/lock_transient_tt.png'" "$root/tools/lock_transient.gp"
}

# phase-noise [FIT [PNG]]: one jitter run of the model for each noise source alone, one with every
# source, and one without noise, whose spectrum is the sigma-delta's and the limit cycle's
phase_noise() {
  local fit=${1:-$root/build/signoff/nosgear.sim.model/spec/model/tt/fit.txt} png=${2:-$out/phase_noise_tt.png}
  local model=$root/build/bin/nosgear_model source name figure value files titles keys
  [ -s "$fit" ] || { echo "no fit at $fit" >&2; exit 1; }
  [ -x "$model" ] || { echo "$model is missing (run make)" >&2; exit 1; }
  grep -q '^dco_noise ' "$fit" || { echo "$fit has no noise lines" >&2; exit 1; }
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT     # global, so that the trap still sees it

  files=
  titles=
  for source in all none $(awk '$1 == "dco_noise" { print $2 }' "$fit") reference detector; do
    case $source in
      all) keys=(noise=1); name="every source"; figure=rj_ps ;;
      none) keys=(noise=0); name="no noise: sigma-delta and limit cycle, deterministic"; figure=deterministic_ps ;;
      *) keys=(noise_only="$source"); name=$source; figure=rj_ps ;;
    esac
    "$model" "$fit" jitter n=16 seed=1 "${keys[@]}" curve="$work/$source.txt" > "$work/$source.out" ||
      { echo "model run for $source failed" >&2; exit 1; }
    value=$(awk -v key="$figure" '$1 == key && $2 == "=" { print $3 }' "$work/$source.out")
    [ -n "$value" ] || { echo "no $figure in the run for $source" >&2; exit 1; }

    # Mean of the density in bins of a twentieth of a decade
    awk '!/^#/ && $1 > 0 {
        bin = int(20 * log($1) / log(10))
        sum[bin] += 10 ^ ($2 / 10); f[bin] += $1; count[bin]++
      }
      END { for (bin in sum) printf "%.6g %.3f\n", f[bin] / count[bin], 10 * log(sum[bin] / count[bin]) / log(10) }' \
      "$work/$source.txt" | sort -g > "$work/$source.dat"
    files="$files $work/$source.dat"
    titles="$titles \"$name, $(printf '%.2f' "$value") ps rms 1 to 125 MHz\""
  done
  gnuplot -e "files='$files'; titles='$titles'; out='$png'" "$root/tools/phase_noise.gp"
}

case "${1:-}" in
  tuning) shift; tuning "$@" ;;
  lock) shift; lock "$@" ;;
  phase-noise) shift; phase_noise "$@" ;;
  *) echo "usage: tools/plots.sh tuning|lock|phase-noise" >&2; exit 2 ;;
esac
