"""Known answers for benches/blocks/noise_share.py: a generator list with chosen shares, and broken lists."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "benches", "blocks", "noise_share.py")

# generator powers in units of 1e-14 V^2, 10 in all, named as ngspice names them
GENERATORS = {
    "n.xtop.xcore.xra_000.nr1_body thermal noise": 3.0,
    "n.xtop.xcore.xra_000.nr1_body 1/f noise": 1.0,
    "n.xtop.xcore.xra_000.nr1_end 1 parasitic shot noise": 0.0,
    "n.xtop.xamp.xmn_in_0.nsg13_hv_nmos_flicker": 5.0,
    "n.xtop.xamp.xmn_in_0.nsg13_hv_nmos_idid": 1.0,
}
TOTAL = 1e-13 ** 0.5


def generator_list(total=TOTAL, extra=""):
    # the whole-device lines of OSDI models do not match their generators
    lines = ["inoise_total = 4.1e-06", "inoise_total_n.xtop.xcore.xra_000.nr1 = 2.0e-06",
             f"onoise_total = {total:.9e}",
             "onoise_total_n.xtop.xcore.xra_000.nr1 = 9.6e-06",
             "onoise_total_n.xtop.xamp.xmn_in_0.nsg13_hv_nmos = 5.6e-06",
             "onoise_total_n.xtop.xamp.xmn_in_0.nsg13_hv_nmos_flicker = 0.000000e+00"]
    lines += [f"onoise_total_{name} = {(power * 1e-14) ** 0.5:.9e}" for name, power in GENERATORS.items()]
    return "\n".join(lines) + "\n" + extra


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, "noise_generators.txt"), "w") as handle:
                handle.write(text)
        return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder))


def figures(output):
    return {words[0]: float(words[2]) for words in map(str.split, output.splitlines())
            if len(words) == 3 and words[1] == "="}


class Shares(unittest.TestCase):
    def test_known_shares(self):
        result = run(generator_list())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout), {"resistor_share_pct": 40.0,
                                                  "resistor_flicker_share_pct": 10.0,
                                                  "mos_flicker_share_pct": 50.0})

    def test_total_within_the_tolerance(self):
        for scale in (1.0004, 0.9996):
            result = run(generator_list(TOTAL * scale))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(figures(result.stdout)["resistor_share_pct"], 40.0)


class BrokenLists(unittest.TestCase):
    def assertFails(self, text):
        result = run(text)
        self.assertNotEqual(result.returncode, 0, text)
        self.assertEqual(result.stdout, "")
        self.assertIn("noise_share:", result.stderr)
        self.assertNotIn("Traceback", result.stderr)

    def test_generators_not_adding_up(self):
        # 0.1% on power is 0.05% on the total voltage
        for scale in (1.0006, 0.9994, 2.0, 0.5):
            self.assertFails(generator_list(TOTAL * scale))
        self.assertFails(generator_list(extra="onoise_total_n.xtop.xamp.xmn_in_1.nsg13_hv_nmos_idid = 1.0e-08\n"))

    def test_garbled_lines(self):
        for extra in ("onoise_total_n.xtop.xamp.xmn_in_1.nsg13_hv_nmos_idid = 1.0e-0x\n",
                      "onoise_total_n.xtop.xamp.xmn_in_1.nsg13_hv_nmos_idid 1.0e-08\n",
                      "onoise_total_n.xtop.xamp.xmn_in_1.nsg13_hv_nmos_idid = nan\n",
                      "onoise_total_n.xtop.xamp.xmn_in_1.nsg13_hv_nmos_idid = -1.0e-08\n",
                      "onoise_total_n.xtop.xamp.xmn_in_1.nsg13_hv_nmos_idid =\n"):
            self.assertFails(generator_list(extra=extra))
        self.assertFails(generator_list().replace(f"onoise_total = {TOTAL:.9e}", "onoise_total = nan"))

    def test_missing_list_or_total(self):
        self.assertFails(None)
        self.assertFails("")
        self.assertFails("\n".join(line for line in generator_list().splitlines()
                                   if not line.startswith("onoise_total =")))
        self.assertFails(f"onoise_total = {TOTAL:.9e}\n")


if __name__ == "__main__":
    unittest.main()
