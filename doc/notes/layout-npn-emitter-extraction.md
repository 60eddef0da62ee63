# Core layout: npn13G2 emitters left open by Magic

## Symptom

The first flat extraction of the core listed every npn13G2 with its emitter on a node of its own (`npn13G2_9/a_n7_n90#`), in lower case, with we=0.9u and le=70n on the first device only. netgen could not merge Q1 into one parallel device, and the 104 dummies, the two PMOS dummies and the twelve resistor dummies stayed in as extra devices.

## Cause

In Magic's SG13G2 technology the emitter window of the kit cell is read as the type gec, which is not declared as a contact, so it never joins the emitter Metal1 above it. The same device line maps the window's width to we and its length to le, which exchanges them. netgen keeps devices whose terminals all sit on one net unless told otherwise.

## Fix

scripts/core_extract.tcl appends a merge of the emitter node and the emitter Metal1 node to npn13G2.ext, and swaps the width and length names, before ext2spice runs. scripts/lvs_mend.py then restores the kit's name npn13G2, drops le and we (the kit cell has one size), and for LVS removes the devices whose terminals are all on one net. After that the extraction matches netlist/brr_core.spice uniquely, with 720 bipolars found and 118 dummies dropped.
