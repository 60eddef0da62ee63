#!/usr/bin/env python3
"""Seeds of an mc run: VREF before and after calibration, seed by seed.

usage: mc_runs.py MC_DIR
"""
import os
import re
import statistics
import sys

FOLDER = re.compile(r"^(\w+?)_temp_([-\d.]+)_vdd_([\d.]+)_sample_(\d+)$")
FIGURES = ("vref_before_v", "vref_after_v", "swap_before_mv", "swap_after_mv", "code")


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("Error"):
                raise ValueError(f"{path}: {line.strip()}")
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    for name in FIGURES:
        if name not in figures:
            raise ValueError(f"{path}: no {name}")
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
    corner = vdd = None
    for name in sorted(os.listdir(folder)):
        match = FOLDER.match(name)
        if not match:
            continue
        temperature = float(match.group(2))
        if temperatures is not None and temperature not in temperatures:
            raise ValueError(f"{folder}/{name}: temperature not asked for")
        corner, vdd = match.group(1), match.group(3)
        runs.setdefault(temperature, {})[int(match.group(4))] = os.path.join(folder, name)
    if temperatures is not None:
        for temperature in temperatures:
            runs.setdefault(temperature, {})
    if not runs:
        raise ValueError(f"{folder}: no mc runs")
    for temperature, found in runs.items():
        count = samples if samples is not None else max(found, default=0)
        if not found or sorted(found) != list(range(1, count + 1)):
            raise ValueError(f"{folder}: {len(found)} of {count} samples at {temperature:g} C")
    return corner, vdd, runs


def spread(values):
    return min(values), max(values), statistics.stdev(values)


def main(folder):
    corner, vdd, runs = collect(folder)
    first = min(runs)
    nominal, band = read_params(os.path.join(runs[first][1], "run.sp"))
    low, high = nominal * (1 - band / 100), nominal * (1 + band / 100)
    print(f"{corner} corner, {vdd} V, nominal {nominal:g} V, band +/-{band:g}%")
    print(f"{'temp':>6} {'seed':>5} {'code':>5} {'before_v':>9} {'after_v':>9} {'error_%':>8} "
          f"{'a-b_before_mv':>14} {'a-b_after_mv':>13}")
    for temperature in sorted(runs):
        seeds = sorted(runs[temperature])
        figures = [read_figures(os.path.join(runs[temperature][seed], "run.log")) for seed in seeds]
        for seed, entry in zip(seeds, figures):
            print(f"{temperature:6g} {seed:5d} {int(entry['code']):5d} {entry['vref_before_v']:9.5f} "
                  f"{entry['vref_after_v']:9.5f} {100 * (entry['vref_after_v'] / nominal - 1):+8.3f} "
                  f"{entry['swap_before_mv']:+14.3f} {entry['swap_after_mv']:+13.3f}")
        if len(figures) > 1:
            for label in ("before", "after"):
                _, _, sigma = spread([entry[f"vref_{label}_v"] for entry in figures])
                _, _, swap = spread([entry[f"swap_{label}_mv"] for entry in figures])
                print(f"{temperature:g} C {label}: sigma of VREF {1e3 * sigma:.2f} mV, "
                      f"of VREF_A - VREF_B {swap:.2f} mV")
        inside = sum(1 for entry in figures if low <= entry["vref_after_v"] <= high)
        print(f"{temperature:g} C: {inside} of {len(figures)} within the band after calibration")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: mc_runs.py MC_DIR")
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"mc_runs: {error}")
