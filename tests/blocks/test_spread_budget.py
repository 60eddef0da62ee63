"""Known answers for benches/blocks/spread_budget.py and .sh: which devices keep their mismatch, and broken runs."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "benches", "blocks", "spread_budget.py")
SHELL = os.path.join(ROOT, "benches", "blocks", "spread_budget.sh")
sys.path.insert(0, os.path.join(ROOT, "tests"))

import stand_in  # noqa: E402

NETLIST = """\
* cells
.subckt brr_core vref x vss
xq1_0 x b1 tail vss npn13G2 selft=0
XQ1_1 x b1 tail vss npn13G2 selft=0
xq2_0 y b2 tail vss npn13G2 selft=0
xq3_0 z b3 tail vss npn13G2 selft=0
xq4_0 b1 b4 vss vss npn13G2 selft=0
xq5_0 b2 b5 vss vss npn13G2 selft=0
xra_000 chain ra_1 vss rppd w=1u l=20u b=0
xmp7_0 la lg vref vref sg13_hv_pmos w=2u l=10u
xmp8_0 lb lg vref vref sg13_hv_pmos w=2u l=10u
xmp6_0 isense lg vref vref sg13_hv_pmos w=2u l=10u
xsw_t0 tr1 t0b n4 vss sg13_hv_nmos w=20u l=0.45u
xmx vref x xs vss sg13_hv_nmos w=40u l=1u
xmd xs xs vss vss sg13_hv_nmos w=40u l=1u
xcm x vref cap_cmim w=34u l=34u
.ends brr_core
.subckt brr_offset_dac vref lg lb la vss
xf0 la d0 vref vref sg13_hv_pmos w=1u l=10u
.ends
.subckt brr_current_amp vdd vss is ref
xm1 is is vss vss sg13_hv_nmos w=4u l=4u
.ends
.subckt brr_startup vdd vss ref x ok
xm1 ok x vdd vdd sg13_hv_pmos w=1u l=8u
.ends
.subckt brr_comparator in out vss
xq1_0 out in vss vss sg13_hv_nmos w=1u l=1u
.ends
x1 vref x 0 brr_core
"""

KIT_DEVICES = {("brr_core", name) for name in (
    "xq1_0", "XQ1_1", "xq2_0", "xq3_0", "xq4_0", "xq5_0", "xra_000", "xmp7_0", "xmp8_0",
    "xmp6_0", "xsw_t0", "xmx", "xmd")} | {("brr_offset_dac", "xf0"), ("brr_current_amp", "xm1"),
                                          ("brr_startup", "xm1"), ("brr_comparator", "xq1_0")}

KEPT = {
    "pair_q1q2": {("brr_core", "xq1_0"), ("brr_core", "XQ1_1"), ("brr_core", "xq2_0")},
    "q4_q5": {("brr_core", "xq4_0"), ("brr_core", "xq5_0")},
    "resistors": {("brr_core", "xra_000")},
    "load_dac": {("brr_core", "xmp7_0"), ("brr_core", "xmp8_0"), ("brr_offset_dac", "xf0")},
    "rest": {("brr_core", "xq3_0"), ("brr_core", "xmp6_0"), ("brr_core", "xsw_t0"),
             ("brr_core", "xmx"), ("brr_core", "xmd"), ("brr_current_amp", "xm1"),
             ("brr_startup", "xm1")},
}


def copy(netlist, *arguments):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "cells.spice")
        with open(path, "w") as handle:
            handle.write(netlist)
        return subprocess.run([sys.executable, SCRIPT, path] + list(arguments),
                              capture_output=True, text=True)


def switched_off(text):
    off, subckt = set(), None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            subckt = words[1]
        elif line.endswith(" mm_ok=0"):
            off.add((subckt, words[0]))
    return off


class Groups(unittest.TestCase):
    def test_each_group_keeps_only_its_devices(self):
        for group, kept in KEPT.items():
            result = copy(NETLIST, group)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(switched_off(result.stdout), KIT_DEVICES - kept, group)
            changed = len(KIT_DEVICES - kept)
            self.assertIn(f"{group}, mismatch off on {changed} devices", result.stderr)

            # the rest of each line, and every other line, is left as it was
            self.assertEqual(result.stdout.replace(" mm_ok=0", ""), NETLIST)
            self.assertEqual(result.stdout.count("mm_ok=0"), changed)

    def test_all_is_an_unchanged_copy(self):
        result = copy(NETLIST, "all")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, NETLIST)


class BrokenInputs(unittest.TestCase):
    def assertFails(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("spread_budget", result.stderr)
        self.assertNotIn("Traceback", result.stderr)

    def test_unknown_group_or_arguments(self):
        self.assertFails(copy(NETLIST, "pair"))
        self.assertFails(copy(NETLIST))
        self.assertFails(subprocess.run([sys.executable, SCRIPT, "/nonexistent/cells.spice", "rest"],
                                        capture_output=True, text=True))

    def test_numbered_instances_fail(self):
        # an extracted core names its devices x1, x2 and so on
        extracted = NETLIST.replace("xq1_0 ", "x1 ").replace("XQ1_1 ", "x2 ").replace("xq2_0 ", "x3 ")
        self.assertFails(copy(extracted, "pair_q1q2"))
        self.assertFails(copy(NETLIST.replace("xmp7_0 ", "x4 ").replace("xmp8_0 ", "x5 "), "load_dac"))
        self.assertFails(copy(NETLIST.replace(".subckt brr_startup", ".subckt brr_start"), "rest"))


SEARCH = {"all": ("2.35712", "2.35688", "17", "-0.41"), "load_dac": ("2.35590", "2.35701", "12", "1.52")}
PLAIN = {"pair_q1q2": "2.36011", "q4_q5": "2.35702", "resistors": "2.35644", "rest": "2.35731"}


def answers():
    logs = {}
    for group, (before, after, code, swap) in SEARCH.items():
        logs[group] = (f"Circuit: spread_budget\nvref_before_v = {before}\nswap_before_mv = {swap}\n"
                       f"vref_after_v = {after}\nswap_after_mv = 0.02\ncode = {code}\n")
    for group, before in PLAIN.items():
        logs[group] = f"Circuit: spread_budget\nvref_before_v = {before}\n"
    return logs


def budget(logs, netlist=NETLIST, failing=()):
    return stand_in.run_bench(SHELL, {f"run_{group}": text for group, text in logs.items()}, netlist,
                              [f"run_{group}" for group in failing], keep="run_load_dac.sp")


class Shell(unittest.TestCase):
    def test_figures_of_every_group(self):
        result, deck = budget(answers())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "vref_all_v = 2.35712", "vref_all_after_v = 2.35688", "code_all = 17", "swap_all_mv = -0.41",
            "vref_load_dac_v = 2.35590", "vref_load_dac_after_v = 2.35701", "code_load_dac = 12",
            "swap_load_dac_mv = 1.52",
            "vref_pair_q1q2_v = 2.36011", "vref_q4_q5_v = 2.35702", "vref_resistors_v = 2.35644",
            "vref_rest_v = 2.35731"])
        self.assertIn(".include cells_load_dac.spice", deck)
        self.assertIn("if 1 > 0", deck)

    def test_broken_runs_fail_with_no_figures(self):
        logs = answers()
        cases = [
            (dict(logs, rest=logs["rest"] + "Error: singular matrix\n"), NETLIST, ()),
            (dict(logs, q4_q5="Circuit: spread_budget\n"), NETLIST, ()),
            (dict(logs, q4_q5="vref_before_v = 2.35x\n"), NETLIST, ()),
            (dict(logs, load_dac=logs["load_dac"].replace("swap_before_mv = 1.52\n", "")), NETLIST, ()),
            (dict(logs, all=logs["all"].replace("code = 17\n", "")), NETLIST, ()),
            (logs, NETLIST, ("resistors",)),
            (logs, NETLIST.replace("xra_000 ", "x7 "), ()),
        ]
        for logs_used, netlist, failing in cases:
            result, _ = budget(logs_used, netlist, failing)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")
            self.assertNotEqual(result.stderr, "")


if __name__ == "__main__":
    unittest.main()
