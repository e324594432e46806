"""COSQEF core tails at fixed codes"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_bias  # noqa: E402
from core_bias import BiasError  # noqa: E402

FIXTURE = core_bias.ROOT / "benches" / "core_tails.inc"
F_CODE = 7
Q_CODE = 7
TRIM = {"SIGNOFF_VDD": 1.2, "SIGNOFF_TEMP": 27.0}


def check_condition(environment):
    """Fail unless signoff runs the bench at the trim condition, where the codes are fixed."""
    for name, value in TRIM.items():
        if name not in environment:
            continue
        try:
            given = float(environment[name])
        except ValueError:
            raise BiasError(f"{name} is {environment[name]!r}, not a number") from None
        if abs(given - value) > 1e-9:
            raise BiasError(f"{name} is {given:g}, not {value:g}: the fixed codes hold only at the "
                            f"trim condition")


def measure(work, header, netlist):
    """Return both tails in mA at the fixed codes."""
    if not netlist.is_file():
        raise BiasError(f"{netlist} does not exist")
    print(f"reading the core from {netlist}", flush=True)
    text = netlist.read_text()
    subckts, pairs = core_bias.classify(text, str(netlist))
    for name, targets in pairs.items():
        print(f"{len(targets)} {name} pair devices", flush=True)
    sensed = core_bias.write_sensed(work, "core", text, subckts, pairs)

    # run one operating point at the fixed codes
    raw = work / "core.raw"
    core_bias.run_ngspice(work, "core", [
        f"COSQEF core tails at f = {F_CODE}, q = {Q_CODE}",
        f".include {header}",
        f".include {sensed}",
        f".include {FIXTURE}",
        ".control",
        f"alterparam fcode = {F_CODE}",
        f"alterparam qcode = {Q_CODE}",
        "reset",
        "op",
        "set filetype=ascii",
        f"write {raw}",
        ".endc",
        ".end"], [raw])
    vectors = core_bias.read_raw(raw.read_text(), str(raw))
    return {name: core_bias.tail_ma(vectors, targets) for name, targets in pairs.items()}


def main():
    found = core_bias.signoff_environment()
    if found is None:
        return 1
    work, header, netlist = found

    # measure the core at the trim condition
    try:
        check_condition(os.environ)
        tails = measure(work, header, netlist)
    except BiasError as error:
        print(f"Error: {error}")
        return 1

    # print the figures
    for name in core_bias.PAIRS:
        print(f"tail_{name}_ma = {tails[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
