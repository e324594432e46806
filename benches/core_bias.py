"""COSQEF core bias on the resistance extraction"""

import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "cosqef_core.spice"
FIXTURE = ROOT / "benches" / "core_bias.inc"
TOP = "cosqef_core"
INSTANCE = "xdut"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TANK_NETS = ("tankp", "tankn")
PAIRS = {"input": "xgm_common", "negative_gm": "tail"}
GROUND = "vss"
ELEMENTS = "xrc"


class BiasError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    lines: range
    params: list = field(default_factory=list)

    def line(self, nodes):
        return " ".join([self.name, *nodes, self.model, *self.params])


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for element in self.elements:
            found.update(element.nodes)
        return found


@dataclass
class Device:
    path: tuple
    subckt: str
    element: Element
    drain: str
    gate: str
    source: str
    bulk: str


def logical_lines(text):
    """Yield (physical line range, text) with continuation lines joined."""
    pending = None
    for number, raw in enumerate(text.splitlines()):
        line = raw.strip()
        if line.startswith("+"):
            if pending is None:
                raise BiasError(f"line {number + 1}: continuation with nothing before it")
            pending = (range(pending[0].start, number + 1), pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (range(number, number + 1), line)
    if pending is not None:
        yield pending


def read_netlist(text, source="netlist"):
    """Return the subcircuits of a netlist; a line it cannot read is an error."""
    subckts = {}
    current = None
    for lines, line in logical_lines(text):
        where = f"{source} line {lines.start + 1}"
        if not line or line.startswith("*"):
            continue
        fields = line.lower().split()
        keyword = fields[0]
        if keyword == ".subckt":
            if current is not None:
                raise BiasError(f"{where}: .subckt inside {current.name}")
            if len(fields) < 2:
                raise BiasError(f"{where}: .subckt without a name")
            current = Subckt(fields[1], [item for item in fields[2:] if "=" not in item])
            if current.name in subckts:
                raise BiasError(f"{where}: {current.name} is defined twice")
            continue
        if keyword == ".ends":
            if current is None:
                raise BiasError(f"{where}: .ends outside a subcircuit")
            subckts[current.name] = current
            current = None
            continue
        if keyword == ".end" and current is None:
            continue
        if current is None or keyword[0] not in ELEMENTS:
            raise BiasError(f"{where}: unparsed line {line!r}")
        positional = [item for item in fields if "=" not in item]
        params = [item for item in fields if "=" in item]
        if any(item.endswith("=") or item.startswith("=") for item in params):
            raise BiasError(f"{where}: garbled parameter in {line!r}")
        if keyword[0] == "x":
            if len(positional) < 3:
                raise BiasError(f"{where}: instance without nodes and model: {line!r}")
            element = Element(positional[0], positional[1:-1], positional[-1], lines, params)
        else:
            if len(positional) != 4:
                raise BiasError(f"{where}: expected name, two nodes and a value: {line!r}")
            element = Element(positional[0], positional[1:3], positional[3], lines, params)
        current.elements.append(element)
    if current is not None:
        raise BiasError(f"{source}: {current.name} has no .ends")
    return subckts


def flat_net(net, path, mapping):
    if net in mapping:
        return mapping[net]
    if net == "0" or not path:
        return net
    return "_".join(path) + "_" + net


def flatten(subckts, top=TOP):
    """Return the MOS devices under top with their nets named as in a flat extraction."""
    if top not in subckts:
        raise BiasError(f"no subcircuit {top}")
    devices = []

    def walk(name, path, mapping, stack):
        if name in stack:
            raise BiasError(f"{name} instantiates itself")
        for element in subckts[name].elements:
            if element.name[0] != "x":
                continue
            nets = [flat_net(net, path, mapping) for net in element.nodes]
            if element.model in subckts:
                child = subckts[element.model]
                if len(child.ports) != len(nets):
                    raise BiasError(f"{element.name} in {name} gives {len(nets)} nets to "
                                    f"{child.name}, which has {len(child.ports)} ports")
                walk(child.name, path + (element.name,), dict(zip(child.ports, nets)), stack + (name,))
            elif element.model in MOS_MODELS:
                if len(nets) != 4:
                    raise BiasError(f"{element.name} in {name} has {len(nets)} terminals, not 4")
                devices.append(Device(path, name, element, *nets))

    walk(top, (), {port: port for port in subckts[top].ports}, ())
    return devices


def base(net):
    """The net that a piece of a resistance extraction belongs to (vss__label2xt5 is vss)."""
    return net.split("__")[0]


def pair_devices(devices, common):
    """Return (device, terminal index of its tank side) for the pair on common."""
    found = []
    for device in devices:
        if device.element.model != "sg13_lv_nmos":
            continue
        drain, source = base(device.drain), base(device.source)
        if drain in TANK_NETS and source == common:
            found.append((device, 0))
        elif source in TANK_NETS and drain == common:
            found.append((device, 2))
    for tank in TANK_NETS:
        if not any(base(device.drain if index == 0 else device.source) == tank for device, index in found):
            raise BiasError(f"no pair device between {tank} and {common}")
    return found


def sense_name(element):
    return "vsense_" + element.name


def instrument(text, subckts, targets):
    """Return the netlist with a 0 V source in series with each target's tank terminal."""
    edits = {}
    for device, index in targets:
        subckt = subckts[device.subckt]
        nets = subckt.nets()
        element = device.element
        node = "sense_" + element.name
        if node in nets:
            raise BiasError(f"{node} is already a net of {subckt.name}")
        nodes = list(element.nodes)
        tank = nodes[index]
        nodes[index] = node
        edits[element.lines.start] = (element.lines, [
            element.line(nodes),
            f"{sense_name(element)} {tank} {node} dc 0"])
    return replace_lines(text, edits)


def replace_lines(text, edits):
    """Return text with each element's physical lines replaced, edits keyed by first line."""
    lines = text.splitlines()
    out = []
    number = 0
    while number < len(lines):
        if number in edits:
            span, replacement = edits[number]
            out.extend(replacement)
            number = span.stop
        else:
            out.append(lines[number])
            number += 1
    return "\n".join(out) + "\n"


def sense_vector(device):
    return "i(v." + ".".join((INSTANCE, *device.path, sense_name(device.element))) + ")"


def node_vector(net):
    return f"v({INSTANCE}.{net})"


def read_raw(text, source="raw file", plot="Operating Point"):
    """Return the vectors of a one-point ASCII raw file as a dict, complex where its plot is."""
    lines = text.splitlines()
    header = {}
    number = 0
    while number < len(lines) and lines[number].strip() != "Variables:":
        key, colon, value = lines[number].partition(":")
        if colon:
            header[key.strip()] = value.strip()
        number += 1
    if number == len(lines):
        raise BiasError(f"{source}: no Variables section")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BiasError(f"{source}: no readable variable and point counts") from None
    if header.get("Plotname") != plot:
        raise BiasError(f"{source}: plot {header.get('Plotname')!r}, not {plot!r}")
    if points != 1:
        raise BiasError(f"{source}: {points} points, not one")
    flags = header.get("Flags")
    if flags not in ("real", "complex"):
        raise BiasError(f"{source}: flags {flags!r}, neither real nor complex")
    names = []
    for line in lines[number + 1:number + 1 + count]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise BiasError(f"{source}: unparsed variable line {line!r}")
        names.append(fields[1].lower())
    rest = lines[number + 1 + count:]
    if not rest or rest[0].strip() != "Values:":
        raise BiasError(f"{source}: no Values section after {count} variables")
    values = [line.split() for line in rest[1:] if line.strip()]
    if len(values) != count or not values or values[0][0] != "0" or len(values[0]) != 2:
        raise BiasError(f"{source}: {len(values)} values for {count} variables")
    vectors = {}
    for name, fields in zip(names, [values[0][1:]] + values[1:]):
        if len(fields) != 1:
            raise BiasError(f"{source}: unparsed value line {' '.join(fields)!r}")
        vectors[name] = raw_value(fields[0], flags == "complex", f"{source}: {name}")
    return vectors


def raw_value(text, complex_value, where):
    """One value of a raw file, written re,im where the plot is complex."""
    parts = text.split(",")
    if len(parts) != (2 if complex_value else 1):
        raise BiasError(f"{where} has unreadable value {text!r}")
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        raise BiasError(f"{where} has unreadable value {text!r}") from None
    if not all(math.isfinite(part) for part in numbers):
        raise BiasError(f"{where} is {text}")
    return complex(*numbers) if complex_value else numbers[0]


def lookup(vectors, name):
    if name not in vectors:
        raise BiasError(f"the simulation saved no {name}")
    return vectors[name]


def tail_ma(vectors, targets):
    """Sum of the pair's drain currents in mA, each taken at its tank terminal."""
    total = sum(lookup(vectors, sense_vector(device)) for device, _ in targets)
    if total <= 0:
        raise BiasError(f"the pair's drain currents sum to {total * 1e3:.4g} mA, not a positive tail")
    return total * 1e3


def vss_rise_mv(vectors, pieces):
    """Return (piece, rise in mV) of the vss piece highest above the vss pin."""
    if not pieces:
        raise BiasError("no vss pieces to judge")
    pin = lookup(vectors, f"v({GROUND})")
    rises = [(lookup(vectors, node_vector(piece)) - pin, piece) for piece in pieces]
    rise, piece = max(rises)
    return piece, rise * 1e3


def percent(extracted, schematic):
    return 100 * (extracted - schematic) / schematic


def vss_pieces(subckts):
    pieces = sorted(net for net in subckts[TOP].nets() if base(net) == GROUND and net != GROUND)
    if not pieces:
        raise BiasError("the netlist holds no vss pieces, so it is no resistance extraction")
    return pieces


def classify(text, source):
    """Read a netlist and find both pairs in it."""
    subckts = read_netlist(text, source)
    devices = flatten(subckts)
    pairs = {name: pair_devices(devices, common) for name, common in PAIRS.items()}
    return subckts, pairs


def write_sensed(work, label, text, subckts, pairs):
    """Write the netlist with both pairs sensed into work and return its path."""
    netlist = work / f"{label}_sensed.spice"
    netlist.write_text(instrument(text, subckts, [item for targets in pairs.values() for item in targets]))
    return netlist


def simulate(work, label, header, text, subckts, pairs):
    """Run the fixture's operating point on one netlist and return its vectors."""
    netlist = write_sensed(work, label, text, subckts, pairs)
    raw = work / f"{label}.raw"
    run_ngspice(work, label, [
        f"COSQEF core bias on the {label}",
        f".include {header}",
        f".include {netlist}",
        f".include {FIXTURE}",
        ".control",
        "op",
        "set filetype=ascii",
        f"write {raw}",
        ".endc",
        ".end"], [raw])
    return read_raw(raw.read_text(), str(raw))


def run_ngspice(work, label, deck_lines, raws):
    """Run one deck in work and fail unless it ran clean and wrote every raw file."""
    for raw in raws:
        if raw.exists():
            raw.unlink()
    deck = work / f"{label}.sp"
    deck.write_text("\n".join(deck_lines) + "\n")
    print(f"running ngspice on {deck.name}", flush=True)
    log = work / f"{label}.log"
    errors = work / f"{label}.log.err"
    # The streams go to two files, as in model/bench.py, so that a note on stderr cannot
    # land inside a line of stdout and hide an error line from the scan below.
    with open(log, "w") as handle, open(errors, "w") as error_handle:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=handle,
                                    stderr=error_handle, text=True)
        except FileNotFoundError:
            raise BiasError("ngspice is not on the PATH") from None
    output = log.read_text() + errors.read_text()
    if result.returncode != 0:
        raise BiasError(f"ngspice exited with {result.returncode} on the {label}, see {log} and {errors}")
    # A singular matrix that gmin stepping then solves is a note, so only a lost analysis fails.
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "aborted" in lowered or "too many iterations" in lowered:
            raise BiasError(f"ngspice reported '{line.strip()}' on the {label}, see {log}")
    for raw in raws:
        if not raw.is_file():
            raise BiasError(f"ngspice wrote no {raw.name} for the {label}, see {log}")


def measure(work, header, schematic, extraction):
    """Return the tails in mA on both netlists, and the highest vss piece with its rise."""
    netlists = {}
    for label, path in (("schematic", schematic), ("extraction", extraction)):
        if not path.is_file():
            raise BiasError(f"{path} does not exist")
        print(f"reading the {label} from {path}", flush=True)
        text = path.read_text()
        subckts, pairs = classify(text, str(path))
        for name, targets in pairs.items():
            print(f"{label}: {len(targets)} {name} pair devices", flush=True)
        netlists[label] = (text, subckts, pairs)
    pieces = vss_pieces(netlists["extraction"][1])
    print(f"extraction: {len(pieces)} vss pieces", flush=True)

    tails = {}
    for label, (text, subckts, pairs) in netlists.items():
        vectors = simulate(work, label, header, text, subckts, pairs)
        tails[label] = {name: tail_ma(vectors, targets) for name, targets in pairs.items()}
        if label == "extraction":
            highest = vss_rise_mv(vectors, pieces)
    return tails, highest


def signoff_environment():
    """Return the run folder, header and netlist that signoff hands a command bench, or None."""
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        extraction = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"Error: {missing.args[0]} is not set, so this bench runs only from signoff")
        return None
    work.mkdir(parents=True, exist_ok=True)
    return work, header, extraction


def main(arguments):
    schematic = Path(arguments[0]) if arguments else SCHEMATIC
    found = signoff_environment()
    if found is None:
        return 1
    work, header, extraction = found

    # measure both netlists at the corner
    try:
        tails, (piece, rise) = measure(work, header, schematic, extraction)
    except BiasError as error:
        print(f"Error: {error}")
        return 1

    # print the figures
    for name in PAIRS:
        drawn, extracted = tails["schematic"][name], tails["extraction"][name]
        print(f"tail_{name}_schematic_ma = {drawn:.4f}")
        print(f"tail_{name}_extracted_ma = {extracted:.4f}")
        print(f"tail_{name}_pct = {percent(extracted, drawn):.3f}")
    print(f"highest vss piece: {piece}")
    print(f"vss_rise_mv = {rise:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
