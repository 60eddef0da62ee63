# Comparator: cmp_kickback without an operating point at typical

## Symptom

With the balance cap in the comparator, cmp_kickback stopped at typical with "Transient op failed, timestep too small" after gmin and source stepping failed. Slow and fast still ran.

## Cause

The bench starts both holds empty with .ic and opens every track switch at time 0. The balance cap's node hl then hangs on nothing but gmin (1e-15 in the comparator benches) and the off switch, and at typical Newton found no operating point for it.

## Fix

The bench starts hl empty as well, as it does the holds, which is also what the cap sees after power-up. cmp_kickback then runs at all three corners, and its figures are in doc/block_results.md.
