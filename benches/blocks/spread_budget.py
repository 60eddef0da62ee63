#!/usr/bin/env python3
"""Copy a netlist with the mismatch of every device outside one group turned off.

usage: spread_budget.py NETLIST GROUP > COPY

Devices are picked by their subcircuit and the start of their instance name, as
in the schematic. mm_ok=0 is added to every kit MOS, npn13G2 and rppd instance
outside GROUP. GROUP "all" leaves the netlist unchanged.
"""

import sys

MODELS = {"sg13_hv_pmos", "sg13_hv_nmos", "npn13g2", "rppd"}

GROUPS = {
    "pair_q1q2": {"brr_core": ("xq1_", "xq2_")},
    "q4_q5": {"brr_core": ("xq4_", "xq5_")},
    "resistors": {"brr_core": ("xra_", "xrb_", "xr1_", "xr2_", "xrlow_", "xrt")},
    "load_dac": {"brr_core": ("xmp7_", "xmp8_"), "brr_offset_dac": ("x",)},
    "rest": {"brr_core": ("xq3_", "xmp6_", "xsw_", "xmx", "xmd"),
             "brr_current_amp": ("x",), "brr_startup": ("x",)},
}


def model_of(words):
    last = ""
    for word in words[1:]:
        if "=" in word:
            break
        last = word
    return last.lower()


def mismatch_off(lines, group):
    """Lines with mm_ok=0 on every kit device outside group, and the count changed."""
    members = GROUPS[group]
    kept = {subckt: 0 for subckt in members}
    subckt = None
    changed = 0
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1].lower()
        elif words and words[0].lower() == ".ends":
            subckt = None
        elif subckt and words and words[0][0] in "xX" and model_of(words) in MODELS:
            if words[0].lower().startswith(members.get(subckt, ())):
                kept[subckt] += 1
            else:
                line = line + " mm_ok=0"
                changed += 1
        out.append(line)

    # The extracted core numbers its devices (x1, x2 and so on), so the groups only
    # match the schematic. Without this check the run would have no mismatch at all.
    missing = [subckt for subckt, count in kept.items() if count == 0]
    if missing:
        raise ValueError(f"no device of {group} in {', '.join(missing)}, "
                         "the groups need the schematic's instance names")
    return out, changed


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: spread_budget.py NETLIST GROUP > COPY")
    netlist, group = sys.argv[1], sys.argv[2]
    if group != "all" and group not in GROUPS:
        sys.exit(f"spread_budget: group {group} is not all or one of {', '.join(GROUPS)}")
    try:
        with open(netlist) as handle:
            lines = handle.read().splitlines()
        if group == "all":
            print("\n".join(lines))
            return
        out, changed = mismatch_off(lines, group)
    except (OSError, ValueError) as error:
        sys.exit(f"spread_budget: {error}")
    print("\n".join(out))
    print(f"spread_budget: {group}, mismatch off on {changed} devices", file=sys.stderr)


if __name__ == "__main__":
    main()
