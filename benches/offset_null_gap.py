#!/usr/bin/env python3
"""Codes of the offset_null cases, and the largest gap between the whole circuit and the DC search.

usage: offset_null_gap.py CASE...   (run in the folder of dc_CASE.log and tran_CASE.log)
"""
import math
import re
import sys

LARGEST_CODE = 31


def read_log(path):
    """Final code of a log, and its ready_us as printed (None when absent)."""
    found = {}
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("Error"):
                raise ValueError(f"{path}: {line}")
            match = re.match(r"^(code|ready_us) = (.*)$", line)
            if match:
                found[match.group(1)] = match.group(2)
    if "code" not in found:
        raise ValueError(f"{path}: no code")
    if not re.fullmatch(r"[0-9]+", found["code"]) or int(found["code"]) > LARGEST_CODE:
        raise ValueError(f"{path}: code {found['code']!r} is not 0 to {LARGEST_CODE}")
    return int(found["code"]), found.get("ready_us")


def read_case(name):
    dc, _ = read_log(f"dc_{name}.log")
    tran, ready = read_log(f"tran_{name}.log")
    try:
        valid = ready is not None and math.isfinite(float(ready))
    except ValueError:
        valid = False
    if not valid:
        raise ValueError(f"tran_{name}.log: ready_us {ready!r}")
    return dc, tran, ready


def largest_gap(cases):
    """Largest distance between the DC and the transient code, in steps."""
    return max(abs(tran - dc) for dc, tran, _ in cases)


def main(names):
    cases, problems = {}, []
    for name in names:
        try:
            cases[name] = read_case(name)
        except (OSError, ValueError) as error:
            problems.append(f"offset_null: case {name}: {error}")
    if problems:
        sys.exit("\n".join(problems))

    for name, (dc, tran, ready) in cases.items():
        print(f"code_dc_{name} = {dc}")
        print(f"code_tran_{name} = {tran}")
        print(f"ready_us_{name} = {ready}")
    print(f"code_gap_steps = {largest_gap(cases.values())}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: offset_null_gap.py CASE...")
    main(sys.argv[1:])
