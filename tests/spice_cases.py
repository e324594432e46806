"""Behavioural stand-ins and ngspice runs for the bench tests"""

import os
import re
import shutil
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"(-?[0-9.]+(?:e-?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    assert match, f"unreadable number {text!r}"
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1)


def case_parameters(path, prefix, names):
    """Defaults of the case file's .param lines whose names start with prefix."""
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(rf"\.param ({prefix}\w+)=(\S+)", line.strip())
        if match:
            values[match.group(1)] = spice_number(match.group(2))
    assert set(values) == names, f"parameters in {path}: {sorted(values)}"
    return values


def case_text(path, values):
    """The case file with each of its parameters set to the given value."""
    text = path.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value!r}", text, flags=re.M)
        assert count == 1, f"{name} appears {count} times in {path}"
    return text


def ngspice_environment(folder):
    """Write the run folder's .spiceinit and return the kit's ngspice folder."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so the harness's quad has no MOS models"
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (models / "models" / "cornerMOSlv.lib").is_file(), f"no MOS corner library under {models}"
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ngbehavior=hsa\n"
        f"osdi {models}/osdi/psp103.osdi\n"
        f"osdi {models}/osdi/r3_cmc.osdi\n")
    return models


def command_environment(folder, netlist):
    """Write a tt header and the netlist under test into folder, and return the
    environment that signoff gives a command bench there."""
    models = ngspice_environment(folder)
    header = folder / "header.spice"
    header.write_text(f".lib {models}/models/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    extraction = folder / "extraction.in"
    extraction.write_text(netlist)
    return dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(extraction))


def printed_figures(output):
    """The figures a bench printed as name = number."""
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures
