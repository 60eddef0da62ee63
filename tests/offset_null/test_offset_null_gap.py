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

NAMES = ("a_quarter", "a_half", "b_quarter", "b_half", "b_near")

# case: DC code, then code and ready_us at 1 MHz and at 1.25 MHz
CODES = {"a_quarter": (24, 24, "172.326", 24, "140.31"), "a_half": (30, 30, "172.363", 29, "140.32"),
         "b_quarter": (8, 7, "172.375", 11, "140.308"), "b_half": (3, 3, "172.37", 4, "140.33"),
         "b_near": (12, 12, "172.36", 13, "140.29")}

FIGURES = """\
code_dc_a_quarter = 24
code_tran_a_quarter = 24
ready_us_a_quarter = 172.326
code_tran_fast_clock_a_quarter = 24
ready_us_fast_clock_a_quarter = 140.31
code_dc_a_half = 30
code_tran_a_half = 30
ready_us_a_half = 172.363
code_tran_fast_clock_a_half = 29
ready_us_fast_clock_a_half = 140.32
code_dc_b_quarter = 8
code_tran_b_quarter = 7
ready_us_b_quarter = 172.375
code_tran_fast_clock_b_quarter = 11
ready_us_fast_clock_b_quarter = 140.308
code_dc_b_half = 3
code_tran_b_half = 3
ready_us_b_half = 172.37
code_tran_fast_clock_b_half = 4
ready_us_fast_clock_b_half = 140.33
code_dc_b_near = 12
code_tran_b_near = 12
ready_us_b_near = 172.36
code_tran_fast_clock_b_near = 13
ready_us_fast_clock_b_near = 140.29
code_gap_steps = 1
code_gap_fast_clock_steps = 3
"""


# a run halted where ready rose, as the deck does
def tran_log(code, ready):
    return (f"Circuit: offset_null tran\n10: condition met: stop  when v(ready) > v(logic_half)\n"
            f"doAnalyses: pause requested\n\ntran simulation interrupted\n"
            f"ready_us = {ready}\ncode = {code}\n"
            f"Note: Simulation executed from .control section\n")


def logs(codes=CODES):
    texts = {}
    for name, (dc, tran, ready, fast, fast_ready) in codes.items():
        texts[f"dc_{name}.log"] = f"Circuit: offset_null dc\n\ncode = {dc}\nswap_16_mv = 1.9\n"
        texts[f"tran_{name}.log"] = tran_log(tran, ready)
        texts[f"tran_fast_clock_{name}.log"] = tran_log(fast, fast_ready)
    return texts


def figure(stdout, name):
    values = [line.split(" = ")[1] for line in stdout.splitlines() if line.startswith(f"{name} = ")]
    if len(values) != 1:
        raise AssertionError(f"{name} printed {len(values)} times")
    return values[0]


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
        for codes, steps in ((dict(CODES, a_quarter=(24, 19, "172.1", 24, "140.3")), 5),
                             (dict(CODES, b_half=(3, 9, "172.1", 4, "140.3")), 6)):
            result = gap(logs(codes))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(figure(result.stdout, "code_gap_steps"), str(steps))
            self.assertEqual(figure(result.stdout, "code_gap_fast_clock_steps"), "3")

    def test_fast_clock_gap_on_its_own_logs(self):
        for codes, steps in ((dict(CODES, a_quarter=(24, 24, "172.3", 16, "140.3")), 8),
                             (dict(CODES, b_half=(3, 3, "172.3", 0, "140.3")), 3),
                             (dict(CODES, b_quarter=(8, 7, "172.3", 8, "140.3")), 1)):
            result = gap(logs(codes))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(figure(result.stdout, "code_gap_steps"), "1")
            self.assertEqual(figure(result.stdout, "code_gap_fast_clock_steps"), str(steps))

    def test_last_code_of_a_log_counts(self):
        texts = logs()
        texts["tran_a_half.log"] = "code = 2\n" + texts["tran_a_half.log"].replace("code = 30", "code = 27")
        texts["tran_fast_clock_b_half.log"] = texts["tran_fast_clock_b_half.log"] + "code = 10\n"
        result = gap(texts)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("code_tran_a_half = 27\n", result.stdout)
        self.assertIn("code_tran_fast_clock_b_half = 10\n", result.stdout)
        self.assertEqual(figure(result.stdout, "code_gap_steps"), "3")
        self.assertEqual(figure(result.stdout, "code_gap_fast_clock_steps"), "7")


class BrokenLogs(unittest.TestCase):
    def assertFails(self, texts, names=NAMES):
        result = gap(texts, names)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("offset_null", result.stderr)

    def test_missing_code(self):
        for log in ("dc_b_quarter.log", "tran_a_quarter.log", "tran_fast_clock_a_half.log"):
            texts = logs()
            texts[log] = texts[log].replace("code = ", "search ended at ")
            self.assertFails(texts)

    def test_garbled_code(self):
        for log, old in (("tran_b_half.log", "code = 3"), ("tran_fast_clock_b_half.log", "code = 4")):
            for code in ("2x", "-3", "32", "", "1.5e1", "nan"):
                texts = logs()
                texts[log] = texts[log].replace(old, f"code = {code}")
                self.assertFails(texts)

    def test_missing_or_garbled_ready(self):
        for log, old in (("tran_a_half.log", "ready_us = 172.363\n"),
                         ("tran_fast_clock_a_half.log", "ready_us = 140.32\n")):
            for ready in (None, "", "nan", "17x"):
                texts = logs()
                texts[log] = texts[log].replace(old, "" if ready is None else f"ready_us = {ready}\n")
                self.assertFails(texts)

    def test_fast_clock_run_that_never_ended(self):
        texts = logs()
        texts["tran_fast_clock_b_quarter.log"] = ("Circuit: offset_null tran\n"
                                                  "ready was never asserted\n")
        self.assertFails(texts)
        texts = logs()
        texts["tran_fast_clock_a_quarter.log"] += "Error: the fast clock run has no ready\n"
        self.assertFails(texts)

    def test_missing_log_or_error(self):
        for log in ("dc_b_half.log", "tran_fast_clock_a_half.log"):
            texts = logs()
            del texts[log]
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


def bench(texts, failing=(), keep=None):
    logs = {name[:-len(".log")]: text for name, text in texts.items()}
    result, kept = stand_in.run_bench(SHELL, logs, NETLIST, failing, keep)
    return (result, kept) if keep else result


# the bench itself checks for build/rtl/brr_cal_cosim.vvp, which make rtl builds
class Bench(unittest.TestCase):
    def test_figures_as_printed(self):
        result = bench(logs())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, FIGURES)

    def test_clock_and_stop_time_of_each_set(self):
        # 40 us for bias_ok and 163 cycles
        for deck, clock, stop in (("tran_a_half.sp", "1e6", "203u"),
                                  ("tran_fast_clock_b_half.sp", "1.25e6", "170.4u")):
            result, text = bench(logs(), keep=deck)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn(f"Vclk clk 0 sin({{vdd_logic/2}} {{vdd_logic/2}} {clock} 0 0 -90)\n", text)
            self.assertIn(f"\ntran 20n {stop} 0 100n uic\n", text)
            self.assertNotIn("@", text)

    def test_failed_simulation(self):
        for deck in ("dc_a_quarter", "tran_b_half", "tran_fast_clock_a_half"):
            result = bench(logs(), failing=(deck,))
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")
            self.assertIn(f"ngspice failed on {deck}.sp", result.stderr)

    def test_missing_code(self):
        for log in ("tran_b_quarter.log", "tran_fast_clock_b_quarter.log"):
            texts = logs()
            texts[log] = "ready was never asserted\n"
            result = bench(texts)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
