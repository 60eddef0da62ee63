# Core layout: whole-net diffusion on single MOS terminals

## Symptom

With the shorted dummies gone and selft=0 on the bipolars, the extracted core still stalled in gmin stepping at the slow corner (ss, 2.97 V, 0 C) for more than 2 CPU minutes, where the schematic steps through in 6 s. The extracted swap switch between x and lb showed ad=0.71 nm2 and pd=5.9 mm on a 1u/0.45u device, and a PMOS of the load pair ad=84 um2.

## Cause

Magic sums the diffusion of a whole net and gives it to one terminal of one device. On x that sum holds the collectors of the 512 Q1 devices, on vref the well tap strip, on n4 the Q4 collectors, so a few switches carried junctions hundreds of times their size while the devices beside them got zero.

## Fix

Every MOS in the core is a one-finger generator cell with its own source and drain, 0.34 um long. For simulation scripts/lvs_mend.py sets as, ad, ps and pd of each MOS from its width to that drawn diffusion (0.34 um times w, 2 w + 0.68 um), which are the values Magic reports for the devices whose nets hold nothing else. The slow corner then converges in seconds at 2.369 V, as the schematic does, still through the short gmin stepping that the schematic needs there too.
