#!/usr/bin/env python3
"""Codes of the offset_null cases, and the largest gap between the whole circuit and the DC search.

usage: offset_null_gap.py CASE...
Run in the folder of dc_CASE.log and of each transient set's log, tran_CASE.log
(clock at 1 MHz) and tran_fast_clock_CASE.log (1.25 MHz).
"""
import math
import re
import sys

LARGEST_CODE = 31

# transient sets: log prefix, and the suffix of their figures
TRANSIENTS = (("tran", ""), ("tran_fast_clock", "_fast_clock"))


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


def read_transient(path):
    """Final code of a transient log and its ready_us, which must be a number."""
    code, ready = read_log(path)
    try:
        valid = ready is not None and math.isfinite(float(ready))
    except ValueError:
        valid = False
    if not valid:
        raise ValueError(f"{path}: ready_us {ready!r}")
    return code, ready


def read_case(name):
    """DC code of a case, and (code, ready_us) of each transient set in TRANSIENTS."""
    dc, _ = read_log(f"dc_{name}.log")
    return dc, [read_transient(f"{prefix}_{name}.log") for prefix, _ in TRANSIENTS]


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

    for name, (dc, runs) in cases.items():
        print(f"code_dc_{name} = {dc}")
        for (_, suffix), (tran, ready) in zip(TRANSIENTS, runs):
            print(f"code_tran{suffix}_{name} = {tran}")
            print(f"ready_us{suffix}_{name} = {ready}")

    for index, (_, suffix) in enumerate(TRANSIENTS):
        gap = largest_gap((dc, *runs[index]) for dc, runs in cases.values())
        print(f"code_gap{suffix}_steps = {gap}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: offset_null_gap.py CASE...")
    main(sys.argv[1:])
