#!/usr/bin/env python3
"""Supply rejection from psrr runs: plot_psrr.py OUT.png RUN_DIR..."""
import math
import os
import re
import sys

LOW, HIGH = 10.0, 10e6
LIMITS = [(10.0, 60.0), (1e6, 25.0)]


def read_rejection(path):
    frequency, rejection = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}: expected 2 fields, got {len(fields)}")
            frequency.append(float(fields[0]))
            rejection.append(float(fields[1]))
    if not frequency or frequency[0] > LOW * 1.001 or frequency[-1] < HIGH * 0.999:
        raise ValueError(f"{path}: sweep does not cover 10 Hz to 10 MHz")
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise ValueError(f"{path}: frequency does not rise")
    if not all(math.isfinite(value) for value in rejection):
        raise ValueError(f"{path}: rejection is not a number")
    return frequency, rejection


def read_operating(path):
    """Return (vdd, temp) from a run deck."""
    vdd = temp = None
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\.param vdd=(\S+)$", line.strip())
            if match:
                vdd = float(match.group(1))
            match = re.match(r"^\.temp (\S+)$", line.strip())
            if match:
                temp = float(match.group(1))
    if vdd is None or temp is None:
        raise ValueError(f"{path}: no vdd or temp")
    return vdd, temp


def check_log(path):
    with open(path) as handle:
        for line in handle:
            if line.startswith("Error"):
                raise ValueError(f"{path}: {line.strip()}")


def at(frequency, rejection, point):
    """Rejection at point, interpolated in log frequency."""
    if point < frequency[0] / 1.001:
        raise ValueError(f"{point} Hz is outside the sweep")
    for index in range(1, len(frequency)):
        if frequency[index] >= point:
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            share = (math.log10(point) - low) / (high - low)
            return rejection[index - 1] + share * (rejection[index] - rejection[index - 1])
    raise ValueError(f"{point} Hz is outside the sweep")


def shown(frequency, rejection):
    """Points from 10 Hz to 10 MHz, as plotted."""
    return [(f, r) for f, r in zip(frequency, rejection) if LOW * 0.999 <= f <= HIGH * 1.001]


def summary(frequency, rejection):
    """Rejection at 10 Hz and 1 MHz, and the least from 10 Hz to 10 MHz."""
    return (at(frequency, rejection, 10), at(frequency, rejection, 1e6),
            min(r for _, r in shown(frequency, rejection)))


def read_run(run):
    frequency, rejection = read_rejection(os.path.join(run, "psrr.txt"))
    vdd, temp = read_operating(os.path.join(run, "run.sp"))
    check_log(os.path.join(run, "run.log"))
    name = os.path.basename(os.path.normpath(run))
    return name, vdd, temp, frequency, rejection


def main(target, runs):
    curves = [read_run(run) for run in runs]
    lines = []
    for name, vdd, temp, frequency, rejection in curves:
        at_10hz, at_1mhz, least = summary(frequency, rejection)
        lines.append(f"{name.split('_')[0]} {vdd:g} V {temp:g} C: {at_10hz:.1f} dB at 10 Hz, "
                     f"{at_1mhz:.1f} dB at 1 MHz, least {least:.1f} dB")
    plot(target, curves)
    print("\n".join(lines))


def plot(target, curves):
    # imported here, so that the readers above can be tested without matplotlib
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.5, 4.2))
    colors = {"typical": "C0", "slow": "C1", "fast": "C2"}
    for name, vdd, temp, frequency, rejection in curves:
        corner = name.split("_")[0]
        points = shown(frequency, rejection)
        style = "--" if "_vdd_" in name else "-"
        axes.semilogx([f for f, _ in points], [r for _, r in points], style,
                      color=colors.get(corner), label=f"{corner}, {vdd:g} V, {temp:g} C")

    axes.plot([f for f, _ in LIMITS], [limit for _, limit in LIMITS], "kv", clip_on=False, label="limits")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_xlim(LOW, HIGH)
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="best", fontsize="small")
    axes.set_title("Rail to VREF rejection into 10 pF, extracted core")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_psrr.py OUT.png RUN_DIR...")
    try:
        main(sys.argv[1], sys.argv[2:])
    except (OSError, ValueError) as error:
        sys.exit(f"plot_psrr: {error}")
