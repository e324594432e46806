#!/usr/bin/env python3
"""COSQEF datasheet plots"""

import argparse
import csv
import importlib.util
import io
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RESPONSE_FILE = "ac_response.txt"
RESPONSE_HEADER = ["frequency", "response_db", "response_deg"]
MIN_RESPONSE_POINTS = 50
PEAK_TOLERANCE_DB = 0.1
STEPS_FILE = "p1db_steps.txt"
REACH_STEP = re.compile(
    r"trim step: phase (\d+) f (\d+) q (\d+) tank (\d+) f0_mhz (\S+) q_loaded (\S+) sign (-?1) ok (\d)\b")
TANK_NAMES = {0: "tank Q 7.8", 1: "tank Q 6"}
IMAGE_DPI = 100
IMAGE_INCHES = (6.4, 4.0)
PALETTE_COLOURS = 64


class PlotError(Exception):
    pass


def _load_measure():
    spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure = _load_measure()


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: unreadable number {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not a finite number")
    return value


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    return path.read_text()


def read_values(path):
    """{(row, where): value} from signoff's spec/values.csv."""
    lines = _text(path).splitlines()
    table = list(csv.reader(lines))
    if not table:
        raise PlotError(f"{path} is empty")
    if table[0] != VALUES_HEADER:
        raise PlotError(f"{path} starts with {','.join(table[0])!r}, not {','.join(VALUES_HEADER)!r}")
    values = {}
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path} line {number}: expected {len(VALUES_HEADER)} fields, read {fields}")
        row, where = fields[0], fields[1]
        if not row or not where:
            raise PlotError(f"{path} line {number}: row or place is empty")
        values[row, where] = _number(fields[2], f"{path} line {number}")
    return values


def value_at(values, row, corner):
    if (row, corner) not in values:
        raise PlotError(f"no value of row {row} at corner {corner} in the given values.csv files")
    return values[row, corner]


def read_response(path):
    """(frequency in MHz, gain in dB) lists from the ac bench's response file."""
    lines = [line.split() for line in _text(path).splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    if lines[0] != RESPONSE_HEADER:
        raise PlotError(f"{path} starts with {' '.join(lines[0])!r}, not {' '.join(RESPONSE_HEADER)!r}")
    frequencies, gains = [], []
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(fields) != len(RESPONSE_HEADER):
            raise PlotError(f"{where}: expected {len(RESPONSE_HEADER)} fields, read {fields}")
        frequency = _number(fields[0], where) / 1e6
        if frequencies and frequency <= frequencies[-1]:
            raise PlotError(f"{where}: frequency {frequency} MHz does not rise")
        frequencies.append(frequency)
        gains.append(_number(fields[1], where))
    if len(frequencies) < MIN_RESPONSE_POINTS:
        raise PlotError(f"{path} holds {len(frequencies)} points, fewer than {MIN_RESPONSE_POINTS}")
    return frequencies, gains


def read_reach(path):
    """Loaded Q over the Q codes from the reach bench's log.

    Returns {tank: [(code, q_loaded, stable)]} and the trimmed Q code. A code
    is stable when the sign at its peak matches that of q code 0 in the same
    tank, as in the trim search.
    """
    tanks, trimmed = {}, None
    signs = {}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        if not line.startswith("trim step: phase 4") and not line.startswith("trim step: phase 5"):
            continue
        match = REACH_STEP.match(line)
        if not match:
            raise PlotError(f"{path} line {number}: cannot read {line!r}")
        phase, _, code, tank, _, q_text, sign, ok = match.groups()
        where = f"{path} line {number}"
        if ok != "1":
            raise PlotError(f"{where}: the step's measure failed")
        if phase == "5":
            trimmed = int(code)
            continue
        tank, code, sign = int(tank), int(code), int(sign)
        if tank not in TANK_NAMES:
            # the floor's tank at Q 9 is stepped at q = 0 alone and not drawn
            continue
        steps = tanks.setdefault(tank, [])
        if code != len(steps):
            raise PlotError(f"{where}: q code {code} of tank {tank} out of order")
        signs.setdefault(tank, sign)
        steps.append((code, _number(q_text, where), sign == signs[tank]))
    if sorted(tanks) != sorted(TANK_NAMES):
        raise PlotError(f"{path} holds reach steps of tanks {sorted(tanks)}, not {sorted(TANK_NAMES)}")
    if trimmed is None:
        raise PlotError(f"{path} has no step of the trimmed filter (phase 5)")
    return tanks, trimmed


def read_compression(path):
    """(available power in dBm, gain change in dB from the lowest level) per level of the p1db bench."""
    try:
        steps = measure.read_steps(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    powers = [measure.available_dbm(emf) for emf, _ in steps]
    gains = [20 * math.log10(out / emf) for emf, out in steps]
    return powers, [gain - gains[0] for gain in gains]


def check_peak(response, f0_mhz, gain_db, where):
    """Hold the response's peak to the ac rows, so that a stale response file cannot pass."""
    frequencies, gains = response
    peak = max(range(len(gains)), key=gains.__getitem__)
    step = frequencies[1] - frequencies[0]
    if abs(frequencies[peak] - f0_mhz) > 2 * step or abs(gains[peak] - gain_db) > PEAK_TOLERANCE_DB:
        raise PlotError(f"{where}: the response peaks at {gains[peak]:.2f} dB and {frequencies[peak]:.1f} MHz, "
                        f"but the ac rows read {gain_db:.2f} dB and {f0_mhz:.1f} MHz")


def run_folder(roots, bench, corner):
    """The first of the signoff output folders that holds a run of this bench at this corner."""
    for root in roots:
        folder = Path(root) / "spec" / bench / corner
        if folder.is_dir():
            return folder
    raise PlotError(f"no run of bench {bench} at corner {corner} under {', '.join(map(str, roots))}")


def gather(roots):
    """Everything the plots need, read and checked before any is drawn."""
    values = {}
    for root in roots:
        values.update(read_values(Path(root) / "spec" / "values.csv"))
    data = {"responses": {}, "compression": {}, "labels": {}, "ip1db": {}}
    for corner in CORNERS:
        print(f"reading {corner}")
        response_path = run_folder(roots, "ac", corner) / RESPONSE_FILE
        data["responses"][corner] = read_response(response_path)
        data["compression"][corner] = read_compression(run_folder(roots, "p1db", corner) / STEPS_FILE)
        data["labels"][corner] = (value_at(values, "f0", corner), value_at(values, "q_loaded", corner),
                                  value_at(values, "gain", corner))
        f0_mhz, _, gain_db = data["labels"][corner]
        check_peak(data["responses"][corner], f0_mhz, gain_db, response_path)
        data["ip1db"][corner] = value_at(values, "ip1db", corner)
    data["reach"] = read_reach(run_folder(roots, "reach", "tt") / "run.log")
    return data


def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _save(pyplot, figure, path, source):
    from PIL import Image, PngImagePlugin

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=IMAGE_DPI)
    pyplot.close(figure)

    # reduce to a palette, which keeps a plot of thin antialiased lines to a third of its size
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS)
    text = PngImagePlugin.PngInfo()
    text.add_text("Description", f"Generated by doc/plots.py from {source}")
    image.save(path, optimize=True, pnginfo=text)
    print(f"wrote {path}, {path.stat().st_size // 1024} kB")


def draw(data, out, source):
    pyplot = _pyplot()
    out.mkdir(parents=True, exist_ok=True)

    # plot the trimmed response at each corner
    figure, axes = pyplot.subplots(figsize=IMAGE_INCHES)
    for corner in CORNERS:
        frequencies, gains = data["responses"][corner]
        f0, q_loaded, gain = data["labels"][corner]
        axes.plot(frequencies, gains, linewidth=1.2,
                  label=f"{corner}: {f0:.1f} MHz, Q {q_loaded:.1f}, {gain:.1f} dB")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain, input gates to mixer gates (dB)")
    axes.set_xlim(frequencies[0], frequencies[-1])
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower center")
    _save(pyplot, figure, out / "cosqef_ac_corners.png", source)

    # plot loaded Q against the Q code at typical
    tanks, trimmed = data["reach"]
    figure, axes = pyplot.subplots(figsize=IMAGE_INCHES)
    for tank, name in TANK_NAMES.items():
        stable = [(code, q_loaded) for code, q_loaded, steady in tanks[tank] if steady]
        line, = axes.plot(*zip(*stable), marker="o", markersize=3, linewidth=1.2, label=f"{name}, stable codes")
        growing = [code for code, _, steady in tanks[tank] if not steady]
        if growing:
            axes.axvline(growing[0], color=line.get_color(), linestyle=":", linewidth=1.0,
                         label=f"{name}, first growing code {growing[0]}")
    trimmed_q = tanks[0][trimmed][1]
    axes.plot([trimmed], [trimmed_q], marker="s", markersize=8, fillstyle="none", color="black", linestyle="none",
              label=f"trimmed code {trimmed}, Q {trimmed_q:.1f}")
    axes.set_yscale("log")
    axes.set_xlabel("Q code q[4:0]")
    axes.set_ylabel("loaded Q at 1.2 V, 27 C")
    axes.set_xlim(-0.5, 31.5)
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=8, loc="upper left")
    _save(pyplot, figure, out / "cosqef_q_codes.png", source)

    # plot compression at each corner
    figure, axes = pyplot.subplots(figsize=IMAGE_INCHES)
    for corner in CORNERS:
        powers, changes = data["compression"][corner]
        point = data["ip1db"][corner]
        line, = axes.plot(powers, changes, marker="o", markersize=3, linewidth=1.2,
                          label=f"{corner}: {point:.1f} dBm")
        axes.plot([point], [-1], marker="x", markersize=7, color=line.get_color())
    axes.axhline(-1, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain change from the lowest level (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower left", title="input 1 dB compression", title_fontsize=8)
    _save(pyplot, figure, out / "cosqef_compression.png", source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from signoff output folders.")
    parser.add_argument("roots", nargs="+", type=Path,
                        help="signoff output folders, such as build/signoff/cosqef or build/signoff/cosqef.sim.ac")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        data = gather(args.roots)
        draw(data, args.out, " ".join(map(str, args.roots)))
    except PlotError as error:
        print(f"Error: plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
