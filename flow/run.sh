#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
orfs=$work/orfs
config=$root/flow/config.mk
design=$(sed -n 's/^export DESIGN_NAME = //p' "$config")
results=$orfs/results/sky130hd/$design/base
[ -n "$design" ] || { echo "flow: no DESIGN_NAME in $config" >&2; exit 1; }

for tool in make yosys openroad sta python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
for variable in FLOW_HOME PDK_ROOT; do
    [ -n "${!variable:-}" ] || { echo "flow: $variable is not set" >&2; exit 1; }
done

orfs_make() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$orfs" FLOW_VARIANT=base NUM_CORES=2 "$@"
}

# stock flow, from a clean run directory
rm -rf "$orfs"
mkdir -p "$orfs"
TIMEFORMAT='%R %U %S'
if ! { time orfs_make >"$orfs/flow.log" 2>&1; } 2>"$work/flow_time.txt"; then
    tail -n 30 "$orfs/flow.log" >&2
    echo "flow: the stock flow failed, see $orfs/flow.log" >&2
    exit 1
fi
read -r wall user system <"$work/flow_time.txt"
echo "flow took $wall s of wall time and $(awk "BEGIN {print $user + $system}") s of CPU"

# sign-off timing, one corner a session, and the leakage at the hot fast Liberty
for corner in slow fast leakage; do
    name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$(orfs_make -s "print-$name" | sed -n "s/^$name: //p")
    [ -f "$liberty" ] || { echo "flow: no Liberty for the $corner corner" >&2; exit 1; }
    FLOW_LIBERTY=$liberty FLOW_NETLIST=$results/6_final.v FLOW_SPEF=$results/6_final.spef \
        FLOW_SDC=$root/flow/constraint.sdc FLOW_DESIGN=$design \
        sta -no_init -no_splash -exit "$root/flow/timing.tcl" >"$work/timing_$corner.rpt" 2>&1 || {
        tail -n 20 "$work/timing_$corner.rpt" >&2
        echo "flow: OpenSTA failed at the $corner corner" >&2
        exit 1
    }
done

python3 "$root/benches/flow_figures.py" --design "$design" "$orfs" "$work"
