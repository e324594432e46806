"""COSQEF core tank wiring loss"""

import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_bias  # noqa: E402
from core_bias import BiasError, base  # noqa: E402

FIXTURE = core_bias.ROOT / "benches" / "core_tank_loss.inc"
FREQUENCY = 2.44e9
Q_CODE = 7
F_CODES = (15, 7)
TAIL_TOLERANCE_PCT = 0.1
BANK_NETS = tuple(f"xbank_s{side}{bit}" for side in "pn" for bit in range(4))
PLATE_NETS = core_bias.TANK_NETS + BANK_NETS


def merge_plates(text, subckts, nets=PLATE_NETS):
    """Return the netlist with the nodes across each wire resistor of nets merged.

    Each resistor goes and its two pieces become one node, so no 0 Ohm resistor is
    left for ngspice to raise to its 1 mOhm floor.
    """
    top = subckts[core_bias.TOP]
    wires = [element for element in top.elements if element.name[0] == "r"
             and base(element.nodes[0]) == base(element.nodes[1]) in nets]
    if not wires:
        raise BiasError("the tank's nets hold no wire resistor, so the netlist is no resistance extraction")

    # join the pieces across each wire
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for wire in wires:
        parent[root(wire.nodes[0])] = root(wire.nodes[1])
    dropped = {wire.name for wire in wires}

    # name each merged node after its net where the net itself is one of its pieces
    groups = {}
    for net in list(parent):
        groups.setdefault(root(net), []).append(net)
    rename = {}
    for members in groups.values():
        named = [net for net in members if net == base(net)]
        kept = named[0] if named else min(members)
        rename.update({net: kept for net in members})

    # drop the wires and the capacitors left on one node, and rename the rest
    edits = {}
    for element in top.elements:
        nodes = [rename.get(net, net) for net in element.nodes]
        if element.name in dropped or (element.name[0] == "c" and nodes[0] == nodes[1]):
            edits[element.lines.start] = (element.lines, [])
        elif nodes != element.nodes:
            edits[element.lines.start] = (element.lines, [element.line(nodes)])
    return core_bias.replace_lines(text, edits), len(wires), len(groups)


def admittance(vectors):
    """Differential admittance of the tank from a 1 A drive into tankp and out of tankn."""
    frequency = core_bias.lookup(vectors, "frequency")
    if not math.isclose(frequency.real, FREQUENCY, rel_tol=1e-9) or frequency.imag != 0:
        raise BiasError(f"the AC analysis ran at {frequency} Hz, not {FREQUENCY:g} Hz")
    across = core_bias.lookup(vectors, "v(tankp)") - core_bias.lookup(vectors, "v(tankn)")
    if across == 0:
        raise BiasError("the drive left no voltage across the tank")
    return 1 / across


def wiring_loss(extracted, reference, frequency=FREQUENCY):
    """Return (loss conductance in uS, series resistance a side in mOhm, capacitance in pF).

    The loss conductance is the real part of the extraction's admittance less the
    reference's. Both halves' plate paths are in series in the loop, so the loop's series
    resistance is halved to read per side.
    """
    omega = 2 * math.pi * frequency
    capacitance = extracted.imag / omega
    if capacitance <= 0:
        raise BiasError(f"the tank reads {capacitance * 1e12:.4g} pF, not a capacitance")
    conductance = extracted.real - reference.real
    resistance = conductance / (omega * capacitance) ** 2 / 2
    return conductance * 1e6, resistance * 1e3, capacitance * 1e12


def simulate(work, label, header, text, source):
    """Run both codes on one netlist and return {code: (tails in mA, admittance)}."""
    subckts, pairs = core_bias.classify(text, source)
    netlist = core_bias.write_sensed(work, label, text, subckts, pairs)

    # write the deck, one operating point and one AC point a code
    raws = {code: (work / f"{label}_f{code}_op.raw", work / f"{label}_f{code}_ac.raw") for code in F_CODES}
    lines = [
        f"COSQEF core tank loss on the {label}",
        f".include {header}",
        f".include {netlist}",
        f".include {FIXTURE}",
        ".control",
        "set filetype=ascii",
        f"alterparam qcode = {Q_CODE}"]
    # The extraction's operating point converges only by gmin stepping, and the plain Newton
    # attempt before it takes twice as long, so noopiter skips it. reset clears the option.
    for code, (op_raw, ac_raw) in raws.items():
        lines += [
            f"alterparam fcode = {code}",
            "reset",
            "option noopiter",
            "op",
            f"write {op_raw}",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"write {ac_raw}"]
    lines += [".endc", ".end"]
    core_bias.run_ngspice(work, label, lines, [raw for pair in raws.values() for raw in pair])

    # read the tails and the admittance at each code
    results = {}
    for code, (op_raw, ac_raw) in raws.items():
        vectors = core_bias.read_raw(op_raw.read_text(), str(op_raw))
        tails = {name: core_bias.tail_ma(vectors, targets) for name, targets in pairs.items()}
        vectors = core_bias.read_raw(ac_raw.read_text(), str(ac_raw), plot="AC Analysis")
        results[code] = (tails, admittance(vectors))
    return results


def measure(work, header, extraction):
    """Return the results of the extraction and of its reference copy."""
    if not extraction.is_file():
        raise BiasError(f"{extraction} does not exist")
    print(f"reading the extraction from {extraction}", flush=True)
    text = extraction.read_text()
    subckts = core_bias.read_netlist(text, str(extraction))

    # write the reference copy with the plate paths merged
    reference, wires, nodes = merge_plates(text, subckts)
    copy = work / "reference.spice"
    copy.write_text(reference)
    print(f"reference: {wires} wire resistors of the tank and bank nets merged into {nodes} nodes, "
          f"written to {copy}", flush=True)

    return {label: simulate(work, label, header, netlist, source)
            for label, netlist, source in (("extraction", text, str(extraction)),
                                           ("reference", reference, str(copy)))}


def check_tails(results):
    """Fail unless both copies bias both pairs alike at every code."""
    for code in F_CODES:
        extracted, reference = results["extraction"][code][0], results["reference"][code][0]
        for name in core_bias.PAIRS:
            change = core_bias.percent(reference[name], extracted[name])
            if abs(change) > TAIL_TOLERANCE_PCT:
                raise BiasError(f"the {name} tail moves {change:.3f} % on the reference copy at code f{code}, "
                                f"more than {TAIL_TOLERANCE_PCT} %, so the copy no longer isolates the tank")


def main():
    found = core_bias.signoff_environment()
    if found is None:
        return 1
    work, header, extraction = found
    start = time.monotonic()

    # measure both copies at both codes
    try:
        results = measure(work, header, extraction)
        for code in F_CODES:
            for label in results:
                for name, tail in results[label][code][0].items():
                    print(f"tail_{name}_f{code}_{label}_ma = {tail:.4f}")
        check_tails(results)
        figures = {code: wiring_loss(results["extraction"][code][1], results["reference"][code][1])
                   for code in F_CODES}
    except BiasError as error:
        print(f"Error: {error}")
        return 1

    # print the figures
    for code, (conductance, resistance, capacitance) in figures.items():
        print(f"tank_cap_f{code}_pf = {capacitance:.4f}")
        print(f"tank_loss_f{code}_us = {conductance:.2f}")
        print(f"tank_loss_f{code}_mohm = {resistance:.3f}")
    print(f"bench time: {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
