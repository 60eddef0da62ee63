#!/usr/bin/env python3
"""Runs calbench.sv once for each case and prints the figures failures and cases."""

import argparse
import math
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RTL = [ROOT / "rtl" / "brr_cal.sv", ROOT / "rtl" / "brr_model.sv"]

# case key: bench parameter and type
KEYS = {
    "offset": ("OFFSET_CODES", float),
    "cmp": ("CMP_OFFSET_CODES", float),
    "trim": ("TRIM", int),
    "vdd": ("VDD", float),
    "ramp": ("RAMP_US", float),
    "decision": ("STUCK", str),
    "dip": ("DIP_CYCLE", int),
    "dip_us": ("DIP_US", float),
    "dip_vdd": ("DIP_VDD", float),
    "reset": ("RESET_CYCLE", int),
    "reset_us": ("RESET_US", float),
    "deadline": ("DEADLINE_US", float),
}
POSITIVE = ("vdd", "ramp", "dip", "reset", "reset_us", "deadline")
MODEL_PARAMETERS = ("DAC_SLOPE_A", "DAC_SLOPE_B", "OFFSET_B", "OFFSET_GAIN")

COMPILE_SECONDS = 60
RUN_SECONDS = 120


class BenchError(Exception):
    pass


def parse_cases(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")

    cases = []
    names = set()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"
        name, *fields = line.split()
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise BenchError(f"{where}: '{name}' is not a case name")
        if name in names:
            raise BenchError(f"{where}: case {name} is listed twice")
        names.add(name)

        values = {}
        for field in fields:
            key, equals, value = field.partition("=")
            if not equals or key not in KEYS:
                raise BenchError(f"{where}: '{field}' is not a known key=value")
            if key in values:
                raise BenchError(f"{where}: {key} is given twice")
            kind = KEYS[key][1]
            try:
                values[key] = kind(value)
            except ValueError:
                raise BenchError(f"{where}: {key} needs a number, not '{value}'")
            if kind is float and not math.isfinite(values[key]):
                raise BenchError(f"{where}: {key} must be finite")
            if key in POSITIVE and values[key] <= 0:
                raise BenchError(f"{where}: {key} must be positive")

        if "offset" not in values:
            raise BenchError(f"{where}: case {name} has no offset")
        if values.get("decision", "high") not in ("high", "low"):
            raise BenchError(f"{where}: decision is high or low")
        if not 0 <= values.get("trim", 32) <= 63:
            raise BenchError(f"{where}: trim is 0 to 63")
        if values.get("dip_us", 1.0) < 0 or values.get("dip_vdd", 0.0) < 0:
            raise BenchError(f"{where}: dip_us and dip_vdd cannot be negative")
        cases.append((name, values))

    if not cases:
        raise BenchError(f"{path} holds no case")
    return cases


def run(command, log, seconds):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{pathlib.Path(command[0]).name} timed out after {seconds} s, "
                         f"for {log}")
    except OSError as error:
        raise BenchError(f"cannot start {command[0]}: {error.strerror}")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}, "
                         f"see {log}")
    return result.stdout


def model_defaults(build):
    vvp = build / "model_defaults.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(HERE / "model_defaults.sv"),
         str(RTL[1])], build / "model_defaults.compile.log", COMPILE_SECONDS)
    output = run(["vvp", "-n", str(vvp)], build / "model_defaults.log", RUN_SECONDS)

    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) (\S+)", line.strip())
        if match and match.group(1) in MODEL_PARAMETERS:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in MODEL_PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"model_defaults.sv printed no {', '.join(missing)}")
    return values


def run_case(name, values, defaults, build):
    parameters = [f"CASE_NAME=\"{name}\""]
    parameters += [f"{key}={value:.17g}" for key, value in defaults.items()]
    for key, value in values.items():
        parameter, kind = KEYS[key]
        if kind is str:
            parameters.append(f"{parameter}=\"{value}\"")
        elif kind is float:
            parameters.append(f"{parameter}={value:.17g}")
        else:
            parameters.append(f"{parameter}={value}")

    vvp = build / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "calbench", "-o", str(vvp)]
    command += [f"-Pcalbench.{parameter}" for parameter in parameters]
    command += [str(path) for path in RTL] + [str(HERE / "calbench.sv")]
    run(command, build / f"{name}.compile.log", COMPILE_SECONDS)
    output = run(["vvp", "-n", str(vvp)], build / f"{name}.log", RUN_SECONDS)

    summary = re.search(rf"^calbench case {name} checks (\d+) failed (\d+) calibrations \d+$",
                        output, re.MULTILINE)
    if not summary:
        raise BenchError(f"case {name} printed no summary, see {build / (name + '.log')}")
    failed = int(summary.group(2))
    lines = [line for line in output.splitlines() if line.startswith(f"FAIL {name}:")]
    if bool(failed) != bool(lines):
        raise BenchError(f"case {name} reports {failed} failed checks and {len(lines)} FAIL lines")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", type=pathlib.Path)
    parser.add_argument("build", type=pathlib.Path)
    parser.add_argument("--case", action="append", default=[],
                        help="run only this case (may be repeated)")
    arguments = parser.parse_args()

    errors = []
    failures = 0
    try:
        cases = parse_cases(arguments.cases)
        unknown = set(arguments.case) - {name for name, _ in cases}
        if unknown:
            raise BenchError(f"no case named {', '.join(sorted(unknown))}")
        if arguments.case:
            cases = [case for case in cases if case[0] in arguments.case]
        arguments.build.mkdir(parents=True, exist_ok=True)
        defaults = model_defaults(arguments.build)
    except BenchError as error:
        print(f"calbench: {error}", file=sys.stderr)
        return 1

    # A case that cannot run is reported and the others still run, but then no
    # figure is printed.
    for name, values in cases:
        try:
            lines = run_case(name, values, defaults, arguments.build)
        except BenchError as error:
            errors.append(str(error))
            continue
        for line in lines:
            print(line)
        failures += bool(lines)

    if errors:
        for error in errors:
            print(f"calbench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
