# Finger merge of the extracted core

import re
import sys

USAGE = "usage: python3 layout/merge_fingers.py EXTRACTION DEVICES OUT"

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
JUNCTION = ("as", "ad", "ps", "pd")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# fingers are matched to PCells within these
LENGTH_TOLERANCE = 1e-9
WIDTH_TOLERANCE = 0.01e-6

# drawn and merged diffusion on a node must agree within this fraction
NODE_TOLERANCE = 0.01


def value(text):
    """A SPICE number with an optional one-letter scale, as Magic writes them."""
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unparsed value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_mos(fields):
    """Split an extracted MOS line into its nets, model and parameters."""
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        key, _, text = item.partition("=")
        if not text:
            raise ValueError(f"unparsed parameter {item!r} on {name}")
        params[key] = text
    for key in ("ng", "m"):
        if key in params and value(params[key]) != 1:
            raise ValueError(f"{name} already has {key}={params[key]}")
    for key in SUMMED + ("l",):
        if key not in params:
            raise ValueError(f"{name} has no {key}")
    return name, drain, gate, source, bulk, model, params


def read_devices(lines):
    """The PCells that the layout script placed, with their drawn junctions in SI units."""
    pcells = []
    end = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if end is not None:
            raise ValueError(f"device list line {number}: text after its end line")
        if fields[0] == "end":
            if len(fields) != 3:
                raise ValueError(f"device list line {number}: unparsed end line {line.strip()!r}")
            end = (int(fields[1]), int(fields[2]))
            continue
        if len(fields) != 12 or fields[1] not in MODELS:
            raise ValueError(f"device list line {number}: unparsed {line.strip()!r}")
        try:
            w, l = float(fields[2]) * 1e-6, float(fields[3]) * 1e-6
            ng = int(fields[4])
            areas = [float(text) for text in fields[8:12]]
        except ValueError:
            raise ValueError(f"device list line {number}: unparsed {line.strip()!r}") from None
        if ng < 1 or w <= 0 or l <= 0 or min(areas) < 0:
            raise ValueError(f"device list line {number}: impossible size {line.strip()!r}")
        pcells.append({
            "parent": fields[0], "model": MODELS[fields[1]], "w": w, "l": l, "ng": ng,
            "drain": fields[5], "gate": fields[6], "source": fields[7],
            "as": areas[0] * 1e-12, "ad": areas[1] * 1e-12, "ps": areas[2] * 1e-6, "pd": areas[3] * 1e-6,
        })
    if end is None:
        raise ValueError("the device list has no end line, so it may be cut short")
    fingers = sum(pcell["ng"] for pcell in pcells)
    if end != (len(pcells), fingers):
        raise ValueError(f"the device list holds {len(pcells)} PCells with {fingers} fingers, "
                         f"but its end line says {end[0]} and {end[1]}")
    return pcells


def net_map(names, nets):
    """Map the layout script's net names onto the extraction's flat ones.

    A net of the core's own level keeps its name, and a net inside a block gets the
    block instance's prefix (base becomes xdac_base).
    """
    mapping = {}
    for name in sorted(names):
        if name in nets:
            mapping[name] = name
            continue
        found = [net for net in nets if re.fullmatch(r"x[a-z0-9]+_" + re.escape(name), net)]
        if len(found) != 1:
            raise ValueError(f"layout net {name!r} matches {len(found)} extracted nets {sorted(found)}")
        mapping[name] = found[0]
    targets = {}
    for name, net in mapping.items():
        if net in targets:
            raise ValueError(f"layout nets {targets[net]!r} and {name!r} both map to {net!r}")
        targets[net] = name
    return mapping


def channel(drain, source):
    """A MOS is symmetric: name its channel ends in a fixed order."""
    return (drain, source) if drain <= source else (source, drain)


def fits(pcell, model, gate, ends, length, finger_width):
    """Whether a device of these nets and sizes sits in parallel with the PCell's fingers."""
    return ((pcell["model"], pcell["gate"], pcell["ends"]) == (model, gate, ends)
            and abs(pcell["l"] - length) < LENGTH_TOLERANCE
            and abs(pcell["w"] / pcell["ng"] - finger_width) < WIDTH_TOLERANCE)


def merge(lines, devices):
    """Return the netlist with each PCell's fingers merged and tied dummies dropped.

    Magic writes every finger as a device of its own and does not say which PCell it
    came from, so the layout script's list of PCells (devices) decides. The kit's MOS
    parameters scale the outer fringe capacitance as 1/ng, so fingers are merged back
    into their PCell's ng and no further. PCells of one model, length, finger width,
    gate and channel nets are in parallel: their fingers are pooled and shared out by
    ng. PSP takes as, ad, ps and pd as the whole device's, so they are summed with w.
    """
    pcells = read_devices(devices)

    # Split the extraction into fingers and copied lines
    out = []
    fingers = []
    for line in lines:
        fields = line.split()
        if line.startswith("+"):
            raise ValueError("continuation lines are not expected in the extraction")
        if len(fields) < 6 or fields[5] not in MODELS.values():
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = read_mos(fields)
        first, second = channel(drain, source)
        if (first, second) != (drain, source):
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        fingers.append({"name": name, "model": model, "gate": gate, "ends": (first, second), "bulk": bulk,
                        "params": params, "numbers": {key: value(params[key]) for key in SUMMED + ("l",)}})
        out.append(len(fingers) - 1)

    # Name the PCells' nets as the extraction does
    nets = {net for finger in fingers for net in (finger["gate"], *finger["ends"], finger["bulk"])}
    mapping = net_map({pcell[key] for pcell in pcells for key in ("drain", "gate", "source")}, nets)
    for pcell in pcells:
        for key in ("drain", "gate", "source"):
            pcell[key] = mapping[pcell[key]]
        first, second = channel(pcell["drain"], pcell["source"])
        if (first, second) != (pcell["drain"], pcell["source"]):
            pcell["as"], pcell["ad"] = pcell["ad"], pcell["as"]
            pcell["ps"], pcell["pd"] = pcell["pd"], pcell["ps"]
        pcell["ends"] = (first, second)

    # Pool the PCells that sit in parallel, then hand each finger to its pool
    pools = []
    for pcell in pcells:
        for pool in pools:
            if fits(pool["pcells"][0], pcell["model"], pcell["gate"], pcell["ends"], pcell["l"],
                    pcell["w"] / pcell["ng"]):
                pool["pcells"].append(pcell)
                break
        else:
            pools.append({"pcells": [pcell], "fingers": []})
    for index, finger in enumerate(fingers):
        numbers = finger["numbers"]
        found = [pool for pool in pools
                 if fits(pool["pcells"][0], finger["model"], finger["gate"], finger["ends"], numbers["l"], numbers["w"])]
        if len(found) != 1:
            raise ValueError(f"finger {finger['name']} ({finger['ends'][0]} {finger['gate']} {finger['ends'][1]}, "
                             f"w={numbers['w']:.4g} l={numbers['l']:.4g}) fits {len(found)} PCells' pools")
        found[0]["fingers"].append(index)
    for pool in pools:
        lead = pool["pcells"][0]
        wanted = sum(pcell["ng"] for pcell in pool["pcells"])
        if len(pool["fingers"]) != wanted:
            raise ValueError(f"{len(pool['pcells'])} PCell(s) {lead['ends'][0]} {lead['gate']} {lead['ends'][1]} "
                             f"w={lead['w']:.4g} ng={lead['ng']} have {wanted} fingers, the extraction "
                             f"{len(pool['fingers'])}")
        bulks = {fingers[index]["bulk"] for index in pool["fingers"]}
        if len(bulks) != 1:
            raise ValueError(f"fingers of PCell(s) {lead['ends'][0]} {lead['gate']} {lead['ends'][1]} sit on "
                             f"bulks {sorted(bulks)}")
        pool["bulk"] = bulks.pop()

    # Share each pool out among its PCells by their ng
    placed = {}
    dropped = 0
    devices = 0
    for pool in pools:
        members = [fingers[index] for index in pool["fingers"]]
        total = {key: sum(finger["numbers"][key] for finger in members) for key in SUMMED}
        wanted = sum(pcell["ng"] for pcell in pool["pcells"])
        lead = members[0]
        rest = {key: text for key, text in lead["params"].items() if key not in SUMMED + ("l", "ng", "m")}
        text = []
        for number, pcell in enumerate(pool["pcells"]):
            drain, source = pcell["ends"]
            if drain == pcell["gate"] == source == pool["bulk"]:
                dropped += 1
                continue
            share = {key: total[key] * pcell["ng"] / wanted for key in SUMMED}
            if drain == pcell["gate"] == source:
                # A dummy tied to its pair's common net carries its drawn diffusion. On
                # such a device Magic writes the node's whole Metal1 area and perimeter
                # as one terminal's junction and 0 for the other; that metal's
                # capacitance is already in the extraction's capacitors, so the figure
                # is dropped and not counted twice as junction.
                share.update({key: pcell[key] for key in JUNCTION})
            name = members[number * len(members) // len(pool["pcells"])]["name"]
            sums = " ".join(f"{key}={share[key]:.6g}" for key in SUMMED)
            extra = " ".join(f"{key}={item}" for key, item in rest.items())
            text.append(f"{name} {drain} {pcell['gate']} {source} {pool['bulk']} {pcell['model']} {sums} "
                        f"l={lead['params']['l']} ng={pcell['ng']} {extra}".rstrip() + "\n")
            devices += 1
        placed[pool["fingers"][0]] = text

    # Compare each node's diffusion with the drawn
    drawn = {}
    merged = {}
    for pool in pools:
        for pcell in pool["pcells"]:
            drain, source = pcell["ends"]
            if drain == pcell["gate"] == source == pool["bulk"]:
                continue
            for net, area, perimeter in ((drain, pcell["ad"], pcell["pd"]), (source, pcell["as"], pcell["ps"])):
                drawn.setdefault(net, [0.0, 0.0])
                drawn[net][0] += area
                drawn[net][1] += perimeter
    for text in placed.values():
        for line in text:
            fields = line.split()
            params = dict(item.split("=", 1) for item in fields[6:])
            for net, area, perimeter in ((fields[1], "ad", "pd"), (fields[3], "as", "ps")):
                merged.setdefault(net, [0.0, 0.0])
                merged[net][0] += value(params[area])
                merged[net][1] += value(params[perimeter])
    worst = 0.0
    for net in sorted(drawn):
        for index, unit in ((0, "um^2"), (1, "um")):
            want = drawn[net][index]
            got = merged.get(net, [0.0, 0.0])[index]
            error = abs(got - want) / want if want else abs(got)
            if error > NODE_TOLERANCE:
                scale = 1e12 if index == 0 else 1e6
                raise ValueError(f"node {net}: {got * scale:.4g} {unit} of diffusion in the merged netlist, "
                                 f"{want * scale:.4g} {unit} drawn")
            worst = max(worst, error)

    text = []
    for entry in out:
        if isinstance(entry, int):
            text.extend(placed.get(entry, []))
        else:
            text.append(entry)
    summary = (f"* merged {len(fingers)} fingers into {devices} devices, one for each PCell, dropped "
               f"{dropped} tied dummies, and matched the drawn diffusion on {len(drawn)} nodes within "
               f"{worst * 100:.2f} % (layout/merge_fingers.py)\n")
    return text, summary


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 3:
        sys.exit(USAGE)
    extraction, listing, target = arguments
    try:
        with open(extraction) as handle:
            lines = handle.readlines()
        with open(listing) as handle:
            devices = handle.readlines()
        text, summary = merge(lines, devices)
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
    if not text or not text[0].startswith("*"):
        sys.exit("merge_fingers: the extraction does not start with its comment line")
    with open(target, "w") as handle:
        handle.write(text[0])
        handle.write("* generated by layout/merge_fingers.py from Magic's extraction; do not edit\n")
        handle.write(summary)
        handle.writelines(text[1:])
    sys.stdout.write(summary[2:])


if __name__ == "__main__":
    main()
