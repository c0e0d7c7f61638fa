#!/bin/bash
# Checks bench/mismatch.sh: fixed draws for a fixed seed, seed 0, the sigma rule and the refusals.
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
writer=$root/bench/mismatch.sh
cases=$root/tests/cases
scratch=${1:-$root/build/mismatch}
mkdir -p "$scratch"
passed=0
failed=0

check() {
  local name=$1
  shift
  if "$@" > "$scratch/output.txt" 2>&1; then
    passed=$((passed + 1))
    echo "ok   $name"
  else
    failed=$((failed + 1))
    echo "FAIL $name"
    sed 's/^/     /' "$scratch/output.txt"
  fi
}

# FIXED DRAWS
same_as_stored() {
  "$writer" 3 "$scratch/draws3.txt" pair < "$cases/mismatch_cells.sp" > "$scratch/seed3.sp" &&
    diff <(tail -n +2 "$cases/mismatch_cells_seed3.sp") "$scratch/seed3.sp"
}
check "seed 3 gives the stored offsets, on the listed cell only" same_as_stored

seed_zero() {
  "$writer" 0 "$scratch/draws0.txt" pair < "$cases/mismatch_cells.sp" > "$scratch/seed0.sp" &&
    [[ $(grep -c 'delvtrand=0.00000000' "$scratch/seed0.sp") == 3 ]] &&
    [[ $(grep -c delvtrand "$scratch/seed0.sp") == 3 ]]
}
check "seed 0 gives every device of the cell delvtrand=0" seed_zero

# SIGMA RULE
# 20 seeds of 500 four-fin devices: the offsets times sqrt(4) / 20 mV must have a mean within
# 0.05 of 0 and a standard deviation within 0.05 of 1 (10000 draws, standard error 0.01).
sigma_rule() {
  {
    echo ".subckt many a vss"
    for i in $(seq 1 500); do echo "Nd$i a a vss vss nmos_lvt l=20n nfin=4"; done
    echo ".ends many"
  } > "$scratch/many.sp"
  : > "$scratch/all_draws.txt"
  for seed in $(seq 1 20); do
    "$writer" "$seed" "$scratch/draws.txt" many < "$scratch/many.sp" > /dev/null || return 1
    cat "$scratch/draws.txt" >> "$scratch/all_draws.txt"
  done
  awk '{ z = $4 * sqrt($3) / 0.02; s += z; q += z * z; n++ }
    END { m = s / n; sd = sqrt(q / n - m * m); print "n", n, "mean", m, "sd", sd
      exit !(n == 10000 && m > -0.05 && m < 0.05 && sd > 0.95 && sd < 1.05) }' "$scratch/all_draws.txt"
}
check "offsets follow 20 mV over the square root of the fins" sigma_rule

distinct_seeds() {
  "$writer" 1 "$scratch/a.txt" many < "$scratch/many.sp" > /dev/null &&
    "$writer" 2 "$scratch/b.txt" many < "$scratch/many.sp" > /dev/null &&
    ! cmp -s "$scratch/a.txt" "$scratch/b.txt"
}
check "seeds 1 and 2 draw differently" distinct_seeds

# REFUSALS
refuses() {
  local text=$1
  printf '.subckt bad a vss\n%s\n.ends bad\n' "$text" > "$scratch/bad.sp"
  ! "$writer" 1 "$scratch/bad_draws.txt" bad < "$scratch/bad.sp" > /dev/null 2>&1
}
check "a device without nfin is refused" refuses "Nd a a vss vss nmos_lvt l=20n"
check "a device with an nfin expression is refused" refuses "Nd a a vss vss nmos_lvt l=20n nfin={fins}"
check "a device that already has delvtrand is refused" refuses "Nd a a vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01"
check "a cell missing from the netlist is refused" \
  bash -c "! '$writer' 1 '$scratch/x.txt' nothere < '$cases/mismatch_cells.sp' > /dev/null 2>&1"

echo "$passed passed, $failed failed"
(( failed == 0 ))
