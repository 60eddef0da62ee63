"""scripts/magic_drc_places.py on a small Magic dump: two npn13G2 instances side by side."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "magic_drc_places.py")

CNTB = "Metal enclosure of ContBar < 0.05um (CntB.h1)"
LUD = "Extension of tie diffusion beyond tie contact < 6.0um (LU.d, LU.d1)"

# The LU.d strip runs over both rings, the one at 30 30 lies outside every cell, and
# the CntB.h1 box in the second instance is taller than the cell's own.
DUMP = f"""total\t5
error\t{CNTB}\t9.125 1 10.875 1.01
error\t{LUD}\t6.85 3.08 19.15 3.58
error\t{LUD}\t30 30 31 31
error\t{LUD}\t6.85 3.08 19.15 3.58
error\t{CNTB}\t15.125 1 16.875 1.02
instance\tnpn13G2_0\tnpn13G2\t0\t6.72 -3.26 13.28 3.71
instance\tnpn13G2_1\tnpn13G2\t0\t12.72 -3.26 19.28 3.71
cell\tnpn13G2\t-3.28 -3.26 3.28 3.71
cell_error\tnpn13G2\t{CNTB}\t-0.875 1 0.875 1.01
cell_error\tnpn13G2\t{LUD}\t-3.15 3.08 3.15 3.58
end
"""

KNOWN = """magic_drc_errors = 4
magic_drc_errors_kit = 2
  npn13G2 CntB.h1 = 1
  npn13G2 LU.d = 1
magic_drc_errors_own = 2
  CntB.h1 = 1
  LU.d = 1
magic_drc_error_tiles = 5
"""


class MagicDrcPlaces(unittest.TestCase):
    def count(self, text, *options):
        with tempfile.TemporaryDirectory() as folder:
            dump = os.path.join(folder, "magic_drc.txt")
            places = os.path.join(folder, "own.txt")
            with open(dump, "w") as file:
                file.write(text)
            result = subprocess.run([sys.executable, SCRIPT, dump, "--own-list", places, *options],
                                    capture_output=True, text=True)
            own = None
            if os.path.exists(places):
                with open(places) as file:
                    own = file.read()
            return result, own

    def test_known_counts(self):
        result, own = self.count(DUMP)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, KNOWN)
        self.assertEqual(own, "CntB.h1\t15.125 1 16.875 1.02\nLU.d\t30 30 31 31\n")

    def test_gate_fails_on_own_errors(self):
        result, _ = self.count(DUMP, "--gate-own")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("2 errors in the core's own drawing", result.stderr)

    def test_gate_passes_kit_errors(self):
        text = "".join(line for line in DUMP.splitlines(True) if "30 30" not in line and "1.02" not in line)
        result, own = self.count(text, "--gate-own")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("magic_drc_errors_own = 0", result.stdout)
        self.assertEqual(own, "")

    def test_broken_dumps_fail(self):
        cases = {
            "unfinished": DUMP.replace("end\n", ""),
            "garbled line": DUMP.replace("cell\tnpn13G2\t", "cell npn13G2 "),
            "bad box": DUMP.replace("30 30 31 31", "30 30 31"),
            "no rule name": DUMP.replace("(CntB.h1)", "CntB.h1"),
            "unchecked cell": DUMP.replace("cell\tnpn13G2\t-3.28", "cell\tother\t-3.28"),
            "unknown cell": DUMP.replace("\tnpn13G2\t0\t12.72", "\tbrr_block\t0\t12.72"),
            "rotated": DUMP.replace("\tnpn13G2\t0\t6.72", "\tnpn13G2\t90\t6.72"),
            "no errors listed": "".join(line for line in DUMP.splitlines(True)
                                        if not line.startswith("error")),
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(name):
                result, _ = self.count(text)
                self.assertNotEqual(result.returncode, 0, name)
                self.assertIn("magic_drc_places:", result.stderr)
                self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
