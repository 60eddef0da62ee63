"""Counts Magic's DRC errors on brr_core by place, from the file written by
scripts/core_magic_drc.tcl.

An error box of the whole core is the kit's when it lies inside instances of kit
cells and each part of it is an error of that cell checked alone, at the same place.
Every other box is the core's own, the ones that reach out of a kit cell included.
Each box is listed once per rule, as `drc listall why` gives it, with exact repeats
dropped. Magic's own total counts merged error tiles and is printed beside them.
"""
import argparse
import re
import sys
from collections import Counter

# children of brr_core that come from the kit's library or its device generators
KIT_CELLS = [r"npn13G2", r"npn13G2_base_\w+", r"sg13_(hv|lv)_[np]mos_\w+", r"rppd_\w+",
             r"brr_cmim"]


class DumpError(Exception):
    pass


def rule_name(message):
    """Short rule name from the end of Magic's message, (LU.d, LU.d1) giving LU.d."""
    found = re.search(r"\(([^()]+)\)\s*$", message)
    if not found:
        raise DumpError(f"no rule name in message: {message}")
    return found.group(1).split(",")[0].strip()


def parse_box(text, line_number):
    try:
        box = tuple(float(word) for word in text.split())
    except ValueError:
        box = ()
    if len(box) != 4 or box[0] > box[2] or box[1] > box[3]:
        raise DumpError(f"line {line_number}: bad box '{text}'")
    return box


def read_dump(path):
    total = None
    errors, instances, cells, cell_errors = [], [], {}, []
    ended = False
    with open(path) as file:
        for number, line in enumerate(file, 1):
            fields = line.rstrip("\n").split("\t")
            kind = fields[0]
            if ended:
                raise DumpError(f"line {number}: text after end")
            if kind == "end" and len(fields) == 1:
                ended = True
            elif kind == "total" and len(fields) == 2 and fields[1].isdigit():
                total = int(fields[1])
            elif kind == "error" and len(fields) == 3:
                errors.append((rule_name(fields[1]), parse_box(fields[2], number)))
            elif kind == "instance" and len(fields) == 5:
                instances.append((fields[1], fields[2], fields[3], parse_box(fields[4], number)))
            elif kind == "cell" and len(fields) == 3:
                cells[fields[1]] = parse_box(fields[2], number)
            elif kind == "cell_error" and len(fields) == 4:
                cell_errors.append((fields[1], rule_name(fields[2]), parse_box(fields[3], number)))
            else:
                raise DumpError(f"line {number}: cannot read '{line.rstrip()}'")
    if not ended:
        raise DumpError("no end line, the Magic run did not finish")
    if total is None:
        raise DumpError("no total line")
    if not instances:
        raise DumpError("no cell instances")
    return total, errors, instances, cells, cell_errors


def union_area(boxes):
    """Area covered by a list of rectangles, on a grid of their own edges."""
    xs = sorted({x for box in boxes for x in (box[0], box[2])})
    area = 0.0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((box[1], box[3]) for box in boxes if box[0] <= left and box[2] >= right)
        covered, top = 0.0, None
        for bottom, upper in spans:
            if top is None or bottom > top:
                covered += upper - bottom
                top = upper
            elif upper > top:
                covered += upper - top
                top = upper
        area += covered * (right - left)
    return area


def clip(box, window):
    left, bottom = max(box[0], window[0]), max(box[1], window[1])
    right, top = min(box[2], window[2]), min(box[3], window[3])
    if left < right and bottom < top:
        return (left, bottom, right, top)
    return None


def classify(errors, instances, cells, cell_errors, tolerance=1e-6):
    for name, celldef, orientation, box in instances:
        if not any(re.fullmatch(pattern, celldef) for pattern in KIT_CELLS):
            raise DumpError(f"instance {name} of {celldef}, which is no kit cell")
        if orientation != "0":
            raise DumpError(f"instance {name} has orientation {orientation}, only 0 is handled")
        if celldef not in cells:
            raise DumpError(f"cell {celldef} was not checked alone")
        alone = cells[celldef]
        if abs((box[2] - box[0]) - (alone[2] - alone[0])) > tolerance or \
                abs((box[3] - box[1]) - (alone[3] - alone[1])) > tolerance:
            raise DumpError(f"instance {name} is not the size of its cell {celldef}")

    # each cell's own errors, moved to every instance
    by_cell = {}
    for celldef, rule, box in cell_errors:
        by_cell.setdefault(celldef, []).append((rule, box))
    placed = []
    for name, celldef, _, box in instances:
        alone = cells[celldef]
        dx, dy = box[0] - alone[0], box[1] - alone[1]
        for rule, error in by_cell.get(celldef, []):
            placed.append((celldef, rule, (error[0] + dx, error[1] + dy, error[2] + dx, error[3] + dy)))

    kit, own, own_boxes = Counter(), Counter(), []
    for rule, box in sorted(set(errors)):
        parts, owners = [], set()
        for celldef, placed_rule, placed_box in placed:
            if placed_rule != rule:
                continue
            part = clip(placed_box, box)
            if part:
                parts.append(part)
                owners.add(celldef)
        area = (box[2] - box[0]) * (box[3] - box[1])
        if parts and union_area(parts) >= area - tolerance:
            kit[(" ".join(sorted(owners)), rule)] += 1
        else:
            own[rule] += 1
            own_boxes.append((rule, box))
    return kit, own, own_boxes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("dump", help="magic_drc.txt from scripts/core_magic_drc.tcl")
    parser.add_argument("--own-list", help="file for the places of the own errors")
    parser.add_argument("--gate-own", action="store_true", help="fail on any own error")
    args = parser.parse_args()
    try:
        total, errors, instances, cells, cell_errors = read_dump(args.dump)
        if (total == 0) != (len(errors) == 0):
            raise DumpError(f"Magic counts {total} error tiles but lists {len(errors)} boxes")
        kit, own, own_boxes = classify(errors, instances, cells, cell_errors)
    except (OSError, DumpError) as error:
        sys.exit(f"magic_drc_places: {error}")

    print(f"magic_drc_errors = {sum(kit.values()) + sum(own.values())}")
    print(f"magic_drc_errors_kit = {sum(kit.values())}")
    for (celldef, rule), count in sorted(kit.items()):
        print(f"  {celldef} {rule} = {count}")
    print(f"magic_drc_errors_own = {sum(own.values())}")
    for rule, count in sorted(own.items()):
        print(f"  {rule} = {count}")
    print(f"magic_drc_error_tiles = {total}")
    if args.own_list:
        with open(args.own_list, "w") as file:
            for rule, box in own_boxes:
                file.write(f"{rule}\t{box[0]:g} {box[1]:g} {box[2]:g} {box[3]:g}\n")
    if args.gate_own and own:
        for rule, box in own_boxes[:10]:
            print(f"  own {rule} at {box[0]:g} {box[1]:g} {box[2]:g} {box[3]:g}", file=sys.stderr)
        sys.exit(f"magic_drc_places: {sum(own.values())} errors in the core's own drawing")


if __name__ == "__main__":
    main()
