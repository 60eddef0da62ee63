"""A command bench run against a stand-in for ngspice that prints prepared logs."""
import os
import stat
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# prints answers/<deck>.log, exits 1 where answers/<deck>.fail exists
NGSPICE = """#!/bin/sh
deck=$(basename "$2" .sp)
cat "$SIGNOFF_DIR/answers/$deck.log" 2>/dev/null
[ ! -f "$SIGNOFF_DIR/answers/$deck.fail" ]
"""


def run_bench(script, logs, netlist, failing=(), keep=None):
    """Runs SCRIPT as signoff would, with LOGS ({deck: text}) as ngspice's answers.

    Returns the finished process and the text of the run folder's file KEEP, if asked.
    """
    with tempfile.TemporaryDirectory() as folder:
        bin_folder = os.path.join(folder, "bin")
        run_folder = os.path.join(folder, "run")
        os.makedirs(bin_folder)
        os.makedirs(os.path.join(run_folder, "answers"))
        ngspice = os.path.join(bin_folder, "ngspice")
        with open(ngspice, "w") as handle:
            handle.write(NGSPICE)
        os.chmod(ngspice, os.stat(ngspice).st_mode | stat.S_IXUSR)
        for deck, text in logs.items():
            with open(os.path.join(run_folder, "answers", f"{deck}.log"), "w") as handle:
                handle.write(text)
        for deck in failing:
            open(os.path.join(run_folder, "answers", f"{deck}.fail"), "w").close()
        for name, text in (("cells.spice", netlist), ("header_in.spice", "* header\n")):
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(text)
        environment = dict(os.environ, SIGNOFF_DIR=run_folder,
                           SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"),
                           SIGNOFF_HEADER=os.path.join(folder, "header_in.spice"),
                           PATH=bin_folder + os.pathsep + os.environ["PATH"])
        result = subprocess.run(["sh", script], cwd=ROOT, env=environment, capture_output=True,
                                text=True)
        kept = ""
        if keep and result.returncode == 0:
            with open(os.path.join(run_folder, keep)) as handle:
                kept = handle.read()
        return result, kept
