#!/usr/bin/env python3
"""Seeds of an mc run: VREF before and after calibration, seed by seed.

usage: mc_runs.py MC_DIR
"""
import math
import os
import re
import statistics
import sys

FOLDER = re.compile(r"^(\w+?)_temp_([-\d.]+)_vdd_([\d.]+)_sample_(\d+)$")
FIGURES = ("vref_before_v", "vref_after_v", "swap_before_mv", "swap_after_mv", "code")


def read_printed(path):
    """Every 'name = value' line of a run's log, values as printed. An Error line fails."""
    printed = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("Error"):
                raise ValueError(f"{path}: {line.strip()}")
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                printed[match.group(1)] = match.group(2)
    return printed


def read_figures(path):
    figures = {name: float(value) for name, value in read_printed(path).items()}
    for name in FIGURES:
        if name not in figures:
            raise ValueError(f"{path}: no {name}")
        if not math.isfinite(figures[name]):
            raise ValueError(f"{path}: {name} is {figures[name]}")
    return figures


def read_params(path):
    """Parameters of a run deck and of the parameter file that it includes."""
    params = {}
    sources = [path]
    while sources:
        with open(sources.pop()) as handle:
            for line in handle:
                line = line.strip()
                match = re.match(r'^\.include "?([^"]*brr_params\.spice)"?$', line)
                if match:
                    sources.append(match.group(1))
                match = re.match(r"^\.param (\w+) ?= ?(\S+)$", line)
                if match:
                    params[match.group(1)] = match.group(2)
    for name in ("vref_nominal", "band_pct"):
        if name not in params:
            raise ValueError(f"{path}: no {name}")
    return float(params["vref_nominal"]), float(params["band_pct"])


def collect(folder, samples=None, temperatures=None):
    """Run folders by temperature and seed. Every temperature must hold seeds 1 to N."""
    runs = {}
    operating = set()
    for name in sorted(os.listdir(folder)):
        match = FOLDER.match(name)
        if not match:
            continue
        temperature = float(match.group(2))
        if temperatures is not None and temperature not in temperatures:
            raise ValueError(f"{folder}/{name}: temperature not asked for")
        operating.add((match.group(1), match.group(3)))
        runs.setdefault(temperature, {})[int(match.group(4))] = os.path.join(folder, name)
    if temperatures is not None:
        for temperature in temperatures:
            runs.setdefault(temperature, {})
    if not runs:
        raise ValueError(f"{folder}: no mc runs")
    if len(operating) > 1:
        raise ValueError(f"{folder}: runs of more than one corner or supply")

    # A seed missing at the end of one temperature shows against the others.
    count = samples if samples is not None else max(max(found, default=0) for found in runs.values())
    for temperature, found in runs.items():
        if not found or sorted(found) != list(range(1, count + 1)):
            raise ValueError(f"{folder}: {len(found)} of {count} samples at {temperature:g} C")
    corner, vdd = operating.pop()
    return corner, vdd, runs


def spread(values):
    return min(values), max(values), statistics.stdev(values)


def main(folder):
    corner, vdd, runs = collect(folder)
    nominal, band = read_params(os.path.join(runs[min(runs)][1], "run.sp"))
    low, high = nominal * (1 - band / 100), nominal * (1 + band / 100)

    # every log is read before anything is printed
    figures = {}
    for temperature, seeds in runs.items():
        figures[temperature] = {seed: read_figures(os.path.join(path, "run.log"))
                                for seed, path in seeds.items()}

    print(f"{corner} corner, {vdd} V, nominal {nominal:g} V, band +/-{band:g}%")
    print(f"{'temp':>6} {'seed':>5} {'code':>5} {'before_v':>9} {'after_v':>9} {'error_%':>8} "
          f"{'a-b_before_mv':>14} {'a-b_after_mv':>13}")
    for temperature in sorted(figures):
        seeds = sorted(figures[temperature])
        entries = [figures[temperature][seed] for seed in seeds]
        for seed, entry in zip(seeds, entries):
            print(f"{temperature:6g} {seed:5d} {int(entry['code']):5d} {entry['vref_before_v']:9.5f} "
                  f"{entry['vref_after_v']:9.5f} {100 * (entry['vref_after_v'] / nominal - 1):+8.3f} "
                  f"{entry['swap_before_mv']:+14.3f} {entry['swap_after_mv']:+13.3f}")
        if len(entries) > 1:
            for label in ("before", "after"):
                _, _, sigma = spread([entry[f"vref_{label}_v"] for entry in entries])
                _, _, swap = spread([entry[f"swap_{label}_mv"] for entry in entries])
                print(f"{temperature:g} C {label}: sigma of VREF {1e3 * sigma:.2f} mV, "
                      f"of VREF_A - VREF_B {swap:.2f} mV")
        inside = sum(1 for entry in entries if low <= entry["vref_after_v"] <= high)
        print(f"{temperature:g} C: {inside} of {len(entries)} within the band after calibration")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: mc_runs.py MC_DIR")
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"mc_runs: {error}")
