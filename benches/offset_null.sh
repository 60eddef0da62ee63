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
# than A, so its factors are smaller.
cases="a_quarter:la:1.05 a_half:la:1.08 b_quarter:lb:1.04 b_half:lb:1.065"

# ready comes near 171 us at typical
tstop=185u

for entry in $cases; do
    name=${entry%%:*}
    rest=${entry#*:}
    side=${rest%%:*}
    factor=${rest#*:}
    python3 "$root/benches/offset_null.py" "$SIGNOFF_NETLIST" "$side" "$factor" > "cells_$name.spice"
    [ -z "$stdcell" ] || echo ".include $stdcell" >> "cells_$name.spice"
    sed -e "s|@CELLS@|cells_$name.spice|" -e "s|@ROOT@|$root|g" \
        "$root/benches/offset_null.dc.sp" > "dc_$name.sp"
    sed -e "s|@CELLS@|cells_$name.spice|" -e "s|@ROOT@|$root|g" -e "s|@TSTOP@|$tstop|" \
        "$root/benches/offset_null.tran.sp" > "tran_$name.sp"
done

# two simulations at a time
run_pair() {
    status=0
    ngspice -b "$1.sp" > "$1.log" 2>&1 &
    first=$!
    if [ -n "$2" ]; then
        ngspice -b "$2.sp" > "$2.log" 2>&1 &
        second=$!
        wait $second || { echo "offset_null: ngspice failed on $2.sp" >&2; status=1; }
    fi
    wait $first || { echo "offset_null: ngspice failed on $1.sp" >&2; status=1; }
    return $status
}

failed=0
names=$(for entry in $cases; do echo "${entry%%:*}"; done)
set -- $names
run_pair "dc_$1" "dc_$2" || failed=1
run_pair "dc_$3" "dc_$4" || failed=1
run_pair "tran_$1" "tran_$2" || failed=1
run_pair "tran_$3" "tran_$4" || failed=1

if [ $failed -ne 0 ]; then
    exit 1
fi
python3 "$root/benches/offset_null_gap.py" $names
