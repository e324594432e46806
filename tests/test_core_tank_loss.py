"""Tank wiring loss in benches/core_tank_loss.py"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from spice_cases import command_environment, printed_figures
from test_core_bias import EXTRACTION

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "core_tank_loss.py"

sys.path.insert(0, str(SCRIPT.parent))
import core_tank_loss  # noqa: E402

BiasError = core_tank_loss.BiasError
OMEGA = 2 * math.pi * core_tank_loss.FREQUENCY
TANK_FARADS = 4.9e-12

# Plate paths of the tank nets and one bank bit, with a vss wire and a pair drain beside them
PLATES = """* plates
.subckt cosqef_core vdd vss tankp tankn f0
Rw1 tankp tankp__a 0.02
Rw2 tankp__a
+ tankp__b 0.03
Rw3 xbank_sp0__c xbank_sp0__d 0.4
Rw4 vss vss__e 2
Rw5 tankp__b xbank_sp0__c 7
C1 tankp__a tankp__b 3f
C2 tankp__b vss__e 5f
X1 tankp__b tankn xbank_sp0__c cap_cmim l=10u w=10u
X2 xbank_sp0__d f0 vss__e vss__e sg13_lv_nmos w=8u l=0.13u
.ends
"""


def merge(text=PLATES):
    return core_tank_loss.merge_plates(text, core_tank_loss.core_bias.read_netlist(text, "case"))


def admittance(side_ohms, other_side_ohms=None, farads=TANK_FARADS):
    """A tank capacitance with series resistance on each side, differentially."""
    loop = side_ohms + (side_ohms if other_side_ohms is None else other_side_ohms)
    return 1 / (loop + 1 / (1j * OMEGA * farads))


# reference copy
def test_merge_joins_the_pieces_of_each_plate_net():
    text, wires, nodes = merge()
    lines = text.splitlines()
    assert (wires, nodes) == (3, 2)
    assert not any(line.startswith(("Rw1", "Rw2", "Rw3", "C1", "+")) for line in lines)
    assert "x1 tankp tankn xbank_sp0__c cap_cmim l=10u w=10u" in lines
    assert "x2 xbank_sp0__c f0 vss__e vss__e sg13_lv_nmos w=8u l=0.13u" in lines
    assert "c2 tankp vss__e 5f" in lines


def test_merge_leaves_other_nets_and_wires_between_nets():
    lines = merge()[0].splitlines()
    assert "Rw4 vss vss__e 2" in lines
    assert "rw5 tankp xbank_sp0__c 7" in lines


def test_merge_names_a_node_without_its_bare_net_after_its_first_piece():
    text = merge(PLATES.replace("Rw1 tankp tankp__a", "Rw1 tankp__z tankp__a"))[0]
    assert "x1 tankp__a tankn xbank_sp0__c cap_cmim l=10u w=10u" in text.splitlines()


def test_merge_of_a_capacitance_only_netlist_fails():
    text = "\n".join(line for line in PLATES.splitlines() if not line.startswith(("Rw", "+")))
    with pytest.raises(BiasError, match="no resistance extraction"):
        merge(text)


# arithmetic
def test_known_loss_reads_per_side():
    conductance, resistance, capacitance = core_tank_loss.wiring_loss(admittance(0.025), 1j * OMEGA * TANK_FARADS)
    assert resistance == pytest.approx(25, rel=0.02)
    assert capacitance == pytest.approx(4.9, rel=0.01)
    assert conductance == pytest.approx(0.05 * (OMEGA * TANK_FARADS) ** 2 * 1e6, rel=0.01)


def test_loss_on_one_side_reads_half_per_side():
    resistance = core_tank_loss.wiring_loss(admittance(0.05, 0), 1j * OMEGA * TANK_FARADS)[1]
    assert resistance == pytest.approx(25, rel=0.02)


def test_swapped_copies_read_negative():
    resistance = core_tank_loss.wiring_loss(1j * OMEGA * TANK_FARADS, admittance(0.025))[1]
    assert resistance == pytest.approx(-25, rel=0.02)


def test_inductive_tank_fails():
    with pytest.raises(BiasError, match="not a capacitance"):
        core_tank_loss.wiring_loss(0.001 - 0.05j, 0.05j)


def test_admittance_of_the_drive():
    vectors = {"frequency": 2.44e9 + 0j, "v(tankp)": 1 - 2j, "v(tankn)": -1 + 2j}
    assert core_tank_loss.admittance(vectors) == pytest.approx(1 / (2 - 4j))


def test_admittance_at_another_frequency_fails():
    vectors = {"frequency": 2.4e9 + 0j, "v(tankp)": 1 - 2j, "v(tankn)": -1 + 2j}
    with pytest.raises(BiasError, match="not 2.44e"):
        core_tank_loss.admittance(vectors)


def test_admittance_without_tankn_fails():
    with pytest.raises(BiasError, match="saved no v.tankn."):
        core_tank_loss.admittance({"frequency": 2.44e9 + 0j, "v(tankp)": 1 - 2j})


# whole bench on the toy core with a differential tank capacitance
def toy_core(side_ohms, other_side_ohms=None):
    other_side_ohms = side_ohms if other_side_ohms is None else other_side_ohms
    lines = [f"Rwp tankp tankp__plate {side_ohms}", "Cfix tankp__plate tankn__plate 4.9p",
             f"Rwn tankn tankn__plate {other_side_ohms}"]
    return EXTRACTION.replace(".ends cosqef_core", "\n".join(lines) + "\n.ends cosqef_core")


def run_bench(folder, extraction):
    env = command_environment(folder, extraction)
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, env=env, capture_output=True, text=True,
                         timeout=120)
    print(run.stdout + run.stderr)
    return run, printed_figures(run.stdout)


def test_bench_known_answer(tmp_path):
    run, figures = run_bench(tmp_path, toy_core(0.025))
    assert run.returncode == 0
    for code in core_tank_loss.F_CODES:
        assert figures[f"tank_loss_f{code}_mohm"] == pytest.approx(25, rel=0.02)
        assert figures[f"tank_cap_f{code}_pf"] == pytest.approx(4.9, rel=0.01)
    assert figures["tail_input_f15_reference_ma"] == pytest.approx(figures["tail_input_f15_extraction_ma"],
                                                                    rel=1e-3)
    assert "Rwp" not in (tmp_path / "reference.spice").read_text()


def test_bench_reads_one_lossy_side_per_side(tmp_path):
    run, figures = run_bench(tmp_path, toy_core(0.05, 1e-6))
    assert run.returncode == 0
    assert figures["tank_loss_f15_mohm"] == pytest.approx(25, rel=0.02)


def test_bench_on_a_capacitance_only_netlist_fails(tmp_path):
    flat = "\n".join(line for line in toy_core(0.025).splitlines() if not line.startswith("R"))
    run, figures = run_bench(tmp_path, flat)
    assert run.returncode != 0
    assert "no resistance extraction" in run.stdout
    assert not figures


def test_bench_with_a_garbled_extraction_fails(tmp_path):
    run, figures = run_bench(tmp_path, toy_core(0.025).replace("Cfix", "Lfix"))
    assert run.returncode != 0
    assert "unparsed line" in run.stdout
    assert not figures


def test_bench_with_a_missing_extraction_fails(tmp_path):
    env = command_environment(tmp_path, toy_core(0.025))
    (tmp_path / "extraction.in").unlink()
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode != 0
    assert "does not exist" in run.stdout
    assert " = " not in run.stdout


def test_bench_stops_when_the_copy_moves_a_tail(tmp_path):
    # A drain wire of 300 Ohm lowers two of the pairs' drains by about 0.1 V.
    run, figures = run_bench(tmp_path, toy_core(0.025).replace("Ra1 tankn tankn__a1 0.001",
                                                               "Ra1 tankn tankn__a1 300"))
    assert run.returncode != 0
    assert "tail moves" in run.stdout
    assert not any(name.startswith("tank_") for name in figures)
