"""Mends Magic's flat extraction of brr_core for netgen (--lvs) or simulation.

Magic names the kit's npn13G2 in lower case and gives its emitter width and length
even after the extraction script has exchanged them back. The kit cell has one size,
so they are dropped. Devices with every terminal on one net, the shorted dummies, are
dropped too, as the sign-off LVS drops them. They carry no current, and left in the
simulated netlist their floating inner nodes sent the operating point into minutes of
gmin stepping. For simulation each npn13G2 takes selft=0 as in the schematic, and
each MOS pre_layout=0, since its parasitics are now extracted. Magic gives the whole
diffusion of a net to one terminal, the collectors of the 512 Q1 devices on x and the
well tap on vref included, which left junctions of up to 0.7 nm2 on single switches
and stalled the slow corner. Every MOS of the core is a generator cell with one finger
and its own source and drain, 0.34 um long, so as, ad, ps and pd are set from w to
what that drawn diffusion gives. Magic reads every
label of the GDS as a port, so the subcircuit line takes the schematic's ports.
Magic writes the coupling capacitors in another order on every run, which moves the
last digits of every transient; they are written sorted by their two nets, renumbered,
so that one layout gives one netlist (doc/notes/transient-stall-power-edges.md).
"""
import argparse
import re
import sys

# source and drain length of the one-finger generator cells
SD_LENGTH_UM = 0.34

parser = argparse.ArgumentParser()
parser.add_argument("source")
parser.add_argument("target")
parser.add_argument("--lvs", action="store_true")
parser.add_argument("--ports", required=True, help="schematic with the .subckt line")
args = parser.parse_args()

schematic = open(args.ports).read().replace("\n+", " ")
header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", schematic, re.MULTILINE | re.IGNORECASE)
name, ports = header.group(1), header.group(2).split()

lines = open(args.source).read().replace("\n+", " ").splitlines()
kept = []
capacitors = []
dummies = 0
bipolars = 0
for line in lines:
    if line.lower().startswith(".subckt"):
        labels = line.split()[2:]
        missing = [port for port in ports if port not in labels]
        if missing:
            sys.exit(f"{args.source}: ports {' '.join(missing)} are not labelled")
        line = " ".join([".subckt", name] + ports)
    if line.startswith("C"):
        # C<n> <net> <net> <value> [comment]: placed at the first one, sorted below
        words = line.split()
        if len(words) < 4:
            sys.exit(f"{args.source}: capacitor line without two nets and a value: {line}")
        if not capacitors:
            kept.append(None)
        capacitors.append(sorted(words[1:3]) + words[3:])
        continue
    if line.startswith("X"):
        words = line.split()
        pins = [word for word in words[1:] if "=" not in word]
        model = pins.pop()
        if len(set(pins)) == 1:
            dummies += 1
            continue
        if model == "npn13g2":
            bipolars += 1
            words = [word for word in words if not re.match(r"(we|le)=", word)]
            words[words.index("npn13g2")] = "npn13G2"
            if not args.lvs:
                words.append("selft=0")
        elif model.startswith("sg13_") and not args.lvs:
            width = float(next(word for word in words if word.startswith("w="))[2:].rstrip("u"))
            area = f"{SD_LENGTH_UM * width:.4g}p"
            perimeter = f"{2 * width + 2 * SD_LENGTH_UM:.4g}u"
            words = [word for word in words if not re.match(r"(as|ad|ps|pd)=", word)]
            words += [f"ad={area}", f"pd={perimeter}", f"as={area}", f"ps={perimeter}", "pre_layout=0"]
        line = " ".join(words)
    kept.append(line)

capacitors.sort()
if capacitors:
    place = kept.index(None)
    kept[place:place + 1] = [" ".join([f"C{number}"] + words) for number, words in enumerate(capacitors)]

if bipolars == 0 or dummies == 0:
    sys.exit(f"{args.source}: {bipolars} npn13G2 and {dummies} dummies, the layout has both")
open(args.target, "w").write("\n".join(kept) + "\n")
print(f"{bipolars} npn13G2 kept, {dummies} shorted dummies dropped, {len(capacitors)} capacitors sorted")
