# Core layout: EXTBlock for the rppd strips

## Symptom

Magic writes rppd without EXTBlock (111/0). With EXTBlock added as one merged shape in the top cell the KLayout deck passed, but Magic read the GDS back without a single rppd, so LVS saw 247 resistors missing. Drawn 0.2 um past each strip inside the resistor cell, it gave 508 EXTB.b errors instead.

## Cause

Magic's GDS input recognises a p+ poly resistor only where poly, SalBlock, pSD and EXTBlock overlap within one cell, so a block drawn in the parent is ignored. The strips sit at a 1.6 um pitch, which leaves 0.2 um between the blocks of neighbouring strips, under the EXTBlock space.

## Fix

scripts/add_extblock.py puts the block into the rppd cell, half a pitch wide on each side of the strip and 0.18 um past the poly along it. Neighbouring blocks abut and merge, the deck is clean, and Magic finds all 259 strips, the 12 dummies included.
