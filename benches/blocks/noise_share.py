#!/usr/bin/env python3
"""Shares of the 0.1 to 10 Hz VREF noise power, from the generator list of noise.sp."""
import math
import os
import sys


def read_list(path):
    """Integrated output noise and the power of every entry below it."""
    total = None
    entries = {}
    with open(path) as handle:
        for line in handle:
            if not line.startswith("onoise_total"):
                continue
            name, separator, value = line.rpartition("=")
            if not separator:
                raise ValueError(f"{path}: cannot read {line.strip()!r}")
            name = name.strip()
            try:
                value = float(value)
            except ValueError:
                raise ValueError(f"{path}: cannot read {line.strip()!r}") from None
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{path}: {line.strip()!r} is not a noise voltage")
            if name == "onoise_total":
                total = value
            else:
                # PSP lists its flicker generator twice, once as zero
                name = name[len("onoise_total_"):]
                entries[name] = entries.get(name, 0.0) + value ** 2
    if total is None or total <= 0 or not entries:
        raise ValueError(f"{path}: no integrated noise")
    return total, entries


def shares(total, entries, path):
    # Each device is listed once as a whole and once per generator. The whole-device
    # line of an OSDI model does not match its generators, so only generators are summed.
    prefixes = {name[:index] for name in entries for index, char in enumerate(name) if char == "_"}
    devices = prefixes & set(entries)
    generators = {name: power for name, power in entries.items() if name not in devices}

    power = sum(generators.values())
    if abs(power / (total * total) - 1) > 1e-3:
        raise ValueError(f"{path}: generators sum to {power ** 0.5:.4g} V, total is {total:.4g} V")

    # rppd is a subcircuit around one r3_cmc device, NR1
    resistor = sum(part for name, part in generators.items() if ".nr1_" in name)
    flicker = sum(part for name, part in generators.items() if ".nr1_body 1/f" in name)
    mos_flicker = sum(part for name, part in generators.items() if name.endswith("mos_flicker"))
    return {"resistor_share_pct": 100 * resistor / power,
            "resistor_flicker_share_pct": 100 * flicker / power,
            "mos_flicker_share_pct": 100 * mos_flicker / power}


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_generators.txt")
    try:
        total, entries = read_list(path)
        figures = shares(total, entries, path)
    except (OSError, ValueError) as error:
        sys.exit(f"noise_share: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
