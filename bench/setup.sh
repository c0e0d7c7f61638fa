# Sourced by every bench script: the environment that signoff hands a bench, the measurement
# tool, and the ngspice start-up file of the run folder.

bench_name=$(basename "${BASH_SOURCE[1]:-bench}" .sh)
root=${root:-$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)}
nosmeas=$root/build/bin/nosmeas

bench_fail() { echo "$bench_name: $*" >&2; exit 1; }

# ENVIRONMENT
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT; do
  [[ -n ${!name:-} ]] || bench_fail "$name is not set"
done
[[ -r $SIGNOFF_HEADER && -r $SIGNOFF_NETLIST ]] || bench_fail "header or netlist unreadable"
[[ -x $nosmeas ]] || bench_fail "$nosmeas is missing (run make)"
osdi_model=$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
[[ -r $osdi_model ]] || bench_fail "$osdi_model is missing"
command -v ngspice > /dev/null || bench_fail "ngspice is not on PATH"

# spiceinit DIR: one thread a run, the kit's BSIM-CMG model.
spiceinit() {
  mkdir -p "$1"
  cat > "$1/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=15
osdi $osdi_model
INIT
}
