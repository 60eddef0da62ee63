"""Known-good and known-bad layouts for scripts/check_rules.py, drawn here in GDS."""
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "check_rules.py")


def draw(path, shapes):
    """shapes: list of ((layer, datatype), (x1, y1, x2, y2)) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(path)


def nfet_and_tie(gap):
    # N+ active with a gate across it, and a p+ tie `gap` um to its right
    return [((1, 0), (0, 0, 2, 2)), ((5, 0), (0.8, -0.3, 1.2, 2.3)),
            ((1, 0), (2 + gap, 0, 3 + gap, 2)), ((14, 0), (1.8 + gap, -0.2, 3.2 + gap, 2.2))]


def lines(layer, width, space, length, narrow=0.2):
    # a wide line and a narrow neighbour over a common run
    return [(layer, (0, 0, length, width)),
            (layer, (0, width + space, length, width + space + narrow))]


class CheckRules(unittest.TestCase):
    def run_on(self, shapes):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "case.gds")
            draw(path, shapes)
            result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
        return result.returncode, result.stdout

    def test_tie_near(self):
        code, out = self.run_on(nfet_and_tie(10.0))
        self.assertEqual(code, 0, out)
        self.assertIn("LU.b", out)

    def test_tie_far(self):
        code, out = self.run_on(nfet_and_tie(30.0))
        self.assertEqual(code, 1, out)
        self.assertIn("violations: LU.b", out)

    def check_space_rule(self, layer, width, legal, illegal, run, rule, **shape):
        self.assertEqual(self.run_on(lines(layer, width, legal, run, **shape))[0], 0)
        code, out = self.run_on(lines(layer, width, illegal, run, **shape))
        self.assertEqual(code, 1, out)
        self.assertIn(rule, out.split("violations:")[-1])

    def test_metal1_wide_space(self):
        self.check_space_rule((8, 0), 0.5, 0.25, 0.2, 5.0, "M1.e")

    def test_metal1_short_run_passes(self):
        # 0.2 um beside a wide line is fine when the common run is under 1 um
        self.assertEqual(self.run_on(lines((8, 0), 0.5, 0.2, 0.8))[0], 0)

    def test_metal3_wide_space(self):
        self.check_space_rule((30, 0), 0.5, 0.25, 0.22, 5.0, "M3.e")

    def test_metal2_very_wide_space(self):
        self.check_space_rule((10, 0), 12.0, 0.65, 0.5, 12.0, "M2.f")

    def test_topmetal2_space(self):
        self.check_space_rule((134, 0), 6.0, 5.5, 4.0, 60.0, "TM2.bR", narrow=2.0)

    def test_missing_input(self):
        result = subprocess.run([sys.executable, SCRIPT, "/nonexistent/nokit.gds"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)


if __name__ == "__main__":
    unittest.main()
