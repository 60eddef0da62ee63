#!/usr/bin/env python3
"""Fit brr_model from the block runs of benches/model.sh and compare its search.

usage: model_fit.py --root ROOT FIT_LOG CMP_LOG START_LOG
       model_fit.py --temps CELSIUS

Writes fit.svh in the working folder, runs brr_cal with the fitted model in
Icarus, and prints the figures of bench model.
"""

import argparse
import math
import os
import subprocess
import sys

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
LN8 = math.log(8.0)


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def read_fit_lines(path):
    """Lines 'fit KIND numbers...' and 'search KIND number' of an ngspice log,
    as (fit or search, KIND, [numbers])."""
    lines = []
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    for line in text.splitlines():
        words = line.split()
        if len(words) < 3 or words[0] not in ("fit", "search"):
            continue
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            fail(f"unreadable line in {path}: {line!r}")
        lines.append((words[0], words[1], values))
    return lines


def only(lines, kind, count, path, prefix="fit"):
    found = [values for first, name, values in lines if first == prefix and name == kind]
    if len(found) != count:
        fail(f"{path} has {len(found)} '{prefix} {kind}' lines, expected {count}")
    return found


def vt(celsius):
    return BOLTZMANN_OVER_Q * (celsius + KELVIN)


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / sum((x - mean_x) ** 2 for x in xs))
    return slope, mean_y - slope * mean_x


def environment(name):
    value = os.environ.get(name)
    if value is None:
        fail(f"{name} is not set")
    return float(value)


def sweep_temps(celsius):
    """The two temperatures beside the run's own, half-way and at the far end of 0 to 110 C."""
    end = 110.0 if celsius <= 55.0 else 0.0
    return [(celsius + end) / 2, end]


TEMP_STEPS = 4


SWEEP_RAILS = [2.97, 3.30, 3.63]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--temps", type=float,
                        help="print the temperature sweep for ngspice and stop")
    parser.add_argument("--root")
    parser.add_argument("logs", nargs="*")
    args = parser.parse_args()

    if args.temps is not None:
        # one sweep from the run's temperature, whose points 2 and 4 are the two above
        _, end = sweep_temps(args.temps)
        print(f"{args.temps:g} {end:g} {(end - args.temps) / TEMP_STEPS:g}")
        return
    if not args.root or len(args.logs) != 3:
        fail("usage: model_fit.py --root ROOT FIT_LOG CMP_LOG START_LOG")
    fit_log, cmp_log, start_log = args.logs

    temp_c = environment("SIGNOFF_TEMP")
    rail = environment("SIGNOFF_VDD")
    ramp = environment("SIGNOFF_RAMP")

    fit = read_fit_lines(fit_log)
    dacs = only(fit, "dac", 3, fit_log)
    trim_segment, trim_across = only(fit, "trim", 1, fit_log)[0]
    base = only(fit, "base", 1, fit_log)[0]
    rails = only(fit, "rail", 3, fit_log)
    temps = only(fit, "temp", 2, fit_log)
    comparator = read_fit_lines(cmp_log)
    comparator_offset = only(comparator, "comparator_offset", 1, cmp_log)[0][0]
    comparator_delay = only(comparator, "comparator_delay", 1, cmp_log)[0][0]
    start = only(read_fit_lines(start_log), "start", 1, start_log)[0]

    # the run's own point, then the two other temperatures at the run's rail
    at_rail = [(temp_c,) + tuple(base)]
    at_rail += [(celsius,) + tuple(values[1:])
                for values, celsius in zip(temps, sweep_temps(temp_c))]

    # VBE of Q4 through the three temperatures, referred to the run's own
    (t_fit, _, _, vbe_fit, _), (t_one, _, _, vbe_one, _), (t_two, _, _, vbe_two, _) = at_rail
    t_fit_kelvin = t_fit + KELVIN

    def vbe_row(celsius):
        ratio = (celsius + KELVIN) / t_fit_kelvin
        return 1.0 - ratio, -vt(celsius) * math.log(ratio), vbe_fit * ratio

    a1, b1, c1 = vbe_row(t_one)
    a2, b2, c2 = vbe_row(t_two)
    determinant = a1 * b2 - a2 * b1
    vg0 = ((vbe_one - c1) * b2 - (vbe_two - c2) * b1) / determinant
    eta = (a1 * (vbe_two - c2) - a2 * (vbe_one - c1)) / determinant

    # offsets and DAC slopes in each position, one line through codes 0, 16 and 31
    codes = [values[0] - 16.0 for values in dacs]
    beyond_a = [values[2] - vt(temp_c) * LN8 for values in dacs]
    beyond_b = [values[4] - vt(temp_c) * LN8 for values in dacs]
    dac_slope_a, offset_a = line_fit(codes, beyond_a)
    dac_slope_b, offset_b = line_fit(codes, beyond_b)

    # VREF against the voltage across R1, both positions on one line
    offset_gain, _ = line_fit(beyond_a + beyond_b,
                              [values[1] for values in dacs] + [values[3] for values in dacs])

    # VBE_MULT and PTAT_GAIN together, from VREF at code 16 with swap low over temperature
    # The line passes through the run's own temperature, where the model is compared,
    # and takes its slope from the two others.
    rows = [(vbe, vt(celsius) * LN8, vref - offset_gain * offset_a)
            for celsius, vref, _, vbe, _ in at_rail]
    (x0, p0, y0), others = rows[0], rows[1:]
    us = [x - x0 * p / p0 for x, p, _ in others]
    vs = [y - y0 * p / p0 for _, p, y in others]
    vbe_mult = sum(u * v for u, v in zip(us, vs)) / sum(u * u for u in us)
    ptat_gain = (y0 - vbe_mult * x0) / p0

    # Rtrim LSB
    trim_gain_step = trim_segment / (32.0 * trim_across)

    # rail, at the run's temperature
    line_slope = line_fit(SWEEP_RAILS, [values[1] for values in rails])[0]

    # start-up: one time constant through the 10 and 90% crossings
    time_10, time_90, time_bias = start
    tau = (time_90 - time_10) / math.log(9.0)
    released = max(time_10 - tau * math.log(10.0 / 9.0), 0.0)
    vdd_release = rail * min(released / ramp, 1.0)
    bias_delay = time_bias - released

    parameters = [
        ("TEMP_C", temp_c),
        ("TEMP_FIT_C", t_fit),
        ("VBE_FIT", vbe_fit),
        ("VG0", vg0),
        ("ETA", eta),
        ("VBE_MULT", vbe_mult),
        ("PTAT_GAIN", ptat_gain),
        ("TRIM_GAIN_STEP", trim_gain_step),
        ("OFFSET_A", offset_a),
        ("OFFSET_B", offset_b),
        ("DAC_SLOPE_A", dac_slope_a),
        ("DAC_SLOPE_B", dac_slope_b),
        ("OFFSET_GAIN", offset_gain),
        ("VDD_FIT", rail),
        ("LINE_SLOPE", line_slope),
        ("CMP_OFFSET", comparator_offset),
        ("CMP_DELAY_NS", comparator_delay * 1e9),
        ("VDD_RELEASE", vdd_release),
        ("TAU_START_NS", tau * 1e9),
        ("T_BIAS_OK_NS", bias_delay * 1e9),
    ]
    for name, value in parameters:
        if not math.isfinite(value):
            fail(f"fitted {name} is {value}")
        print(f"fit {name} {value:.7g}")

    overrides = ", ".join(f".{name}({value:.9g})" for name, value in parameters)
    with open("fit.svh", "w") as header:
        header.write("// written by benches/model_fit.py from the block runs of this folder\n")
        header.write(f"`define MODEL_FIT {overrides}\n")
        header.write(f"`define RAIL {rail:.6g}\n")
        header.write(f"`define RAMP_NS {ramp * 1e9:.6g}\n")

    # the transistors' search
    search_code = only(fit, "code", 1, fit_log, prefix="search")[0]
    search_vref = only(fit, "vref", 1, fit_log, prefix="search")[0]
    if len(search_code) != 1 or len(search_vref) != 1 or search_code[0] != int(search_code[0]):
        fail(f"{fit_log} has no single search code and vref")
    search_code, search_vref = int(search_code[0]), search_vref[0]

    # the model's search in Icarus
    rtl = os.path.join(args.root, "rtl")
    build = subprocess.run(
        ["iverilog", "-g2012", "-I", ".", "-o", "model_check.vvp",
         os.path.join(rtl, "brr_cal.sv"), os.path.join(rtl, "brr_model.sv"),
         os.path.join(args.root, "benches", "model_check.sv")],
        capture_output=True, text=True)
    if build.returncode != 0:
        fail("iverilog failed:\n" + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", "model_check.vvp", f"+code={search_code}"],
                         capture_output=True, text=True)
    with open("model_check.log", "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail("the model's search failed, see model_check.log")

    model = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "model":
            model[words[1]] = float(words[2])
    for key in ("code", "vref_at_code", "ready_us"):
        if key not in model:
            fail(f"model_check.log has no 'model {key}' line")

    print(f"code_transistors = {search_code}")
    print(f"code_model = {int(model['code'])}")
    print(f"vref_transistors_v = {search_vref:.6f}")
    print(f"vref_model_v = {model['vref_at_code']:.6f}")
    print(f"bias_ok_transistors_us = {1e6 * time_bias:.2f}")
    print(f"ready_model_us = {model['ready_us']:.2f}")
    print(f"code_error_steps = {abs(int(model['code']) - search_code)}")
    print(f"vref_error_mv = {1000 * abs(model['vref_at_code'] - search_vref):.4f}")


if __name__ == "__main__":
    main()
