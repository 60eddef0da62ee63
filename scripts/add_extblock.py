"""Adds EXTBlock (111/0) to the rppd cells that Magic wrote, since Magic leaves it out."""
import sys

import klayout.db as db

# strip pitch of layout/brr_core.tcl (rpitch)
PITCH_UM = 1.6

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
extblock = layout.layer(111, 0)

# The block goes into the resistor cell, where Magic and the kit's decks both look for
# it. It reaches half a pitch across the strip, so that neighbours abut instead of
# leaving a gap under the EXTBlock space, and 0.18 um past the poly along it, as the
# kit's own rppd does.
half = int(round(PITCH_UM * 500 / (layout.dbu * 1000)))
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    resistor = db.Region(cell.shapes(poly)).interacting(db.Region(cell.shapes(body)))
    if resistor.is_empty():
        continue
    extent = resistor.bbox()
    centre = extent.center().x
    cell.shapes(extblock).insert(db.Box(centre - half, extent.bottom - 180, centre + half, extent.top + 180))
    count += 1

if count == 0:
    sys.exit(f"{source}: no rppd cell found")
layout.write(target)
print(f"EXTBlock added to {count} rppd cell(s)")
