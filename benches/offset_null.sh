#!/bin/sh
# Planted load-pair offsets: brr_cal's code in the whole circuit against the DC search.
set -e
root=$(pwd)
cd "$SIGNOFF_DIR"

vvp="$root/build/rtl/brr_cal_cosim.vvp"
if [ ! -f "$vvp" ]; then
    echo "offset_null: $vvp is missing, make rtl builds it" >&2
    exit 1
fi
ln -sf "$vvp" cosim.vvp
[ "$SIGNOFF_HEADER" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice

# stdcell buffers for the transient, unless the netlist brings them
stdcell="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
if grep -qi '^\.subckt sg13g2_buf_1 ' "$SIGNOFF_NETLIST"; then
    stdcell=""
fi

# case, drain net of the widened unit, width factor
# One unit in 4 widened by 4 to 8% moves the DC search by about 8 or 14 codes
# from 16, a quarter and a half of the range. B answers a little more strongly
# than A, so its factors are smaller. b_near, about 4 codes from 16, is the case
# that a first round taken before VREF has settled gets wrong: its MSB is decided
# on a few millivolts.
cases="a_quarter:la:1.05 a_half:la:1.08 b_quarter:lb:1.04 b_half:lb:1.065 b_near:lb:1.015"

# transient sets: deck prefix and controller clock (Hz)
clocks="tran:1e6 tran_fast_clock:1.25e6"

# brr_cal raises ready on the 160th rising edge after the one that first samples
# bias_ok high. The budget gives bias_ok by 40 us, and 3 cycles cover the edge phase
# and a margin. The decks halt at ready, so the bound costs nothing in a good run.
stop_time() {
    awk -v clock="$1" 'BEGIN { printf "%.5gu", 1e6*(40e-6 + 163/clock) }'
}

for entry in $cases; do
    name=${entry%%:*}
    rest=${entry#*:}
    side=${rest%%:*}
    factor=${rest#*:}
    python3 "$root/benches/offset_null.py" "$SIGNOFF_NETLIST" "$side" "$factor" > "cells_$name.spice"
    [ -z "$stdcell" ] || echo ".include $stdcell" >> "cells_$name.spice"
    sed -e "s|@CELLS@|cells_$name.spice|" -e "s|@ROOT@|$root|g" \
        "$root/benches/offset_null.dc.sp" > "dc_$name.sp"
done
names=$(for entry in $cases; do echo "${entry%%:*}"; done)

# the transients first, since they are the longest
decks=""
for run in $clocks; do
    prefix=${run%%:*}
    clock=${run#*:}
    for name in $names; do
        sed -e "s|@CELLS@|cells_$name.spice|" -e "s|@ROOT@|$root|g" -e "s|@CLOCK@|$clock|" \
            -e "s|@TSTOP@|$(stop_time "$clock")|" \
            "$root/benches/offset_null.tran.sp" > "${prefix}_$name.sp"
        decks="$decks ${prefix}_$name"
    done
done
for name in $names; do
    decks="$decks dc_$name"
done

# four simulations at a time
for deck in $decks; do echo "$deck"; done | xargs -n 1 -P 4 sh -c \
    'stdbuf -oL ngspice -b "$1.sp" > "$1.log" 2>&1 || { echo "offset_null: ngspice failed on $1.sp" >&2; exit 1; }' \
    deck || exit 1

python3 "$root/benches/offset_null_gap.py" $names
