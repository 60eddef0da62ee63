#!/bin/sh
# Loop gains of the whole reference, run on an open copy of brr_reference.
set -e
root=$(pwd)
cd "$SIGNOFF_DIR"

# open copy of the reference
# The chain top of the core and both sides of isense become ports, so the probes sit
# outside. The local loop closes through chain, the global one through isense.
sed -e 's/^\.subckt brr_reference /.subckt brr_reference_open chain isense isense_amp /' \
    -e 's/^\.ends brr_reference$/.ends brr_reference_open/' \
    -e 's/^Xamp vdd vss isense vref /Xamp vdd vss isense_amp vref /' \
    -e 's/^Xcore vref vref vss isense /Xcore vref chain vss isense /' "$root/netlist/brr_reference.spice" > open.spice
opened=$(grep -c '^Xamp vdd vss isense_amp \|^Xcore vref chain vss isense ' open.spice || true)
if [ "$opened" -ne 2 ]; then
    echo "stability: expected 2 opened lines in brr_reference, found $opened" >&2
    exit 1
fi

cat "$SIGNOFF_NETLIST" "$root/benches/brr_search_drive.spice" "$root/benches/brr_nodeset.spice" \
    "$root/benches/brr_hold_keepers.spice" >> open.spice
[ "$SIGNOFF_HEADER" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
cp "$root/benches/brr_search.spice" search.spice
cp "$root/benches/stability.sp" loop.sp

stdbuf -oL ngspice -b loop.sp > loop.log 2>&1 || { cat loop.log >&2; exit 1; }
grep ' = ' loop.log | grep -v '^Doing\|^No\.' || true
grep -q '^phase_margin_deg = [-0-9]' loop.log
grep -q '^global_gain_db = [-0-9]' loop.log
