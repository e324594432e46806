"""COSQEF negative-gm tail for loaded Q 30"""

import argparse
import math
import re
import sys
from pathlib import Path

import core_bias
from core_bias import BiasError

ROOT = Path(__file__).resolve().parent.parent
TAIL = "tail"
SUPPLY = "vdd"
DAC_SIDE = "need_dac_tail"
DAC_SOURCE = "vneed_dac"
SWITCHES = 6
TARGET = 30.0
TOP_A = 16e-3
STEPS = 14
TANKS = (("tank6", 6.0), ("tank78", 7.8), ("tank9", 9.0))
CASES = ("tt", "ss", "ff", "ss_best_passives", "ff_worst_passives")
TRIM = re.compile(r"^need trim: f (\d+) q (\d+)$", re.M)
BRACKET = re.compile(r"^need bracket: tank (\d) low (\S+) q_low (\S+) high (\S+) q_high (\S+) clean (\S+)$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def dac_switches(devices, pairs):
    """Return (device, index of its tail terminal) for each device that feeds the tail but the pair."""
    pair = {(device.path, device.element.name) for device, _ in pairs}
    found = []
    for device in devices:
        if (device.path, device.element.name) in pair or device.element.model != "sg13_lv_nmos":
            continue
        channel = (device.drain, device.source)
        if TAIL not in channel or channel == (TAIL, TAIL):
            continue
        other = device.source if device.drain == TAIL else device.drain
        if other in core_bias.TANK_NETS:
            raise BiasError(f"{device.element.name} joins the tail to {other}, outside the pair")
        found.append((device, 0 if device.drain == TAIL else 2))
    if len(found) != SWITCHES:
        names = ", ".join(device.element.name for device, _ in found) or "none"
        raise BiasError(f"expected {SWITCHES} Q DAC switches on the tail, found {len(found)} ({names})")
    return found


def detach(text, source="netlist"):
    """Return the netlist with the DAC's switches fed from vdd and the tail from need_tail."""
    subckts, pairs = core_bias.classify(text, source)
    devices = core_bias.flatten(subckts)
    switches = dac_switches(devices, pairs["negative_gm"])
    edits = {}
    added = {}
    for device, index in switches:
        subckt = subckts[device.subckt]
        if DAC_SIDE in subckt.nets():
            raise BiasError(f"{DAC_SIDE} is already a net of {subckt.name}")
        if SUPPLY not in subckt.nets():
            raise BiasError(f"{subckt.name} has no {SUPPLY} net for the switches' new side")
        element = device.element
        nodes = list(element.nodes)
        nodes[index] = DAC_SIDE
        edits[element.lines.start] = (element.lines, [element.line(nodes)])
        added.setdefault(subckt.name, f"{DAC_SOURCE} {DAC_SIDE} {SUPPLY} dc 0")

    # place the new sources after the first element of their subcircuits
    top = subckts[core_bias.TOP]
    added[top.name] = (added.get(top.name, "") + f"\nineed {TAIL} {core_bias.GROUND} dc {{need_tail}}").strip()
    for name, lines in added.items():
        first = subckts[name].elements[0]
        span, replacement = edits.get(first.lines.start, (first.lines, [first.line(first.nodes)]))
        edits[first.lines.start] = (span, replacement + lines.split("\n"))
    return core_bias.replace_lines(text, edits), [device.element.name for device, _ in switches]


def read_trim(text):
    found = TRIM.findall(text)
    if len(found) != 1:
        raise BiasError(f"the trim run printed {len(found)} trim records, not one")
    return tuple(int(value) for value in found[0])


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BiasError(f"{where} has unreadable value {text!r}") from None
    if not math.isfinite(value):
        raise BiasError(f"{where} is {text}")
    return value


def read_brackets(text):
    """Return each tank's (low, q_low, high, q_high), checked to hold the target."""
    brackets = {}
    for tank, *fields in BRACKET.findall(text):
        where = f"tank {tank}"
        low, q_low, high, q_high, clean = (number(field, where) for field in fields)
        if int(tank) in brackets:
            raise BiasError(f"{where} has two brackets")
        if clean != 1:
            raise BiasError(f"{where}: the bracket's top at {high * 1e3:.4f} mA has no clean peak")
        # The search compares at full precision, so a printed q_low may round to the target
        if not (0 <= low < high and q_low <= TARGET <= q_high and q_low < q_high):
            raise BiasError(f"{where}: {low * 1e3:.4f} to {high * 1e3:.4f} mA with loaded Q {q_low:.3f}"
                            f" to {q_high:.3f} does not bracket {TARGET:g}")
        if high - low > 1.01 * TOP_A / 2 ** STEPS:
            raise BiasError(f"{where}: the bracket is {(high - low) * 1e6:.2f} uA wide, not closed")
        brackets[int(tank)] = (low, q_low, high, q_high)
    missing = [index for index in range(len(TANKS)) if index not in brackets]
    if missing:
        raise BiasError(f"the tail run printed no bracket for tanks {missing}")
    return brackets


def interpolate(low, q_low, high, q_high, target=TARGET):
    """Tail current at the target, linear in 1/Q, which follows the net conductance."""
    share = (1 / q_low - 1 / target) / (1 / q_low - 1 / q_high)
    return low + share * (high - low)


# Runs

def trim_deck(header, netlist):
    return [
        "COSQEF tail need: trim",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'cosqef.spice'}",
        f".include {ROOT / 'benches' / 'harness.inc'}",
        "Vstim stim 0 0",
        f".include {ROOT / 'benches' / 'trim.ctl'}",
        ".control",
        "setplot const",
        'echo "need trim: f $&trim_f q $&trim_q"',
        ".endc",
        ".end"]


def need_deck(header, netlist, f_code, top=ROOT / "spice" / "cosqef.spice"):
    return [
        "COSQEF tail need: search",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f".include {ROOT / 'benches' / 'harness.inc'}",
        "Vstim stim 0 0",
        ".param need_tail=0",
        ".control",
        "setplot const",
        f"let trim_f = {f_code}",
        f"let need_target = {TARGET:g}",
        f"let need_top = {TOP_A:g}",
        f"let need_steps = {STEPS}",
        ".endc",
        f".include {ROOT / 'benches' / 'tail_need.ctl'}",
        ".end"]


def run(work, label, lines):
    core_bias.run_ngspice(work, label, lines, [])
    return (work / f"{label}.log").read_text()


def measure(work, header, extraction):
    if not extraction.is_file():
        raise BiasError(f"{extraction} does not exist")
    text = extraction.read_text()
    detached, switches = detach(text, str(extraction))
    print(f"moved the Q DAC's switches {', '.join(switches)} off the tail", flush=True)
    variant = work / "cosqef_core_tail.spice"
    variant.write_text(detached)

    f_code, q_code = read_trim(run(work, "trim", trim_deck(header, extraction)))
    print(f"trimmed at f = {f_code}, q = {q_code}", flush=True)
    brackets = read_brackets(run(work, "need", need_deck(header, variant, f_code)))
    needs = {name: interpolate(*brackets[index]) for index, (name, _) in enumerate(TANKS)}
    return f_code, q_code, needs


# Table over the cases

def read_figures(path, names):
    if not path.is_file():
        raise BiasError(f"{path} does not exist")
    found = {}
    for name, value in FIGURE.findall(path.read_text()):
        if name in names:
            found[name] = number(value, f"{path}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BiasError(f"{path} lacks {', '.join(missing)}")
    return found


def table(folder):
    """Return the table's lines from the command logs of every case under folder."""
    names = ["f_code", "q_code"] + [f"need_{name}_ma" for name, _ in TANKS]
    rows = []
    for case in CASES:
        logs = sorted((folder / case).glob("**/command.log")) if (folder / case).is_dir() else []
        if len(logs) != 1:
            raise BiasError(f"expected one command.log under {folder / case}, found {len(logs)}")
        rows.append((case, read_figures(logs[0], names)))
    header = (f"{'case':<20} {'f code':>6} {'q code':>6} "
              + " ".join(f"{f'Q {q:g} (mA)':>10}" for _, q in TANKS))
    lines = [header]
    for case, figures in rows:
        lines.append(f"{case:<20} {int(figures['f_code']):>6} {int(figures['q_code']):>6} "
                     + " ".join(f"{figures[name]:>10.3f}" for name in names[2:]))
    values = [figures[name] for _, figures in rows for name in names[2:]]
    if min(values) <= 0:
        raise BiasError("a needed tail is not positive")
    lines.append(f"largest over smallest: {max(values):.3f} / {min(values):.3f} mA = {max(values) / min(values):.2f}")
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description="negative-gm tail for loaded Q 30, or the table over the cases")
    parser.add_argument("--table", type=Path, help="signoff sim's bench folder to tabulate")
    args = parser.parse_args(arguments)

    try:
        if args.table:
            print("\n".join(table(args.table)))
            return 0
        found = core_bias.signoff_environment()
        if found is None:
            return 1
        work, header, extraction = found
        f_code, q_code, needs = measure(work, header, extraction)
    except BiasError as error:
        print(f"Error: {error}")
        return 1

    # print the figures
    print(f"f_code = {f_code}")
    print(f"q_code = {q_code}")
    for name, current in needs.items():
        print(f"need_{name}_ma = {current * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
