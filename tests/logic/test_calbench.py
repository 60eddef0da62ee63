"""Case files for calbench.py: a known file, broken files, and failures counted per case."""
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import calbench  # noqa: E402


def parse(text):
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "cases.txt"
        path.write_text(text)
        return calbench.parse_cases(path)


class Cases(unittest.TestCase):
    def test_known_file(self):
        cases = parse("# offsets\nmiddle offset=0.4\nlow offset=-3 cmp=0.5 trim=0  # end\n")
        self.assertEqual(cases, [("middle", {"offset": 0.4}),
                                 ("low", {"offset": -3.0, "cmp": 0.5, "trim": 0})])

    def test_broken_files_fail(self):
        for text in ("", "# only a comment\n", "a offset=1\na offset=2\n", "a cmp=1\n",
                     "a offset=x\n", "a offset=nan\n", "a offset=1 speed=2\n", "a offset=1 trim=64\n",
                     "a offset=1 offset=2\n", "a offset=1 decision=maybe\n", "A offset=1\n",
                     "a offset=1 vdd=0\n"):
            with self.assertRaises(calbench.BenchError, msg=repr(text)):
                parse(text)


class Counting(unittest.TestCase):
    def test_one_passing_case(self):
        with tempfile.TemporaryDirectory() as folder:
            cases = pathlib.Path(folder) / "cases.txt"
            cases.write_text("middle offset=0.4\n")
            result = subprocess.run([sys.executable, str(HERE / "calbench.py"), str(cases),
                                     str(pathlib.Path(folder) / "build")],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("failures = 0", result.stdout)
        self.assertIn("cases = 1", result.stdout)

    def test_missing_case_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(HERE / "calbench.py"),
                                     os.path.join(folder, "none.txt"), folder],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)


if __name__ == "__main__":
    unittest.main()
