"""Latch-up tie distance (LU.b) and wide-metal spacing of a GDS, measured by the project.

Exits 1 on a violation and 2 on a missing or unreadable input.
"""
import sys

import klayout.db as db

# layers of IHP SG13G2 (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0

# (name, layer, wider than, run above, space), all in um
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for n in range(2, 6):
    WIDE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6)]
WIDE_RULES += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]


def fail_input(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail_input(f"cannot read {path}: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            fail_input(f"no cell {top_name} in {path}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail_input(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def um(layout, value):
    return int(round(value / layout.dbu))


def latchup(layout, top):
    """Worst distance from N+ FET active outside the wells to a p+ substrate tie."""
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    nplus = nplus.interacting(region(layout, top, GATPOLY))
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None, "no N+ FET active outside a well"
    if ties.is_empty():
        return float("inf"), "no substrate tie at all"

    # Smallest growth of the ties that covers every part of the N+ active, to 0.05 um.
    # The growth is octagonal, so the distance reads at most 8% long on a diagonal.
    low, high = 0.0, LU_B_UM
    while not (nplus - ties.sized(um(layout, high))).is_empty():
        low, high = high, high * 2
        if high > 2000:
            return float("inf"), "N+ active beyond 2 mm of any tie"
    while high - low > 0.05:
        middle = (low + high) / 2
        if (nplus - ties.sized(um(layout, middle))).is_empty():
            high = middle
        else:
            low = middle
    return high, f"{nplus.count()} N+ areas, {ties.count()} ties"


def wide_space(layout, top, layer, wider, run, space):
    """Smallest space beside a line wider than `wider` over a run above `run`."""
    metal = region(layout, top, METALS[layer]).merged()
    half = um(layout, wider / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, f"no {layer} wider than {wider} um"

    # Look out to twice the rule so that a clean layout still gets a figure.
    pairs = metal.space_check(um(layout, 2 * space), False, db.Region.Euclidian, None,
                              um(layout, run) + 1, None)
    pairs = pairs.interacting(wide)
    if pairs.is_empty():
        return float("inf"), f"nothing within {2 * space:g} um"
    worst = min(pair.distance() for pair in pairs.each()) * layout.dbu
    return worst, f"{pairs.count()} places within {2 * space:g} um"


def main():
    if len(sys.argv) < 2:
        fail_input("usage: check_rules.py LAYOUT.gds [TOPCELL]")
    path = sys.argv[1]
    top_name = sys.argv[2] if len(sys.argv) > 2 else None
    try:
        open(path, "rb").close()
    except OSError as error:
        fail_input(error)
    layout, top = load(path, top_name)

    failed = []
    worst, about = latchup(layout, top)
    if worst is None:
        print(f"{'LU.b':7s}tie distance: n/a ({about})")
    else:
        verdict = "ok" if worst <= LU_B_UM else "VIOLATION"
        print(f"{'LU.b':7s}tie distance: {worst:.2f} um worst, limit {LU_B_UM:g} um, {verdict} ({about})")
        if worst > LU_B_UM:
            failed.append("LU.b")

    for name, layer, wider, run, space in WIDE_RULES:
        worst, about = wide_space(layout, top, layer, wider, run, space)
        if worst is None:
            print(f"{name:7s}{layer} space: n/a ({about})")
            continue
        verdict = "ok" if worst >= space else "VIOLATION"
        shown = f"{worst:.3f} um" if worst != float("inf") else f"over {2 * space:g} um"
        print(f"{name:7s}{layer} space beside lines over {wider:g} um, run over {run:g} um: "
              f"{shown} least, limit {space:g} um, {verdict} ({about})")
        if worst < space:
            failed.append(name)

    if failed:
        print(f"violations: {' '.join(failed)}")
        sys.exit(1)
    print("no violations")


if __name__ == "__main__":
    main()
