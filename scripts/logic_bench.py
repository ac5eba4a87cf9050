#!/usr/bin/env python3
"""The calibration logic's bench: the Verilator testbench over the case file, then the Icarus reset test."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "holdtune_cal.sv"
TESTBENCH = ROOT / "benches" / "logic" / "holdtune_cal_tb.sv"
RESET_TEST = ROOT / "benches" / "logic" / "reset_tb.sv"
CASES = ROOT / "scripts" / "logic_cases.py"

# make's jobserver would reach the C++ build of the testbench
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")


class BenchError(Exception):
    pass


def figure(text, name):
    """The value of the one line 'name = N' in a log, N a count."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=(.*)$", text)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"cannot read '{name} = {value}' as a count")
    return int(value)


def count(text, pattern, what):
    """The number that a pattern with one group finds once in a log."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one line giving {what}, found {len(found)}")
    return int(found[0])


def run(command, log, environment=None):
    with open(log, "w") as output:
        done = subprocess.run([str(part) for part in command], cwd=log.parent, stdout=output,
                              stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{pathlib.Path(str(command[0])).name} exited with {done.returncode}, see {log}:\n{tail}")
    return text


def bench(folder):
    cases_file = folder / "logic_cases.txt"
    written = run([sys.executable, CASES, cases_file], folder / "logic_cases.log")
    cases = count(written, r"^wrote (\d+) cases", "the cases written")

    # one thread for verilation and for the C++ build
    quiet_make = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    run(["verilator", "--binary", "--timing", "-j", "1", "--Mdir", folder / "verilator", "--top-module", "holdtune_cal_tb",
         "-o", "holdtune_cal_tb", TESTBENCH, RTL], folder / "verilator_build.log", quiet_make)
    checked = run([folder / "verilator" / "holdtune_cal_tb", f"+cases={cases_file}"], folder / "logic_tb.log")
    failures = figure(checked, "failures")
    read = count(checked, r"^cases read: (\d+)$", "the cases read")
    if read != cases:
        raise BenchError(f"the testbench read {read} cases of the {cases} written")

    run(["iverilog", "-g2012", "-s", "reset_tb", "-o", folder / "reset_tb.vvp", RESET_TEST, RTL], folder / "reset_build.log")
    reset = run(["vvp", "-n", folder / "reset_tb.vvp"], folder / "reset_tb.log")
    unknown_outputs = figure(reset, "unknown_outputs")

    for line in written.splitlines()[1:] + checked.splitlines() + reset.splitlines():
        if line.startswith(("cases ", "fail ", "trials ", "whole searches ", "unknown output ")):
            print(line)
    return failures, unknown_outputs


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures, unknown_outputs = bench(folder)
    except (BenchError, OSError) as error:
        sys.exit(f"logic bench: {error}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
