"""Known answers for the readers of the datasheet plots, and broken or cut-short data."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPTS = os.path.join(ROOT, "scripts")
sys.path.insert(0, SCRIPTS)

# the readers import no matplotlib, so these run under the system python
import plot_psrr  # noqa: E402
import plot_startup  # noqa: E402
import plot_tempco  # noqa: E402


def write(folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(script, *arguments):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, script)] + list(arguments),
                          capture_output=True, text=True)


# tempco: a bow with its top at 55 C
BOW = [1.2 + 1e-3 * (1 - ((5 * step - 55) / 55) ** 2) for step in range(23)]


def sweep(vref, temperatures=None):
    temperatures = temperatures or [5.0 * step for step in range(len(vref))]
    return "".join(f" {t:.6e}  {v:.9e}\n" for t, v in zip(temperatures, vref))


def tempco_run(folder, corner, vref=BOW, log="code = 17\ntc_ppm = 6.34\n"):
    run_dir = os.path.join(folder, f"{corner}_vdd_3.3")
    write(run_dir, "tempco.txt", sweep(vref))
    write(run_dir, "run.log", "Circuit: broadrailref tempco\n" + log)
    return run_dir


class Tempco(unittest.TestCase):
    def test_span_of_a_bow(self):
        with tempfile.TemporaryDirectory() as folder:
            corner, temperature, vref, figures = plot_tempco.read_run(tempco_run(folder, "slow"))
        self.assertEqual(corner, "slow")
        self.assertEqual(temperature[1], 5.0)
        self.assertEqual(figures["code"], "17")
        self.assertEqual(plot_tempco.summary(corner, vref, figures),
                         "slow: vref 1.20000 to 1.20100 V, span 1.00 mV, tc 6.34 ppm/C")

    def test_span_of_unequal_ends_in_both_orders(self):
        rising = [1.1995 + 0.0001 * step for step in range(23)]
        for vref in (rising, rising[::-1]):
            self.assertEqual(plot_tempco.summary("fast", vref, {"tc_ppm": "7.9"}),
                             "fast: vref 1.19950 to 1.20170 V, span 2.20 mV, tc 7.9 ppm/C")

    def test_broken_sweeps_fail(self):
        texts = (sweep(BOW[:22]),
                 sweep(BOW[:22]) + " 1.100000e+02\n",
                 sweep(BOW, [10.0 * step for step in range(23)]),
                 sweep(BOW).replace("1.200000000e+00", "nan", 1),
                 sweep(BOW).replace("1.200000000e+00", "1.2x0", 1),
                 "")
        for text in texts:
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(ValueError):
                    plot_tempco.read_sweep(write(folder, "tempco.txt", text))

    def test_broken_logs_fail(self):
        for log in ("code = 17\n", "tc_ppm = 6.34\n", "code = 17\ntc_ppm = x\n",
                    "code = 1.7\ntc_ppm = 6.34\n", "code = 17\ntc_ppm = 6.34\nError: no convergence\n"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(ValueError):
                    plot_tempco.read_run(tempco_run(folder, "typical", log=log))

    def test_script_fails_on_any_broken_run(self):
        for order in (1, -1):
            with tempfile.TemporaryDirectory() as folder:
                runs = [tempco_run(folder, "typical"), tempco_run(folder, "slow", vref=BOW[:20])]
                result = run("plot_tempco.py", os.path.join(folder, "out.png"), *runs[::order])
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertIn("plot_tempco:", result.stderr)
                self.assertFalse(os.path.exists(os.path.join(folder, "out.png")))


# psrr: 10 Hz to 10 MHz in decades, with points outside that range
DECADES = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8]


def table(frequency, rejection):
    return "".join(f" {f:.6e}  {r:.6e}\n" for f, r in zip(frequency, rejection))


def psrr_run(folder, name, rejection, deck=".param vdd=2.97\n.temp 110\n", log=""):
    run_dir = os.path.join(folder, name)
    write(run_dir, "psrr.txt", table(DECADES, rejection))
    write(run_dir, "run.sp", "broadrailref psrr\n" + deck)
    write(run_dir, "run.log", "Circuit: broadrailref psrr\n" + log)
    return run_dir


class Psrr(unittest.TestCase):
    def test_interpolation_in_log_frequency(self):
        frequency, falling = [10.0, 100.0, 1000.0], [60.0, 40.0, 30.0]
        self.assertEqual(plot_psrr.at(frequency, falling, 10), 60.0)
        self.assertEqual(plot_psrr.at(frequency, falling, 100), 40.0)
        self.assertAlmostEqual(plot_psrr.at(frequency, falling, 10 ** 1.5), 50.0, places=9)
        self.assertAlmostEqual(plot_psrr.at(frequency, falling, 10 ** 2.5), 35.0, places=9)

        # linear in frequency would give 50 dB at 55 Hz
        self.assertAlmostEqual(plot_psrr.at(frequency, falling, 55), 45.19, places=2)

        rising = falling[::-1]
        self.assertAlmostEqual(plot_psrr.at(frequency, rising, 10 ** 1.5), 35.0, places=9)
        self.assertEqual(plot_psrr.at(frequency, rising, 1000), 60.0)

    def test_points_outside_the_sweep_fail(self):
        for point in (5.0, 2000.0):
            with self.assertRaises(ValueError):
                plot_psrr.at([10.0, 100.0, 1000.0], [60.0, 40.0, 30.0], point)

    def test_least_rejection_in_both_orders(self):
        # the dips at 1 Hz and 100 MHz are outside the plotted range
        inside = [70.0, 65.0, 50.0, 44.0, 31.0, 26.0, 20.0]
        for values in (inside, inside[::-1]):
            rejection = [5.0] + values + [3.0]
            at_10, at_1meg, least = plot_psrr.summary(DECADES, rejection)
            self.assertEqual(least, 20.0)
            self.assertEqual((at_10, at_1meg), (values[0], values[5]))

    def test_known_run(self):
        with tempfile.TemporaryDirectory() as folder:
            name, vdd, temp, frequency, rejection = plot_psrr.read_run(
                psrr_run(folder, "fast_vdd_2.97", [5.0, 70, 65, 50, 44, 31, 26, 20, 3]))
        self.assertEqual((name, vdd, temp), ("fast_vdd_2.97", 2.97, 110.0))
        self.assertEqual(frequency, DECADES)
        self.assertEqual(rejection[-2], 20.0)

    def test_broken_sweeps_fail(self):
        good = [5.0, 70, 65, 50, 44, 31, 26, 20, 3]
        texts = (table(DECADES[:7], good),
                 table(DECADES[2:], good[2:]),
                 table(DECADES, good)[:-14],
                 table(DECADES, good).replace("2.000000e+01", "nan"),
                 table(DECADES, good).replace("2.000000e+01", "2.0e+0l"),
                 table(DECADES[:4] + [1e3] + DECADES[5:], good),
                 "")
        for text in texts:
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(ValueError):
                    plot_psrr.read_rejection(write(folder, "psrr.txt", text))

    def test_broken_deck_or_log_fails(self):
        good = [5.0, 70, 65, 50, 44, 31, 26, 20, 3]
        for deck, log in ((".param vdd=3.3\n", ""), (".temp 27\n", ""),
                          (".param vdd=3.3\n.temp 27\n", "Error: singular matrix\n")):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(ValueError):
                    plot_psrr.read_run(psrr_run(folder, "slow", good, deck=deck, log=log))

    def test_script_fails_on_any_broken_run(self):
        good = [5.0, 70, 65, 50, 44, 31, 26, 20, 3]
        for order in (1, -1):
            with tempfile.TemporaryDirectory() as folder:
                runs = [psrr_run(folder, "typical", good), psrr_run(folder, "slow", good)]
                write(runs[1], "psrr.txt", table(DECADES[:6], good))
                result = run("plot_psrr.py", os.path.join(folder, "out.png"), *runs[::order])
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertIn("plot_psrr:", result.stderr)


# start-up: three samples to 250 us, column k holding k + row / 10
def waves(times=(0.0, 125e-6, 250e-6)):
    lines = []
    for row, time in enumerate(times):
        fields = []
        for index in range(len(plot_startup.COLUMNS)):
            fields += [f"{time:.6e}", f"{index + row / 10:.6e}"]
        lines.append(" " + " ".join(fields) + "\n")
    return "".join(lines)


def levels(**bits):
    """One sample of the DAC outputs, 1.2 V for the bits named."""
    return {f"dac{bit}": [1.2 if bits.get(f"dac{bit}") else 0.0] for bit in range(5)}


class Startup(unittest.TestCase):
    def test_known_waves(self):
        with tempfile.TemporaryDirectory() as folder:
            time, values = plot_startup.read_waves(write(folder, "waves.txt", waves()))
        self.assertEqual(time, [0.0, 125.0, 250.0])
        self.assertEqual(values["vref"], [0.0, 0.1, 0.2])
        self.assertEqual(values["hb"], [2.0, 2.1, 2.2])
        self.assertEqual(values["dac4"], [9.0, 9.1, 9.2])
        self.assertEqual(values["dac0"], [13.0, 13.1, 13.2])
        self.assertEqual(values["x"], [14.0, 14.1, 14.2])

    def test_dac_code_weights(self):
        for bit in range(5):
            self.assertEqual(plot_startup.dac_code(levels(**{f"dac{bit}": True}), 0.6), [1 << bit])
        self.assertEqual(plot_startup.dac_code(levels(dac4=True, dac1=True), 0.6), [18])
        self.assertEqual(plot_startup.dac_code(levels(dac3=True, dac2=True, dac0=True), 0.6), [13])
        self.assertEqual(plot_startup.dac_code(levels(), 0.6), [0])

    def test_dac_code_threshold(self):
        values = {f"dac{bit}": [0.0, 0.6, 0.61, 1.2] for bit in range(5)}
        values["dac4"] = [1.2, 1.2, 0.0, 0.0]
        self.assertEqual(plot_startup.dac_code(values, 0.6), [16, 16, 15, 15])

    def test_broken_waves_fail(self):
        texts = (waves((0.0, 125e-6, 200e-6)),
                 waves()[:-40] + "\n",
                 waves().replace("1.300000e+01", "nan", 1),
                 waves().replace("1.300000e+01", "1.3e+0l", 1),
                 "")
        for text in texts:
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(ValueError):
                    plot_startup.read_waves(write(folder, "waves.txt", text))

    def test_script_fails_cleanly(self):
        with tempfile.TemporaryDirectory() as folder:
            cut = write(folder, "waves.txt", waves((0.0, 100e-6)))
            for arguments in ((os.path.join(folder, "absent.txt"), os.path.join(folder, "out.png")),
                              (cut, os.path.join(folder, "out.png")),
                              (cut,)):
                result = run("plot_startup.py", *arguments)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertNotIn("Traceback", result.stderr)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.png")))


if __name__ == "__main__":
    unittest.main()
