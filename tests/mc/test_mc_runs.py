"""Known answers for scripts/mc_runs.py: chosen seeds, and broken or missing runs."""
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "mc_runs.py")

# nominal 2 V and a 0.5% band, so 1.99 to 2.01 V
NOMINAL, BAND = 2.0, 0.5

# seed: code, VREF before and after, VREF_A - VREF_B before and after (mV)
SEEDS = {
    1: (16, 1.980, 2.000, 2.0, 0.1),
    2: (17, 1.982, 2.008, -2.0, -0.1),
    3: (12, 1.980, 2.012, 4.0, 0.1),
    4: (21, 1.982, 1.986, -4.0, -0.1),
    5: (9, 1.981, 2.004, 0.0, 0.0),
}


def log_text(code, before, after, swap_before, swap_after):
    return (f"Circuit: broadrailref mc\n"
            f"vref_before_v = {before}\n"
            f"swap_before_mv = {swap_before}\n"
            f"code = {code}\n"
            f"vref_after_v = {after}\n"
            f"swap_after_mv = {swap_after}\n"
            f"Note: Simulation executed from .control section\n")


def write_runs(folder, seeds=SEEDS, temperatures=(27.0,), corner="slow", vdd="3.3",
               band=BAND, logs=None):
    with open(os.path.join(folder, "brr_params.spice"), "w") as handle:
        handle.write(f"* design constants\n.param vref_nominal = {NOMINAL}\n")
    for temperature in temperatures:
        for seed, figures in seeds.items():
            run = os.path.join(folder, f"{corner}_temp_{temperature}_vdd_{vdd}_sample_{seed}")
            os.makedirs(run, exist_ok=True)
            with open(os.path.join(run, "run.sp"), "w") as handle:
                handle.write(f"broadrailref mc\n.include \"{folder}/brr_params.spice\"\n")
                if band is not None:
                    handle.write(f".param band_pct = {band}\n")
            text = log_text(*figures)
            if logs and seed in logs:
                text = logs[seed](text)
            with open(os.path.join(run, "run.log"), "w") as handle:
                handle.write(text)


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)


def summary(output):
    """Sigma and in-band lines by temperature and label."""
    sigmas, inside = {}, {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\S+) C (\w+): sigma of VREF (\S+) mV, of VREF_A - VREF_B (\S+) mV", line)
        if match:
            sigmas[(float(match[1]), match[2])] = (float(match[3]), float(match[4]))
        match = re.fullmatch(r"(\S+) C: (\d+) of (\d+) within the band after calibration", line)
        if match:
            inside[float(match[1])] = (int(match[2]), int(match[3]))
    return sigmas, inside


def table(output):
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 8 and words[1].isdigit():
            rows[(float(words[0]), int(words[1]))] = [float(word) for word in words[2:]]
    return rows


class KnownSeeds(unittest.TestCase):
    def test_sigmas_and_band_count(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder)
            result = run(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        sigmas, inside = summary(result.stdout)

        # sample sigma, n - 1 (the population sigma would read 0.89 and 8.94 mV)
        self.assertEqual(sigmas[(27.0, "before")], (1.00, 3.16))
        self.assertEqual(sigmas[(27.0, "after")], (10.00, 0.10))
        self.assertEqual(inside[27.0], (3, 5))
        self.assertIn("nominal 2 V, band +/-0.5%", result.stdout)

    def test_band_edges(self):
        # half the band keeps 2 of the seeds, twice the band all 5
        for band, count in ((0.25, 2), (1.0, 5)):
            with tempfile.TemporaryDirectory() as folder:
                write_runs(folder, band=band)
                result = run(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(summary(result.stdout)[1][27.0], (count, 5))

    def test_rows_by_seed(self):
        with tempfile.TemporaryDirectory() as folder:
            seeds = {seed: SEEDS[1 + (seed - 1) % 5] for seed in range(1, 12)}
            write_runs(folder, seeds=seeds, temperatures=(0.0, 110.0))
            result = run(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = table(result.stdout)
        self.assertEqual(len(rows), 22)
        self.assertEqual(rows[(110.0, 4)], [21, 1.982, 1.986, -0.7, -4.0, -0.1])
        self.assertEqual(rows[(0.0, 10)], [9, 1.981, 2.004, 0.2, 0.0, 0.0])
        self.assertEqual(summary(result.stdout)[1], {0.0: (7, 11), 110.0: (7, 11)})

    def test_single_seed_has_no_sigma(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, seeds={1: SEEDS[4]})
            result = run(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        sigmas, inside = summary(result.stdout)
        self.assertEqual(sigmas, {})
        self.assertEqual(inside[27.0], (0, 1))


class BrokenRuns(unittest.TestCase):
    def assertFails(self, folder):
        result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("mc_runs:", result.stderr)

    def test_missing_seed(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, seeds={seed: SEEDS[seed] for seed in (1, 2, 4, 5)})
            self.assertFails(folder)

    def test_last_seed_missing_at_one_temperature(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, temperatures=(0.0,))
            write_runs(folder, seeds={seed: SEEDS[seed] for seed in (1, 2, 3, 4)},
                       temperatures=(110.0,))
            self.assertFails(folder)

    def test_missing_or_garbled_figure(self):
        edits = (lambda text: text.replace("code = 17\n", ""),
                 lambda text: text.replace("vref_after_v = 2.008", "vref_after_v = 2.0.08"),
                 lambda text: text.replace("swap_after_mv = -0.1", "swap_after_mv = nan"),
                 lambda text: text.replace("vref_before_v = 1.982", "vref_before_v ="),
                 lambda text: "")
        for edit in edits:
            with tempfile.TemporaryDirectory() as folder:
                write_runs(folder, temperatures=(0.0, 110.0), logs={2: edit})
                self.assertFails(folder)

    def test_error_in_a_log(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, logs={5: lambda text: text + "Error: measure vref_after failed\n"})
            self.assertFails(folder)

    def test_missing_log_or_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder)
            os.remove(os.path.join(folder, "slow_temp_27.0_vdd_3.3_sample_3", "run.log"))
            self.assertFails(folder)
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, band=None)
            self.assertFails(folder)
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder)
            os.remove(os.path.join(folder, "brr_params.spice"))
            self.assertFails(folder)

    def test_two_supplies_in_one_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, vdd="3.3")
            write_runs(folder, vdd="2.97")
            self.assertFails(folder)

    def test_no_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "slow_temp_27.0_vdd_3.3"))
            self.assertFails(folder)
            self.assertFails(os.path.join(folder, "absent"))


if __name__ == "__main__":
    unittest.main()
