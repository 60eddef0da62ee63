#!/usr/bin/env python3
"""VREF against temperature from tempco runs: plot_tempco.py OUT.png RUN_DIR..."""
import math
import os
import sys

from mc_runs import read_printed

TEMPERATURES = [5.0 * step for step in range(23)]


def read_sweep(path):
    temperature, vref = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}: expected 2 fields, got {len(fields)}")
            temperature.append(float(fields[0]))
            vref.append(float(fields[1]))
    if not all(math.isfinite(value) for value in vref):
        raise ValueError(f"{path}: VREF is not a number")
    if len(temperature) != len(TEMPERATURES) or any(
            abs(got - want) > 1e-6 for got, want in zip(temperature, TEMPERATURES)):
        raise ValueError(f"{path}: sweep is not 0 to 110 C in 5 C steps")
    return temperature, vref


def read_figures(path):
    figures = read_printed(path)
    for name in ("code", "tc_ppm"):
        if name not in figures:
            raise ValueError(f"{path}: no {name}")
    if not figures["code"].isdigit() or not math.isfinite(float(figures["tc_ppm"])):
        raise ValueError(f"{path}: code {figures['code']}, tc_ppm {figures['tc_ppm']}")
    return figures


def read_run(run):
    """Corner, sweep and figures of one run folder."""
    temperature, vref = read_sweep(os.path.join(run, "tempco.txt"))
    figures = read_figures(os.path.join(run, "run.log"))
    corner = os.path.basename(os.path.normpath(run)).split("_")[0]
    return corner, temperature, vref, figures


def summary(corner, vref, figures):
    return (f"{corner}: vref {min(vref):.5f} to {max(vref):.5f} V, "
            f"span {1e3 * (max(vref) - min(vref)):.2f} mV, tc {figures['tc_ppm']} ppm/C")


def main(target, runs):
    curves = [read_run(run) for run in runs]
    plot(target, curves)
    for corner, _, vref, figures in curves:
        print(summary(corner, vref, figures))


def plot(target, curves):
    # imported here, so that the readers above can be tested without matplotlib
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.5, 4.2))
    for corner, temperature, vref, figures in curves:
        label = f"{corner}, code {figures['code']}, {float(figures['tc_ppm']):.1f} ppm/C"
        axes.plot(temperature, vref, marker=".", label=label)

    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.set_xlim(0, 110)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="best", fontsize="small")
    axes.set_title("VREF after calibration, 3.3 V, extracted core")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_tempco.py OUT.png RUN_DIR...")
    try:
        main(sys.argv[1], sys.argv[2:])
    except (OSError, ValueError) as error:
        sys.exit(f"plot_tempco: {error}")
