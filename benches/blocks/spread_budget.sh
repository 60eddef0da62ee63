#!/bin/sh
# VREF spread by source: one run for each group of devices, mismatch on that group only.
set -e
root=$(pwd)
cd "$SIGNOFF_DIR"
[ "$SIGNOFF_HEADER" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice

# figures are printed once every group has run, so a failed run leaves none
figures=""

# group, with (1) or without (0) the offset search
for entry in all:1 load_dac:1 pair_q1q2:0 q4_q5:0 resistors:0 rest:0; do
    group=${entry%%:*}
    search=${entry#*:}
    python3 "$root/benches/blocks/spread_budget.py" "$SIGNOFF_NETLIST" "$group" > "cells_$group.spice" 2> "cells_$group.log" \
        || { cat "cells_$group.log" >&2; exit 1; }
    sed -e "s|@CELLS@|cells_$group.spice|" -e "s|@SEARCH@|$search|" \
        "$root/benches/blocks/spread_budget.sp" > "run_$group.sp"
    ngspice -b "run_$group.sp" > "run_$group.log" 2>&1 || { cat "run_$group.log" >&2; exit 1; }
    if grep -q '^Error' "run_$group.log"; then
        grep '^Error' "run_$group.log" >&2
        exit 1
    fi
    before=$(sed -n 's/^vref_before_v = \([-0-9.e+]*\)$/\1/p' "run_$group.log")
    [ -n "$before" ] || { echo "spread_budget: no VREF for $group" >&2; exit 1; }
    figures="$figures
vref_${group}_v = $before"
    if [ "$search" = 1 ]; then
        after=$(sed -n 's/^vref_after_v = \([-0-9.e+]*\)$/\1/p' "run_$group.log")
        code=$(sed -n 's/^code = \([0-9]*\)$/\1/p' "run_$group.log")
        swap=$(sed -n 's/^swap_before_mv = \([-0-9.e+]*\)$/\1/p' "run_$group.log")
        [ -n "$after" ] && [ -n "$code" ] && [ -n "$swap" ] \
            || { echo "spread_budget: no search result for $group" >&2; exit 1; }
        figures="$figures
vref_${group}_after_v = $after
code_${group} = $code
swap_${group}_mv = $swap"
    fi
done
echo "${figures#?}"
