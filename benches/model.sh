#!/bin/sh
# Fit of the real-number model from the transistors, and its search against theirs.
set -e
root=$(pwd)
cd "$SIGNOFF_DIR"

[ "$SIGNOFF_HEADER" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
[ "$SIGNOFF_NETLIST" -ef cells.spice ] || cp "$SIGNOFF_NETLIST" cells.spice

temps=$(python3 "$root/benches/model_fit.py" --temps "$SIGNOFF_TEMP")

# block runs
# stdout line-buffered, so that a note on stderr cannot land inside a printed line.
# The start-up run takes its levels from VREF of the fit run's code 16 point, so it
# comes last.
for deck in fit cmp start; do
    vfinal=""
    if [ "$deck" = start ]; then
        vfinal=$(awk '$1 == "fit" && $2 == "base" { print $3 }' fit.log)
        [ -n "$vfinal" ] || { echo "model: fit.log has no 'fit base' line" >&2; exit 1; }
    fi
    sed -e "s|@ROOT@|$root|g" -e "s|@TEMPS@|$temps|" -e "s|@VFINAL@|$vfinal|" \
        "$root/benches/model_$deck.sp" > "$deck.sp"
    stdbuf -oL ngspice -b "$deck.sp" > "$deck.log" 2>&1 || { echo "model: ngspice failed on $deck.sp, see $deck.log" >&2; exit 1; }
done

python3 "$root/benches/model_fit.py" --root "$root" fit.log cmp.log start.log
