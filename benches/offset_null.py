#!/usr/bin/env python3
"""Copy a netlist with one load-pair unit of brr_core widened.

usage: offset_null.py NETLIST SIDE FACTOR > COPY

SIDE is the drain net of the unit (la or lb). The load units are found by their
nets (drain la or lb, gate lg, source vref, with drain and source in either
order), so the names of an extracted core do not matter. The first unit found
on SIDE gets its width times FACTOR.
"""

import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parse_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"cannot read number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(lines):
    """Join continuation lines, keeping the index of the first physical line."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            joined[-1][1].append(index)
            joined[-1][0] = joined[-1][0].rstrip("\n") + " " + line[1:]
        else:
            joined.append([line, [index]])
    return joined


def main():
    netlist, side, factor = sys.argv[1], sys.argv[2].lower(), float(sys.argv[3])
    lines = open(netlist).read().splitlines(keepends=True)

    inside = False
    units = {"la": [], "lb": []}
    for text, indices in logical_lines(lines):
        words = text.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "brr_core"
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xm" and len(words) > 4:
            # An extracted netlist may give source and drain in either order.
            drain, gate, source = (w.lower() for w in words[1:4])
            if gate == "lg" and source in units and drain == "vref":
                drain, source = source, drain
            if drain in units and gate == "lg" and source == "vref":
                units[drain].append((text, indices))

    if not units["la"] or len(units["la"]) != len(units["lb"]):
        sys.exit(f"offset_null: load units la {len(units['la'])}, lb {len(units['lb'])}")
    if side not in units:
        sys.exit(f"offset_null: side {side} is not la or lb")

    text, indices = units[side][0]
    width = re.search(r"\bw\s*=\s*(\S+)", text, re.IGNORECASE)
    if not width:
        sys.exit("offset_null: no w= on the load unit")
    new_width = parse_number(width.group(1)) * factor
    changed = text[:width.start(1)] + f"{new_width:.6e}" + text[width.end(1):]

    lines[indices[0]] = changed if changed.endswith("\n") else changed + "\n"
    for index in indices[1:]:
        lines[index] = ""
    sys.stdout.write("".join(lines))
    print(f"offset_null: {side} unit of {len(units[side])} widened by {factor}",
          file=sys.stderr)


if __name__ == "__main__":
    main()
