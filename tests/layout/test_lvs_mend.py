"""scripts/lvs_mend.py on a small extraction: one netlist for any order of the capacitors."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "lvs_mend.py")
CASE = os.path.join(ROOT, "tests", "cases", "lvs_mend_raw.spice")
PORTS = ".subckt top a b vss c\n.ends\n"


def reorder(text):
    """The same extraction with the capacitors in reverse order, their names
    changed and each one's nets swapped, as another run of Magic may write it."""
    lines = text.splitlines()
    caps = [line.split() for line in lines if line.startswith("C")]
    first = next(index for index, line in enumerate(lines) if line.startswith("C"))
    rest = [line for line in lines if not line.startswith("C")]
    swapped = [" ".join([f"C{9 - number}", words[2], words[1]] + words[3:])
               for number, words in enumerate(reversed(caps))]
    return "\n".join(rest[:first] + swapped + rest[first:]) + "\n"


class LvsMend(unittest.TestCase):
    def mend(self, text):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "raw.spice")
            target = os.path.join(folder, "mended.spice")
            ports = os.path.join(folder, "ports.spice")
            open(source, "w").write(text)
            open(ports, "w").write(PORTS)
            result = subprocess.run([sys.executable, SCRIPT, "--ports", ports, source, target],
                                    capture_output=True, text=True)
            return result, open(target).read() if result.returncode == 0 else None

    def test_order_does_not_change_the_netlist(self):
        text = open(CASE).read()
        first, one = self.mend(text)
        second, other = self.mend(reorder(text))
        self.assertEqual(first.returncode, 0, first.stderr)
        self.assertEqual(second.returncode, 0, second.stderr)
        self.assertEqual(one, other)

    def test_capacitors_sorted_in_place(self):
        result, text = self.mend(open(CASE).read())
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = text.splitlines()
        caps = [line for line in lines if line.startswith("C")]
        self.assertEqual(caps, ["C0 a b 0.5f", "C1 a c 0", "C2 c vss 1.2f **FLOATING"])
        # after the devices, before .ends
        self.assertEqual(lines.index(caps[0]), max(i for i, l in enumerate(lines) if l.startswith("X")) + 1)
        self.assertEqual(lines[-1], ".ends")
        self.assertIn("3 capacitors sorted", result.stdout)

    def test_dummy_dropped_and_bipolar_kept(self):
        result, text = self.mend(open(CASE).read())
        self.assertIn("1 npn13G2 kept, 1 shorted dummies dropped", result.stdout)
        self.assertNotIn("X1 ", text)

    def test_capacitor_without_value_fails(self):
        text = open(CASE).read().replace("C0 b a 0.5f", "C0 b a")
        result, _ = self.mend(text)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("capacitor line", result.stderr)


if __name__ == "__main__":
    unittest.main()
