#!/usr/bin/env bash
# usage: doc/review/run.sh DECK CORNER TEMP NETLIST_DIR
set -euo pipefail

if [ $# -ne 4 ]; then
    echo "usage: $0 DECK CORNER TEMP NETLIST_DIR" >&2
    exit 2
fi
deck=$(realpath "$1")
corner=$2
temp=$3
netlists=$(realpath "$4")
pdk=${PDK_ROOT:-/opt/pdk}
models=$pdk/sky130A/libs.tech/combined

# resistor and capacitor corner
case $corner in
    ff) passives=low ;;
    ss) passives=high ;;
    tt|sf|fs) passives=nom ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

scratch=$(mktemp -d /tmp/review.XXXXXX)
cp "$netlists"/*.spice "$scratch"/
# hsa as in the kit's own spinit, so nf and W are read the way the models expect
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$scratch/.spiceinit"

# Load the continuous model files directly rather than a .lib section of
# sky130.lib.spice, whose sections pull in many more files and load slowly.
{
    head -n 1 "$deck"
    echo ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    echo ".include $models/continuous/parameters_fet_$corner.spice"
    echo ".include $models/continuous/parameters_res_$passives.spice"
    echo ".include $models/continuous/parameters_cap_$passives.spice"
    for part in models_global models_fet models_resistors models_capacitors; do
        echo ".include $models/continuous/$part.spice"
    done
    echo ".include $models/rescap/sky130_fd_pr__model__res.model.spice"
    echo ".temp $temp"
    for netlist in "$scratch"/*.spice; do
        echo ".include $netlist"
    done
    tail -n +2 "$deck"
} > "$scratch/run.sp"

cd "$scratch"
if ! OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1; then
    echo "ngspice failed, see $scratch/run.log" >&2
    exit 1
fi
if grep -qiE "error|not available" run.log; then
    echo "ngspice reported an error, see $scratch/run.log" >&2
    exit 1
fi
grep -E '^[a-z_()/ ]+ = ' run.log || true
echo "log: $scratch/run.log"
