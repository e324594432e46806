#!/usr/bin/env python3
"""COSQEF trim register testbenches"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "cosqef_ctrl.sv"
MODEL = ROOT / "model" / "cosqef_model.sv"
BENCH = ROOT / "tb" / "cosqef_ctrl_tb.sv"
RESET_BENCH = ROOT / "tb" / "cosqef_ctrl_reset_tb.sv"
STAND_IN = ROOT / "tests" / "cases" / "cosqef_params_stand_in.txt"


class BenchError(Exception):
    pass


def failures_in(text, name):
    """The failure count that a testbench prints once, as its last act."""
    found = re.findall(r"^failures = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} failure counts, expected one")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"{name} printed an unreadable failure count '{found[0]}'")
    return int(found[0])


def run_step(title, command, log):
    """Run one build or simulation into its log, stopping on any error."""
    print(f"running {title}", flush=True)
    try:
        run = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{title}: cannot start {command[0]}: {error.strerror}") from None
    Path(log).write_text(run.stdout)
    if run.returncode != 0:
        print(run.stdout[-3000:], end="")
        raise BenchError(f"{title} failed with exit code {run.returncode}; the log is {log}")
    return run.stdout


def simulate(title, command, log):
    output = run_step(title, command, log)
    for line in output.splitlines():
        if line.startswith(("FAIL", "gain at", "peak after")):
            print(f"  {line}")
    count = failures_in(output, title)
    print(f"{title}: {count} failed checks", flush=True)
    return count


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(work / "verilator", ignore_errors=True)
    if not STAND_IN.is_file():
        raise BenchError(f"no model parameters at {STAND_IN}")
    params = STAND_IN
    total = 0

    # self-checking bench with the model, in Icarus
    run_step("the Icarus build of the testbench",
             ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-I", str(ROOT / "model"),
              "-o", str(work / "ctrl_tb.vvp"), "-s", "cosqef_ctrl_tb",
              str(RTL), str(MODEL), str(BENCH)], work / "ctrl_tb_build.log")
    total += simulate("the testbench in Icarus",
                      ["vvp", "-n", str(work / "ctrl_tb.vvp"), f"+cosqef_params={params}"],
                      work / "ctrl_tb.log")

    # reset test in Icarus, where an unknown output shows
    run_step("the Icarus build of the reset test",
             ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(work / "reset_tb.vvp"),
              "-s", "cosqef_ctrl_reset_tb",
              str(RTL), str(RESET_BENCH)], work / "reset_tb_build.log")
    total += simulate("the reset test in Icarus", ["vvp", "-n", str(work / "reset_tb.vvp")],
                      work / "reset_tb.log")

    # reset test in Verilator, which needs an edge on rst_n to fire
    run_step("the Verilator build of the reset test",
             ["verilator", "--binary", "-j", "1", "-I" + str(ROOT / "tb"), "--top-module", "cosqef_ctrl_reset_tb",
              "-Mdir", str(work / "verilator"), str(RTL), str(RESET_BENCH)],
             work / "reset_verilator_build.log")
    total += simulate("the reset test in Verilator",
                      [str(work / "verilator" / "Vcosqef_ctrl_reset_tb")],
                      work / "reset_verilator.log")

    print(f"failures = {total}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
