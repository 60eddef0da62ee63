"""Known answers for benches/offset_null_gap.py and the figures of offset_null.sh, and broken logs."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "benches", "offset_null_gap.py")
SHELL = os.path.join(ROOT, "benches", "offset_null.sh")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import offset_null_gap  # noqa: E402
import stand_in  # noqa: E402

NAMES = ("a_quarter", "a_half", "b_quarter", "b_half")

# case: DC code, transient code, ready_us
CODES = {"a_quarter": (24, 24, "172.326"), "a_half": (30, 30, "172.363"),
         "b_quarter": (8, 7, "172.375"), "b_half": (3, 3, "172.37")}

FIGURES = """\
code_dc_a_quarter = 24
code_tran_a_quarter = 24
ready_us_a_quarter = 172.326
code_dc_a_half = 30
code_tran_a_half = 30
ready_us_a_half = 172.363
code_dc_b_quarter = 8
code_tran_b_quarter = 7
ready_us_b_quarter = 172.375
code_dc_b_half = 3
code_tran_b_half = 3
ready_us_b_half = 172.37
code_gap_steps = 1
"""


def logs(codes=CODES):
    texts = {}
    for name, (dc, tran, ready) in codes.items():
        texts[f"dc_{name}.log"] = f"Circuit: offset_null dc\n\ncode = {dc}\nswap_16_mv = 1.9\n"
        texts[f"tran_{name}.log"] = (f"Circuit: offset_null tran\nready_us = {ready}\ncode = {tran}\n"
                                     f"Note: Simulation executed from .control section\n")
    return texts


def gap(texts, names=NAMES):
    with tempfile.TemporaryDirectory() as folder:
        for name, text in texts.items():
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(text)
        return subprocess.run([sys.executable, SCRIPT] + list(names), cwd=folder,
                              capture_output=True, text=True)


class LargestGap(unittest.TestCase):
    def test_unequal_gaps_in_both_orders(self):
        cases = [(16, 16, "1"), (24, 21, "1"), (8, 9, "1"), (3, 5, "1")]
        self.assertEqual(offset_null_gap.largest_gap(cases), 3)
        self.assertEqual(offset_null_gap.largest_gap(cases[::-1]), 3)

    def test_gap_either_side_of_the_dc_code(self):
        self.assertEqual(offset_null_gap.largest_gap([(10, 14, "1"), (20, 18, "1")]), 4)
        self.assertEqual(offset_null_gap.largest_gap([(14, 10, "1"), (18, 20, "1")]), 4)
        self.assertEqual(offset_null_gap.largest_gap([(0, 31, "1")]), 31)
        self.assertEqual(offset_null_gap.largest_gap([(31, 31, "1"), (0, 0, "1")]), 0)


class Figures(unittest.TestCase):
    def test_known_logs(self):
        result = gap(logs())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, FIGURES)

    def test_largest_gap_first_or_last(self):
        for codes, steps in ((dict(CODES, a_quarter=(24, 19, "172.1")), 5),
                             (dict(CODES, b_half=(3, 9, "172.1")), 6)):
            result = gap(logs(codes))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(result.stdout.splitlines()[-1], f"code_gap_steps = {steps}")

    def test_last_code_of_a_log_counts(self):
        texts = logs()
        texts["tran_a_half.log"] = "code = 2\n" + texts["tran_a_half.log"].replace("code = 30", "code = 27")
        result = gap(texts)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("code_tran_a_half = 27\n", result.stdout)
        self.assertTrue(result.stdout.endswith("code_gap_steps = 3\n"))


class BrokenLogs(unittest.TestCase):
    def assertFails(self, texts, names=NAMES):
        result = gap(texts, names)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("offset_null", result.stderr)

    def test_missing_code(self):
        for log in ("dc_b_quarter.log", "tran_a_quarter.log"):
            texts = logs()
            texts[log] = texts[log].replace("code = ", "search ended at ")
            self.assertFails(texts)

    def test_garbled_code(self):
        for code in ("2x", "-3", "32", "", "1.5e1", "nan"):
            texts = logs()
            texts["tran_b_half.log"] = texts["tran_b_half.log"].replace("code = 3", f"code = {code}")
            self.assertFails(texts)

    def test_missing_or_garbled_ready(self):
        for ready in (None, "", "nan", "17x"):
            texts = logs()
            old = "ready_us = 172.363\n"
            texts["tran_a_half.log"] = texts["tran_a_half.log"].replace(
                old, "" if ready is None else f"ready_us = {ready}\n")
            self.assertFails(texts)

    def test_missing_log_or_error(self):
        texts = logs()
        del texts["dc_b_half.log"]
        self.assertFails(texts)
        texts = logs()
        texts["dc_a_half.log"] += "Error: the offset search sweep stopped after 40 of 64 points\n"
        self.assertFails(texts)
        self.assertFails(logs(), names=())


NETLIST = """\
.subckt sg13g2_buf_1 A X VDD VSS
.ends
.subckt brr_core vref lg la lb
""" + "".join(f"xmp{side}_{unit} {net} lg vref vref sg13_hv_pmos w=2u l=10u\n"
              for side, net in ((7, "la"), (8, "lb")) for unit in range(4)) + ".ends\n"


def bench(texts, failing=()):
    logs = {name[:-len(".log")]: text for name, text in texts.items()}
    return stand_in.run_bench(SHELL, logs, NETLIST, failing)[0]


# the bench itself checks for build/rtl/brr_cal_cosim.vvp, which make rtl builds
class Bench(unittest.TestCase):
    def test_figures_as_printed(self):
        result = bench(logs())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, FIGURES)

    def test_failed_simulation(self):
        for deck in ("dc_a_quarter", "tran_b_half"):
            result = bench(logs(), failing=(deck,))
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")
            self.assertIn(f"ngspice failed on {deck}.sp", result.stderr)

    def test_missing_code(self):
        texts = logs()
        texts["tran_b_quarter.log"] = "ready was never asserted\n"
        result = bench(texts)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
