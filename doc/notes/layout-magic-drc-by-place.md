# Core layout: Magic DRC counted by place

`make layout` runs Magic's full rules (drc style drc(full)) on the core's GDS ahead of the kit's KLayout deck, which is the sign-off check. scripts/core_magic_drc.tcl checks the whole core, then every child cell alone, and writes the error boxes and the cell instances to build/layout/magic_drc.txt. scripts/magic_drc_places.py then counts a box as the kit's when it lies inside kit cell instances and every part of it is an error of that cell checked alone, at the same place. Every other box is the core's own, including one inside a kit cell's area that the cell alone does not have.

The step fails on any error in the core's own drawing. It also fails when it cannot count, for example on a missing or unfinished dump, an unreadable line, a child cell that is neither a kit cell nor a generator cell, or an instance that is rotated or mirrored (only orientation 0 is handled). We gate the own count at zero because it is zero today and the test is exact, so a kit error can only be counted as the core's by reaching beyond what the cell does alone. The KLayout deck still gates the whole layout.

## What Magic reports

These are the counts of the current layout, from `make layout`:

| place | rule | boxes |
|---|---|---|
| npn13G2, from sg13g2_pr.gds | CntB.h1 | 928 |
| npn13G2 | LU.d | 779 |
| brr_cmim, from the cap_cmim generator | Slt.c | 4 |
| brr_cmim | MIM.e | 4 |
| own drawing | all rules | 0 |

The 1715 boxes are those that `drc listall why` lists, with one repeated Slt.c box dropped. Magic's own total, printed as magic_drc_error_tiles, is 1711 because it leaves the Slt.c boxes out. Checked alone, the other generator cells have errors too (M2.d on the 0.45 um switch cells, LU.a and LU.b on every MOS cell). None of these shows up in place, because the core adds the metal and the taps.

## Why the kit-cell errors are not the core's

The kit's npn13G2 draws its substrate ring as Activ and pSD with no contact on it, so Magic reads the ring as psubdiff without a tie contact. Magic's LU.d (the cifmaxwidth rule on tap_far_from_tap_contact in ihp-sg13g2-drc.tech, which flags tie diffusion more than 6 um from a tie contact) therefore flags the whole ring, in 4 boxes per cell. In the arrays the rings of neighbouring cells overlap, and Magic merges the top and bottom ring pieces of each row into one box that runs the length of the row. There are 31 of these long boxes: 27 in the 26-row array of Q1, Q2 and the dummies, and 2 each in the Q3/Q4 and Q5 rows. They run past the outline of any single cell, so read by location alone they are easily taken for the tap strips above the array, but they lie on the npn rings. The kit's deck gives LU.d as the extension of an NWell tie beyond Cont and LU.d1 as the same for a substrate tie, 6 um each (libs.tech/klayout/tech/drc/docs/extra_rules.md). In sg13g2_maximal.drc, LU.d1 checks PWell_Tie_wo_varicap_abut, which leaves out BJT_ring, so the npn ring is exempt there by design. The layout rules PDF in libs.doc was not read, since no PDF text tool is installed here.

CntB.h1 flags two 0.01 um slivers per cell where the npn's Metal1 falls short of the 0.05 um enclosure of its ContBar. The core's Metal1 row lines cover the upper one in 668 of the 720 cells. The kit's deck checks CntB.h1 on `contbar.not(npn13g2)` in 5_15_contbar.drc, which exempts the npn's ContBar.

The MIM generator's cell has Slt.c and MIM.e when checked alone. Magic's Slt.c is a plain maximum width on metal6, while the kit's deck takes MIM out of the TopMetal1 slit check (sltc_TM1 is TopMetal1 not Recog, MIM or pad). Magic's MIM.e treats as unrelated any metal6 that it does not see joined to a MiM contact, and read from GDS that includes the top plate over the cap. The deck's MIM.e is a separation check between TopMetal1 and MIM, which does not flag a plate that lies over the cap.

## Own geometry

Magic finds no error in the core's own drawing, so layout/brr_core.tcl was not changed. The substrate tap strips between the NMOS carry their tie contact (hvpsc) along their whole length, as does the well tap of the load pair, so LU.d finds nothing there.

To check that own errors are caught, we added two trial shapes in a copy of the tree. The first was a 14 um substrate tie with its contact at one end, and the second a 0.1 um Metal1 strip inside the corner npn13G2. The step counted LU.d, M1.a and M1.d as own, listed their places in build/layout/magic_drc_own.txt and failed. The kit counts did not change.
