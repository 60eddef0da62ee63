#!/bin/sh
# Fit of the real-number model from the transistors, and its search against theirs.
set -e
root=$(pwd)
cd "$SIGNOFF_DIR"

[ "$SIGNOFF_HEADER" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
[ "$SIGNOFF_NETLIST" -ef cells.spice ] || cp "$SIGNOFF_NETLIST" cells.spice

temps=$(python3 "$root/benches/model_fit.py" --temps "$SIGNOFF_TEMP")
for deck in fit cmp start; do
    sed -e "s|@ROOT@|$root|g" -e "s|@TEMPS@|$temps|" "$root/benches/model_$deck.sp" > "$deck.sp"
done

# block runs
# stdout line-buffered, so that a note on stderr cannot land inside a printed line
for deck in fit cmp start; do
    stdbuf -oL ngspice -b "$deck.sp" > "$deck.log" 2>&1 || { echo "model: ngspice failed on $deck.sp, see $deck.log" >&2; exit 1; }
done

python3 "$root/benches/model_fit.py" --root "$root" fit.log cmp.log start.log
