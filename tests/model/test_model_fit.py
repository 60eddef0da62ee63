"""Known answers for benches/model_fit.py: logs written from a chosen model, and broken logs."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "benches", "model_fit.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_fit  # noqa: E402

CHOSEN = {
    "VBE_FIT": 0.62, "VG0": 1.15, "ETA": 2.5, "VBE_MULT": 2.3, "PTAT_GAIN": 16.8,
    "TRIM_GAIN_STEP": 0.045, "OFFSET_A": 1.0e-3, "OFFSET_B": 1.4e-3,
    "DAC_SLOPE_A": -34.0e-6, "DAC_SLOPE_B": 30.0e-6, "OFFSET_GAIN": 18.0,
    "LINE_SLOPE": -0.4e-3, "CMP_OFFSET": 0.0, "CMP_DELAY_NS": 45.0,
    "VDD_RELEASE": 1.5, "TAU_START_NS": 2000.0, "T_BIAS_OK_NS": 7000.0,
}
TEMP_C, RAIL, RAMP = 27.0, 3.3, 10e-6


def vt(celsius):
    return model_fit.vt(celsius)


def vbe(celsius):
    ratio = (celsius + model_fit.KELVIN) / (TEMP_C + model_fit.KELVIN)
    return (CHOSEN["VG0"] - (CHOSEN["VG0"] - CHOSEN["VBE_FIT"]) * ratio
            - CHOSEN["ETA"] * vt(celsius) * math.log(ratio))


def offset(code, swap):
    side = "B" if swap else "A"
    return CHOSEN["OFFSET_" + side] + CHOSEN["DAC_SLOPE_" + side] * (code - 16)


def vref(celsius, code=16, swap=False, rail=RAIL):
    return (CHOSEN["VBE_MULT"] * vbe(celsius) + CHOSEN["PTAT_GAIN"] * vt(celsius) * math.log(8)
            + CHOSEN["OFFSET_GAIN"] * offset(code, swap) + CHOSEN["LINE_SLOPE"] * (rail - RAIL))


def across(celsius, code=16, swap=False):
    return vt(celsius) * math.log(8) + offset(code, swap)


def search():
    code = 0
    for weight in (16, 8, 4, 2, 1):
        if vref(TEMP_C, code + weight, False) > vref(TEMP_C, code + weight, True):
            code += weight
    return code


def write_logs(folder, search_code=None, drop=None, garble=None):
    code = search() if search_code is None else search_code
    fit = [f"search code {code}", f"search vref {vref(TEMP_C, code):.9g}"]
    for dac in (0, 16, 31):
        fit.append(f"fit dac {dac} {vref(TEMP_C, dac):.9g} {across(TEMP_C, dac):.9g} "
                   f"{vref(TEMP_C, dac, True):.9g} {across(TEMP_C, dac, True):.9g}")
    fit.append(f"fit base {vref(TEMP_C):.9g} {across(TEMP_C):.9g} {vbe(TEMP_C):.9g} 0.9")
    fit.append(f"fit trim {32 * CHOSEN['TRIM_GAIN_STEP'] * across(TEMP_C):.9g} {across(TEMP_C):.9g}")
    for index, rail in enumerate(model_fit.SWEEP_RAILS):
        fit.append(f"fit rail {64 + index} {vref(TEMP_C, rail=rail):.9g}")
    for point, celsius in zip((2, 4), model_fit.sweep_temps(TEMP_C)):
        fit.append(f"fit temp {point} {vref(celsius):.9g} {across(celsius):.9g} "
                   f"{vbe(celsius):.9g} 0.9")
    comparator = [f"fit comparator_offset {CHOSEN['CMP_OFFSET']:.9g}",
                  f"fit comparator_delay {CHOSEN['CMP_DELAY_NS'] * 1e-9:.9g}"]
    tau = CHOSEN["TAU_START_NS"] * 1e-9
    released = CHOSEN["VDD_RELEASE"] / RAIL * RAMP
    start = [f"fit start {released + tau * math.log(10 / 9):.9g} {released + tau * math.log(10):.9g} "
             f"{released + CHOSEN['T_BIAS_OK_NS'] * 1e-9:.9g}"]
    logs = {"fit.log": fit, "cmp.log": comparator, "start.log": start}
    for name, lines in logs.items():
        if drop:
            lines[:] = [line for line in lines if not line.startswith(drop)]
        if garble:
            lines[:] = [line.replace(garble[0], garble[1]) if line.startswith(garble[0]) else line
                        for line in lines]
        with open(os.path.join(folder, name), "w") as handle:
            handle.write("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_TEMP=str(TEMP_C), SIGNOFF_VDD=str(RAIL),
                       SIGNOFF_RAMP=str(RAMP))
    return subprocess.run([sys.executable, SCRIPT, "--root", ROOT, "fit.log", "cmp.log", "start.log"],
                          cwd=folder, env=environment, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "fit":
            values[words[1]] = float(words[2])
        elif len(words) == 3 and words[1] == "=":
            values[words[0]] = float(words[2])
    return values


class LineFit(unittest.TestCase):
    def test_known_line_in_both_orders(self):
        xs = [-16.0, 0.0, 15.0]
        ys = [3.0 - 0.5 * x for x in xs]
        for order in (slice(None), slice(None, None, -1)):
            slope, intercept = model_fit.line_fit(xs[order], ys[order])
            self.assertAlmostEqual(slope, -0.5, places=12)
            self.assertAlmostEqual(intercept, 3.0, places=12)


class Fit(unittest.TestCase):
    def test_recovers_the_chosen_model(self):
        with tempfile.TemporaryDirectory() as folder:
            write_logs(folder)
            result = run(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            values = figures(result.stdout)
        for name, chosen in CHOSEN.items():
            self.assertAlmostEqual(values[name], chosen, delta=1e-4 * abs(chosen) + 1e-9, msg=name)
        self.assertEqual(values["code_transistors"], search())
        self.assertEqual(values["code_model"], search())
        self.assertEqual(values["code_error_steps"], 0)
        self.assertLess(values["vref_error_mv"], 0.01)

    def test_code_error_is_the_distance_either_way(self):
        for shift in (2, -2):
            with tempfile.TemporaryDirectory() as folder:
                write_logs(folder, search_code=search() + shift)
                values = figures(run(folder).stdout)
            self.assertEqual(values["code_error_steps"], 2)
            self.assertLess(values["vref_error_mv"], 0.01)

    def test_missing_or_garbled_lines_fail(self):
        for broken in ({"drop": "fit temp 4"}, {"drop": "fit rail 66"}, {"drop": "search code"},
                       {"drop": "fit comparator_delay"}, {"garble": ("fit dac 16", "fit dac 16 x")},
                       {"garble": ("fit start", "fit start nan")}):
            with tempfile.TemporaryDirectory() as folder:
                write_logs(folder, **broken)
                result = run(folder)
            self.assertNotEqual(result.returncode, 0, broken)
            self.assertNotIn("code_error_steps", result.stdout, broken)


if __name__ == "__main__":
    unittest.main()
