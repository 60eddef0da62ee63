# Command benches: a note inside a printed line

## Symptom

One of the 24 runs of bench model failed in a clean-clone run with "unreadable line in fit.log: 'fit dac 0 2.37756 0.0503441 2.35543 0.Note: Starting dynamic gmin stepping'". The same seed passed when run again.

## Cause

The command benches run ngspice with stdout and stderr into one log. ngspice writes its notes on stderr at once, while stdout into a file is block-buffered, so a note can land anywhere in a line that the control section printed. Here a DC analysis after the echo needed gmin stepping at the moment the buffer was flushed. signoff's own deck runs line-buffer stdout, which is why only the command benches showed it.

## Fix

model.sh, offset_null.sh and stability.sh run ngspice under `stdbuf -oL`, as signoff does, so every printed line reaches the log whole.
