"""Known answers for flow/figures.py: worst slacks in both orders, and broken reports."""
import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "flow", "figures.py")


def run(slow, fast, route):
    with tempfile.TemporaryDirectory() as folder:
        paths = []
        for name, text in (("slow.log", slow), ("fast.log", fast)):
            paths.append(os.path.join(folder, name))
            with open(paths[-1], "w") as handle:
                handle.write(text)
        paths.append(os.path.join(folder, "route.json"))
        with open(paths[-1], "w") as handle:
            handle.write(route if isinstance(route, str) else json.dumps(route))
        return subprocess.run([sys.executable, SCRIPT] + paths, capture_output=True, text=True)


def log(setup, hold):
    return f"Startpoint: x\nslack (MET)\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


def figures(output):
    return {words[0]: float(words[2]) for words in map(str.split, output.splitlines())
            if len(words) == 3 and words[1] == "="}


ROUTE = {"detailedroute__route__drc_errors": 0}


class Worst(unittest.TestCase):
    def test_worst_of_unequal_corners_in_both_orders(self):
        for slow, fast in ((log("299.900", "0.400"), log("310.000", "0.125")),
                           (log("310.000", "0.125"), log("299.900", "0.400"))):
            result = run(slow, fast, ROUTE)
            self.assertEqual(result.returncode, 0, result.stderr)
            values = figures(result.stdout)
            self.assertEqual(values["setup_slack_ns"], 299.9)
            self.assertEqual(values["hold_slack_ns"], 0.125)
            self.assertEqual(values["route_violations"], 0)

    def test_negative_slack_is_kept(self):
        values = figures(run(log("-1.500", "0.200"), log("2.000", "-0.050"), ROUTE).stdout)
        self.assertEqual(values["setup_slack_ns"], -1.5)
        self.assertEqual(values["hold_slack_ns"], -0.05)

    def test_route_count_is_passed_on(self):
        values = figures(run(log("1", "1"), log("1", "1"), {"detailedroute__route__drc_errors": 7}).stdout)
        self.assertEqual(values["route_violations"], 7)

    def test_missing_or_garbled_reports_fail(self):
        for slow, fast, route in ((log("1", "1"), "hold_slack_ns = 1\n", ROUTE),
                                  (log("1", "1"), log("x", "1"), ROUTE),
                                  (log("1", "1") + "setup_slack_ns = 3\n", log("1", "1"), ROUTE),
                                  (log("1", "1"), log("1", "1"), {}),
                                  (log("1", "1"), log("1", "1"), {"detailedroute__route__drc_errors": -1}),
                                  (log("1", "1"), log("1", "1"), "not json")):
            result = run(slow, fast, route)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
