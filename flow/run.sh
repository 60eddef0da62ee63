#!/bin/sh
# brr_cal through ORFS on ihp-sg13g2, timed at the slow and fast corners
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS flow"
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null 2>&1 || fail "missing tool: $tool"
done
platform=$FLOW_HOME/platforms/ihp-sg13g2

# run-time copy of the design
mkdir -p "$work"
rm -rf "$work/design" "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir "$work/design"
cp "$root"/flow/brr_cal/* "$root/rtl/brr_cal.sv" "$work/design/"

# flow
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/design/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    fail "the ORFS flow failed, see $work/flow.log"
}
results=$work/results/ihp-sg13g2/brr_cal/base
logs=$work/logs/ihp-sg13g2/brr_cal/base
for file in "$results/6_final.odb" "$results/6_final.gds" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "the flow left no $file"
done

# timing, one corner a session
# Capacitance goes to the spread of the kit's max and min extraction rules,
# 12% each way, as sign-off takes it.
for corner in slow fast; do
    case $corner in
        slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib scale=1.12 ;;
        fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib scale=0.88 ;;
    esac
    LIBERTY=$platform/lib/$liberty SPEF_SCALE=$scale ODB=$results/6_final.odb \
        TECH_LEF=$platform/lef/sg13g2_tech.lef RCX_RULES=$platform/IHP_rcx_patterns.rules \
        SDC=$work/design/constraint.sdc SPEF=$work/$corner.spef \
        openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 ||
        fail "timing at the $corner corner failed, see $work/timing_$corner.log"
done

# figures
python3 "$root/flow/figures.py" "$work/timing_slow.log" "$work/timing_fast.log" "$logs/5_2_route.json"
