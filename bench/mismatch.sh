#!/bin/bash
# Copies a netlist with a threshold offset on every device of the named subcircuits:
#   bench/mismatch.sh SEED DRAWS CELL... < NETLIST > COPY
# SEED 0 gives every device delvtrand=0. DRAWS gets one "cell device nfin volts" line a device.
set -euo pipefail

if [[ $# -lt 3 || ! $1 =~ ^[0-9]+$ ]]; then
  echo "usage: mismatch.sh SEED DRAWS CELL... < NETLIST > COPY" >&2
  exit 2
fi
seed=$1
draws=$2
shift 2

# DELVTRAND
# A one-device operating point on the kit's TT cards (nmos_slvt and pmos_slvt, one fin) gave
# vth 0.2312 V and -0.2055 V, and 0.2112 V and -0.1855 V with delvtrand=0.02: a positive value
# lowers |Vt| of either type by exactly that much.
#
# RANDOM NUMBERS
# The Park-Miller generator (16807 x mod 2^31 - 1) is exact in double arithmetic, so every awk
# on every machine draws the same sequence; Box-Muller turns two draws into one normal value.
# Seed s takes draws 10000 s to 10000 s + 9999 of the one sequence from state 1. Starting each
# seed from its own small state instead would tie the streams together (state 4 gives exactly
# twice the draws of state 2, modulo the period).
awk -v seed="$seed" -v draws="$draws" -v cells="$*" '
function uniform() {
  if (++count > 10000) fail("more than 10000 draws for one seed")
  state = (16807 * state) % 2147483647
  return state / 2147483647
}
function normal(   u1, u2) {
  u1 = uniform()
  u2 = uniform()
  return sqrt(-2 * log(u1)) * cos(6.283185307179586 * u2)
}
function fail(message) { print "mismatch: " message > "/dev/stderr"; failed = 1; exit 1 }

BEGIN {
  printf "" > draws
  n = split(cells, list, " ")
  for (i = 1; i <= n; i++) wanted[tolower(list[i])] = 1
  state = 1
  for (i = 0; i < seed; i++) {
    count = 0
    for (k = 0; k < 10000; k++) uniform()
  }
  count = 0
}

tolower($1) == ".subckt" { cell = tolower($2); if (cell in wanted) found[cell] = 1 }

cell in wanted && /^[Nn]/ {
  if (tolower($0) ~ /delvtrand/) fail("line " NR " already sets delvtrand: " $0)
  if (!match($0, /[ \t][Nn][Ff][Ii][Nn]=[0-9.]+([ \t]|$)/)) fail("line " NR " has no numeric nfin: " $0)
  fins = substr($0, RSTART + 6, RLENGTH - 6) + 0
  if (fins <= 0) fail("line " NR " has nfin " fins)
  offset = seed == 0 ? 0 : normal() * 0.020 / sqrt(fins)
  comment = ""
  if (match($0, /[ \t]\$/)) { comment = substr($0, RSTART); $0 = substr($0, 1, RSTART - 1) }
  printf "%s delvtrand=%.8f%s\n", $0, offset, comment
  printf "%s %s %g %.8f\n", cell, $1, fins, offset > draws
  devices++
  next
}

tolower($1) == ".ends" { cell = "" }
{ print }

END {
  if (failed) exit 1
  for (c in wanted) if (!(c in found)) { print "mismatch: no subcircuit " c > "/dev/stderr"; exit 1 }
  if (devices == 0) { print "mismatch: no device in " cells > "/dev/stderr"; exit 1 }
}'
