#!/usr/bin/env python3
"""VREF before and after calibration over the seeds of an mc run.

usage: plot_calibration.py OUT.png MC_DIR --samples 40 --temps 0,110
"""
import argparse
import os
import statistics
import sys

from mc_runs import collect, read_figures, read_params, spread

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target")
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--temps", required=True)
    args = parser.parse_args()
    temperatures = [float(value) for value in args.temps.split(",")]

    corner, vdd, runs = collect(args.folder, args.samples, temperatures)
    nominal, band = read_params(os.path.join(runs[temperatures[0]][1], "run.sp"))
    low, high = nominal * (1 - band / 100), nominal * (1 + band / 100)

    figure, panels = plt.subplots(2, len(temperatures), sharex=True, sharey="row",
                                  figsize=(7.5, 6), squeeze=False)
    for column, temperature in enumerate(temperatures):
        top, bottom = panels[0][column], panels[1][column]
        seeds = sorted(runs[temperature])
        figures = [read_figures(os.path.join(runs[temperature][seed], "run.log")) for seed in seeds]
        before = [entry["vref_before_v"] for entry in figures]
        after = [entry["vref_after_v"] for entry in figures]

        top.axhline(nominal, color="0.4", linewidth=0.8, label=f"nominal {nominal:g} V")
        for edge in (low, high):
            top.axhline(edge, color="0.4", linestyle="--", linewidth=0.8)
        top.plot([], [], color="0.4", linestyle="--", linewidth=0.8, label=f"+/-{band:g}%")
        top.plot(seeds, before, "o", markerfacecolor="none", color="C3", label="before")
        top.plot(seeds, after, "o", color="C0", label="after")
        top.set_ylim(low - 0.004, high + 0.004)
        top.set_title(f"{temperature:g} C")
        top.grid(True, alpha=0.3)

        # what the search nulls: VREF with load A as the diode against load B
        bottom.axhline(0, color="0.4", linewidth=0.8)
        bottom.plot(seeds, [entry["swap_before_mv"] for entry in figures], "o",
                    markerfacecolor="none", color="C3", label="before")
        bottom.plot(seeds, [entry["swap_after_mv"] for entry in figures], "o", color="C0",
                    label="after")
        bottom.set_xlabel("seed")
        bottom.grid(True, alpha=0.3)

        inside = sum(1 for value in after if low <= value <= high)
        for label, values in (("before", before), ("after", after)):
            least, most, sigma = spread(values)
            print(f"{temperature:g} C {label}: {least:.5f} to {most:.5f} V "
                  f"({100 * (least / nominal - 1):+.3f} to {100 * (most / nominal - 1):+.3f}%), "
                  f"sigma {1e3 * sigma:.2f} mV")
        for label in ("before", "after"):
            least, most, sigma = spread([entry[f"swap_{label}_mv"] for entry in figures])
            print(f"{temperature:g} C {label}: VREF_A - VREF_B {least:+.2f} to {most:+.2f} mV, "
                  f"sigma {sigma:.2f} mV")
        print(f"{temperature:g} C: {inside} of {len(after)} within the band after calibration")

    panels[0][0].set_ylabel("VREF (V)")
    panels[1][0].set_ylabel("VREF_A - VREF_B (mV)")
    panels[0][-1].legend(loc="lower right", fontsize="small")
    figure.suptitle(f"VREF before and after calibration, {corner} corner, {vdd} V, "
                    f"{args.samples} seeds")
    figure.tight_layout()
    figure.savefig(args.target, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, statistics.StatisticsError) as error:
        sys.exit(f"plot_calibration: {error}")
