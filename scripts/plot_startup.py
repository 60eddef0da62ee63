#!/usr/bin/env python3
"""Plot VREF, the hold nodes and the DAC code of a start-up run.

Reads the wrdata file that benches/startup.sp writes when run with
`make plots` and writes doc/plots/startup_typical.png.
"""
import math
import sys

COLUMNS = ["vref", "ha", "hb", "swap", "track_a", "track_b", "strobe", "decision",
           "bias_ok", "dac4", "dac3", "dac2", "dac1", "dac0", "x"]

# tran stop time of benches/startup.sp
END_US = 250.0


def read_waves(path):
    """Return time and one list per column from an ngspice wrdata file."""
    time, values = [], {name: [] for name in COLUMNS}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2 * len(COLUMNS):
                raise ValueError(f"{path}: expected {2 * len(COLUMNS)} fields, got {len(fields)}")
            numbers = [float(field) for field in fields]
            if not all(math.isfinite(number) for number in numbers):
                raise ValueError(f"{path}: {line.strip()!r} is not a number")
            time.append(numbers[0] * 1e6)
            for index, name in enumerate(COLUMNS):
                values[name].append(numbers[2 * index + 1])
    if not time:
        raise ValueError(f"{path}: no samples")
    if time[-1] < END_US * 0.999:
        raise ValueError(f"{path}: ends at {time[-1]:g} us, not {END_US:g} us")
    return time, values


def dac_code(values, threshold):
    bits = ["dac0", "dac1", "dac2", "dac3", "dac4"]
    return [sum((1 << bit) for bit, name in enumerate(bits) if values[name][i] > threshold)
            for i in range(len(values["dac0"]))]


def main(source, target):
    time, values = read_waves(source)

    # imported here, so that the readers above can be tested without matplotlib
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 6.5))

    top.plot(time, values["vref"], label="vref")
    top.set_ylabel("V")
    top.set_ylim(0, 2.6)
    top.legend(loc="lower right")

    middle.plot(time, [1e3 * (v - values["vref"][-1]) for v in values["ha"]], label="hold A")
    middle.plot(time, [1e3 * (v - values["vref"][-1]) for v in values["hb"]], label="hold B")
    middle.set_ylabel("mV from final VREF")
    middle.set_ylim(-40, 40)
    middle.legend(loc="upper right")

    bottom.step(time, dac_code(values, 0.6), where="post", label="dac code")
    bottom.plot(time, [10 * v for v in values["bias_ok"]], label="10 x bias_ok")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower right")

    figure.suptitle("Start-up and calibration, typical corner, extracted core")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_startup.py WAVES.txt OUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"plot_startup: {error}")
