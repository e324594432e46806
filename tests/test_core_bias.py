"""Core bias measurement in benches/core_bias.py"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from spice_cases import command_environment, printed_figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "core_bias.py"

spec = importlib.util.spec_from_file_location("core_bias", SCRIPT)
core_bias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_bias)

PORTS = "vdd vss inp inn tankp tankn iref nbias q0 q1 q2 q3 q4 f0 f1 f2 f3"

# Both pairs on a hierarchy, as xschem writes the core
SCHEMATIC = f"""* toy core
.subckt cosqef_core {PORTS}
xgm tankp tankn inp inn nbias vss toy_input
XN1 tankp tankn tail vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XN2 tankn tankp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XN3 tail nbias vss vss sg13_lv_nmos w=8u l=0.3u ng=2 m=1
XD iref iref vss vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1
Rbias iref nbias 1
Rinp vdd inp 1
Rinn vdd inn 1
.ends

.subckt toy_input tankp tankn inp inn nbias vss
XM1 tankn inp common vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XM2 tankp inn common vss
+ sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XM3 common nbias vss vss sg13_lv_nmos w=8u l=0.3u ng=2 m=1
.ends
"""

# The same core flat, each pair split into fingers with swapped ends, and both tail
# sources on one vss piece behind 10 Ohm
TAIL_OHMS = 10
EXTRACTION = f"""* toy core, extracted
.subckt cosqef_core {PORTS}
X1 tankn__a1 inp xgm_common__c1 vss sg13_lv_nmos w=4u l=0.13u
X2 xgm_common__c2 inp tankn__a2 vss sg13_lv_nmos w=4u l=0.13u
X3 tankp__b1 inn xgm_common__c1 vss sg13_lv_nmos w=4u l=0.13u
X4 xgm_common__c2 inn tankp__b1 vss sg13_lv_nmos w=4u l=0.13u
X5 xgm_common__c1 nbias vss__t vss sg13_lv_nmos w=8u l=0.3u ng=2
X6 tankp__b1 tankn__a1 tail vss sg13_lv_nmos w=4u l=0.13u
X7 tail tankn__a2 tankp__b1 vss sg13_lv_nmos w=4u l=0.13u
X8 tankn__a1 tankp__b1 tail vss sg13_lv_nmos w=4u l=0.13u
X9 tail tankp__b1 tankn__a2 vss sg13_lv_nmos w=4u l=0.13u
X10 tail nbias vss__t vss sg13_lv_nmos w=8u l=0.3u ng=2
X11 iref iref vss vss sg13_lv_nmos w=1u l=0.3u
X12 vss vss vss vss sg13_lv_nmos w=1u l=0.3u
Rbias iref nbias 1
Rinp vdd inp 1
Rinn vdd inn 1
Ra1 tankn tankn__a1 0.001
Ra2 tankn tankn__a2 0.001
Rb1 tankp tankp__b1 0.001
Rc xgm_common__c1 xgm_common__c2 0.001
Rt vss vss__t {TAIL_OHMS}
Cw0 tankp__b1 vss__t 1f
.ends cosqef_core
"""


def subckts(text=EXTRACTION):
    return core_bias.read_netlist(text, "case")


def pairs(text):
    return core_bias.classify(text, "case")[1]


def sense(path, name):
    return f"i(v.{'.'.join(('xdut', *path, 'vsense_' + name))})"


def raw(names_values, plot="Operating Point"):
    flags = "complex" if any(isinstance(value, complex) for _, value in names_values) else "real"
    lines = ["Title: case", f"Plotname: {plot}", f"Flags: {flags}",
             f"No. Variables: {len(names_values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, (name, _) in enumerate(names_values)]
    lines.append("Values:")
    for index, (_, value) in enumerate(names_values):
        text = f"{value.real!r},{value.imag!r}" if flags == "complex" else repr(value)
        lines.append(f" 0\t{text}" if index == 0 else f"\t{text}")
    return "\n".join(lines) + "\n"


# netlist reading
def test_hierarchy_flattens_to_extraction_names():
    devices = core_bias.flatten(subckts(SCHEMATIC))
    names = {(device.path, device.element.name): (device.drain, device.source) for device in devices}
    assert names[(("xgm",), "xm1")] == ("tankn", "xgm_common")
    assert names[(("xgm",), "xm2")] == ("tankp", "xgm_common")
    assert names[((), "xn1")] == ("tankp", "tail")
    assert len(devices) == 7


def test_pairs_are_found_by_their_nets_in_either_order():
    found = pairs(EXTRACTION)
    assert sorted(device.element.name for device, _ in found["input"]) == ["x1", "x2", "x3", "x4"]
    assert sorted(device.element.name for device, _ in found["negative_gm"]) == ["x6", "x7", "x8", "x9"]
    terminals = {device.element.name: index for device, index in found["input"] + found["negative_gm"]}
    assert terminals == {"x1": 0, "x2": 2, "x3": 0, "x4": 2, "x6": 0, "x7": 2, "x8": 0, "x9": 2}


def test_schematic_pairs():
    found = pairs(SCHEMATIC)
    assert [device.element.name for device, _ in found["input"]] == ["xm1", "xm2"]
    assert [device.element.name for device, _ in found["negative_gm"]] == ["xn1", "xn2"]


def test_missing_pair_fails():
    text = "\n".join(line for line in EXTRACTION.splitlines() if " tail " not in f" {line} ")
    with pytest.raises(core_bias.BiasError, match="no pair device between tankp and tail"):
        pairs(text)


def test_pair_on_one_tank_side_fails():
    lines = [line.replace("tankp__b1", "tankn__a1") if line.startswith(("X3 ", "X4 ")) else line
             for line in EXTRACTION.splitlines()]
    with pytest.raises(core_bias.BiasError, match="no pair device between tankp and xgm_common"):
        pairs("\n".join(lines))


@pytest.mark.parametrize("line", ["L1 tankp tankn 1n", ".param x=1", "X13 a", "R9 a b", "X14 a b model w="])
def test_unparsed_line_fails(line):
    text = EXTRACTION.replace(".ends cosqef_core", line + "\n.ends cosqef_core")
    with pytest.raises(core_bias.BiasError):
        subckts(text)


def test_unterminated_subckt_fails():
    with pytest.raises(core_bias.BiasError, match="no .ends"):
        subckts(EXTRACTION.replace(".ends cosqef_core", ""))


def test_missing_top_fails():
    with pytest.raises(core_bias.BiasError, match="no subcircuit cosqef_core"):
        core_bias.flatten(subckts(EXTRACTION.replace("cosqef_core", "other_core")))


def test_sense_sources_sit_at_the_tank_terminals():
    parsed = subckts(SCHEMATIC)
    found = pairs(SCHEMATIC)
    text = core_bias.instrument(SCHEMATIC, parsed, found["input"] + found["negative_gm"])
    lines = text.splitlines()
    assert "xm1 sense_xm1 inp common vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1" in lines
    assert "vsense_xm1 tankn sense_xm1 dc 0" in lines
    assert "xm2 sense_xm2 inn common vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1" in lines
    assert "vsense_xn2 tankn sense_xn2 dc 0" in lines
    assert not any(line.startswith("+") for line in lines)
    assert sum(line.startswith("vsense_") for line in lines) == 4


# figures
def test_tail_current_known_answer():
    found = pairs(SCHEMATIC)["input"]
    vectors = {sense(("xgm",), "xm1"): 2.5e-3, sense(("xgm",), "xm2"): 1.5e-3}
    assert core_bias.tail_ma(vectors, found) == pytest.approx(4.0)


def test_tail_current_of_wrong_sign_fails():
    found = pairs(SCHEMATIC)["input"]
    vectors = {sense(("xgm",), "xm1"): -2.5e-3, sense(("xgm",), "xm2"): -1.5e-3}
    with pytest.raises(core_bias.BiasError, match="not a positive tail"):
        core_bias.tail_ma(vectors, found)


def test_tail_current_missing_fails():
    found = pairs(SCHEMATIC)["input"]
    with pytest.raises(core_bias.BiasError, match="saved no"):
        core_bias.tail_ma({sense(("xgm",), "xm1"): 2.5e-3}, found)


@pytest.mark.parametrize("order", [1, -1])
def test_vss_rise_picks_the_highest_piece_in_either_order(order):
    pieces = ["vss__a", "vss__b", "vss__c"][::order]
    vectors = {"v(vss)": 0.005, "v(xdut.vss__a)": 0.015, "v(xdut.vss__b)": 0.035, "v(xdut.vss__c)": 0.020}
    piece, rise = core_bias.vss_rise_mv(vectors, pieces)
    assert piece == "vss__b"
    assert rise == pytest.approx(30.0)


def test_vss_pieces_of_an_extraction():
    assert core_bias.vss_pieces(subckts()) == ["vss__t"]


def test_capacitance_only_netlist_has_no_pieces():
    with pytest.raises(core_bias.BiasError, match="no resistance extraction"):
        core_bias.vss_pieces(subckts(SCHEMATIC))


def test_percent_known_answer():
    assert core_bias.percent(3.95, 5.42) == pytest.approx(-27.1218, abs=1e-3)
    assert core_bias.percent(5.42, 5.0) == pytest.approx(8.4)


# raw files
def test_raw_known_answer():
    vectors = core_bias.read_raw(raw([("v(vss)", 0.0), ("i(v.xdut.vsense_x1)", 1.25e-3)]))
    assert vectors == {"v(vss)": 0.0, "i(v.xdut.vsense_x1)": 1.25e-3}


def test_raw_with_a_garbled_value_fails():
    text = raw([("v(vss)", 0.0), ("v(vdd)", 1.2)]).replace("1.2", "1.2x")
    with pytest.raises(core_bias.BiasError, match="unreadable value"):
        core_bias.read_raw(text)


def test_raw_cut_short_fails():
    text = raw([("v(vss)", 0.0), ("v(vdd)", 1.2)])
    with pytest.raises(core_bias.BiasError, match="values for 2 variables"):
        core_bias.read_raw(text.rsplit("\n", 2)[0] + "\n")


def test_raw_of_another_analysis_fails():
    text = raw([("v(vss)", 0.0)]).replace("Operating Point", "Transient Analysis")
    with pytest.raises(core_bias.BiasError, match="not .Operating Point."):
        core_bias.read_raw(text)


def test_complex_raw_known_answer():
    text = raw([("frequency", 2.44e9 + 0j), ("v(tankp)", 0.5 - 2.0j)], plot="AC Analysis")
    assert "\t0.5,-2.0" in text
    vectors = core_bias.read_raw(text, plot="AC Analysis")
    assert vectors == {"frequency": 2.44e9 + 0j, "v(tankp)": 0.5 - 2.0j}


def test_complex_raw_read_as_an_operating_point_fails():
    text = raw([("frequency", 2.44e9 + 0j)], plot="AC Analysis")
    with pytest.raises(core_bias.BiasError, match="not 'Operating Point'"):
        core_bias.read_raw(text)


def test_complex_raw_with_a_real_value_fails():
    text = raw([("frequency", 2.44e9 + 0j), ("v(tankp)", 0.5 - 2.0j)], plot="AC Analysis")
    with pytest.raises(core_bias.BiasError, match="unreadable value '0.5'"):
        core_bias.read_raw(text.replace("0.5,-2.0", "0.5"), plot="AC Analysis")


def test_complex_raw_with_a_garbled_value_fails():
    text = raw([("frequency", 2.44e9 + 0j), ("v(tankp)", 0.5 - 2.0j)], plot="AC Analysis")
    with pytest.raises(core_bias.BiasError, match="unreadable value"):
        core_bias.read_raw(text.replace("0.5,-2.0", "0.5,-2.0x"), plot="AC Analysis")


def test_raw_without_flags_fails():
    text = raw([("v(vss)", 0.0)]).replace("Flags: real\n", "")
    with pytest.raises(core_bias.BiasError, match="neither real nor complex"):
        core_bias.read_raw(text)


def test_raw_without_values_fails():
    with pytest.raises(core_bias.BiasError):
        core_bias.read_raw("Title: case\nNo. Variables: 1\nNo. Points: 1\n")


# whole bench on the toy core
def run_bench(folder, extraction, schematic=SCHEMATIC):
    env = command_environment(folder, extraction)
    (folder / "schematic.in").write_text(schematic)
    run = subprocess.run([sys.executable, str(SCRIPT), str(folder / "schematic.in")], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=120)
    print(run.stdout + run.stderr)
    return run, printed_figures(run.stdout)


def test_bench_known_answer(tmp_path):
    run, figures = run_bench(tmp_path, EXTRACTION)
    assert run.returncode == 0
    tails = figures["tail_input_extracted_ma"] + figures["tail_negative_gm_extracted_ma"]
    assert figures["vss_rise_mv"] == pytest.approx(TAIL_OHMS * tails, rel=0.01)
    assert figures["tail_input_pct"] < -1
    assert figures["tail_negative_gm_pct"] < -1
    assert figures["tail_input_schematic_ma"] > figures["tail_input_extracted_ma"] > 0


def test_bench_on_an_unchanged_netlist_reads_no_loss(tmp_path):
    flat = EXTRACTION.replace(f"Rt vss vss__t {TAIL_OHMS}", "Rt vss vss__t 1e-6")
    run, figures = run_bench(tmp_path, flat, flat)
    assert run.returncode == 0
    assert figures["tail_input_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["tail_negative_gm_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["vss_rise_mv"] < 1e-3


def test_bench_on_a_capacitance_only_netlist_fails(tmp_path):
    run, figures = run_bench(tmp_path, SCHEMATIC)
    assert run.returncode != 0
    assert "no resistance extraction" in run.stdout
    assert not figures


def test_bench_with_a_garbled_extraction_fails(tmp_path):
    run, figures = run_bench(tmp_path, EXTRACTION.replace("Rt vss", "Lt vss"))
    assert run.returncode != 0
    assert "unparsed line" in run.stdout
    assert not figures


def test_bench_with_a_missing_extraction_fails(tmp_path):
    env = command_environment(tmp_path, EXTRACTION)
    (tmp_path / "schematic.in").write_text(SCHEMATIC)
    (tmp_path / "extraction.in").unlink()
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "schematic.in")], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "does not exist" in run.stdout
    assert " = " not in run.stdout


def test_bench_without_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode != 0
    assert "SIGNOFF_DIR is not set" in run.stdout
