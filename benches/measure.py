#!/usr/bin/env python3
"""COSQEF bench measurements"""

import math
import os
import sys
from pathlib import Path

SOURCE_OHMS = 50
STEPS_FILE = "p1db_steps.txt"
STEPS_HEADER = ["step", "emf_peak_v", "out_peak_v"]
LINEAR_START_DB = 0.1
MIN_STEPS = 3


class MeasureError(Exception):
    pass


def available_dbm(emf_peak_v):
    """Available power of a differential source of SOURCE_OHMS with this peak EMF."""
    return 10 * math.log10(emf_peak_v ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def read_steps(path):
    """Return (emf_peak_v, out_peak_v) per level from the p1db bench's table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    if lines[0] != STEPS_HEADER:
        raise MeasureError(f"{path} starts with {' '.join(lines[0])!r}, not {' '.join(STEPS_HEADER)!r}")
    steps = []
    for number, fields in enumerate(lines[1:]):
        if len(fields) != len(STEPS_HEADER):
            raise MeasureError(f"{path} row {number}: expected {len(STEPS_HEADER)} fields, read {fields}")
        try:
            index = int(fields[0])
            emf, out = float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path} row {number}: unreadable numbers {fields}") from None
        if index != number:
            raise MeasureError(f"{path} row {number}: level {index} out of order")
        if not (math.isfinite(emf) and math.isfinite(out) and emf > 0 and out > 0):
            raise MeasureError(f"{path} level {index}: EMF {emf} V and output {out} V must be positive")
        if steps and emf <= steps[-1][0]:
            raise MeasureError(f"{path} level {index}: EMF {emf} V does not rise")
        steps.append((emf, out))
    if len(steps) < MIN_STEPS:
        raise MeasureError(f"{path} holds {len(steps)} levels, fewer than {MIN_STEPS}")
    return steps


def compression_point(steps, report=print):
    """Input 1 dB compression point in dBm of available power.

    The gain of the lowest level is the small-signal reference, so the second
    level must lie within LINEAR_START_DB of it. The point is interpolated in
    dBm between the two levels around the first 1 dB drop.
    """
    powers = [available_dbm(emf) for emf, _ in steps]
    gains = [20 * math.log10(out / emf) for emf, out in steps]
    reference = gains[0]
    for index, (power, gain) in enumerate(zip(powers, gains)):
        report(f"level {index:2d}: {power:7.2f} dBm, gain {gain:7.3f} dB, "
               f"compression {reference - gain:6.3f} dB")
    if abs(gains[1] - reference) > LINEAR_START_DB:
        raise MeasureError(f"the gain moves {gains[1] - reference:+.3f} dB between the first two levels, "
                           f"so the sweep does not start in the linear region")
    for index in range(1, len(steps)):
        compression = reference - gains[index]
        if compression >= 1:
            before = reference - gains[index - 1]
            fraction = (1 - before) / (compression - before)
            return powers[index - 1] + fraction * (powers[index] - powers[index - 1])
    raise MeasureError(f"the gain has not dropped 1 dB at {powers[-1]:.2f} dBm, the top level")


def p1db(folder):
    steps = read_steps(Path(folder) / STEPS_FILE)
    point = compression_point(steps)
    print(f"ip1db_dbm = {point:.3f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("p1db",):
        print("usage: measure.py p1db (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        p1db(folder)
    except MeasureError as error:
        print(f"Error: measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
