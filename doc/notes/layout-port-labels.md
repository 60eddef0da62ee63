# Core layout: ports lost and gained through GDS

## Symptom

The first layout carried its port labels as points, and the extracted subcircuit had no ports at all. With labels drawn over an area, every label of the top cell, inner nets such as tail and b1 included, came back as a port, and netgen failed pin matching.

## Cause

Magic writes a pin shape (Metal4 50/2) only for a port label with an area. Reading the GDS back, it makes a port of every label that covers an area, whatever its layer purpose.

## Fix

Ports are drawn as area labels in the order of the subcircuit, and the inner nets as area labels too, so that the extracted netlist keeps their names (tail, b1, b2, n4 and the rest). scripts/lvs_mend.py rewrites the subcircuit line with the ports of netlist/brr_core.spice, and fails if any of them is not labelled. signoff's own extraction keeps only the schematic's ports as well.
