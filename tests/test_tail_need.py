"""Negative-gm tail search"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from spice_cases import command_environment
from test_trim import TANK_LOSS_S, TOY, Toy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import tail_need  # noqa: E402
from core_bias import BiasError  # noqa: E402

# Flat core with both pairs, the DAC's base and five bit switches (x20 with its tail on
# the source side), a tied dummy and a capacitor
CORE = """\
* toy core
.subckt cosqef_core vdd vss inp inn tankp tankn iref nbias q0 q1 q2 q3 q4 f0 f1 f2 f3
x1 tankp inn xgm_common vss sg13_lv_nmos w=16u l=0.13u
x2 tankn inp xgm_common vss sg13_lv_nmos w=16u l=0.13u
x3 tail tankn tankp vss sg13_lv_nmos w=10u l=0.13u
x4 tankn tankp tail vss sg13_lv_nmos w=10u l=0.13u
x10 tail q0 xdac_bit0 vss sg13_lv_nmos w=12u l=0.13u
x11 tail q1 xdac_bit1 vss sg13_lv_nmos w=24u l=0.13u
x12 tail q2 xdac_bit2 vss sg13_lv_nmos w=48u l=0.13u
x13 tail q3 xdac_bit3 vss sg13_lv_nmos w=96u l=0.13u
x14 tail q4 xdac_bit4 vss sg13_lv_nmos w=192u l=0.13u
x20 xdac_base vdd tail vss sg13_lv_nmos w=156u l=0.13u
x30 tail tail tail vss sg13_lv_nmos w=2.5u l=0.13u
c1 tail vss 1e-15
.ends
"""


def element_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line and line[0] in "xciv"}


# Netlist variant

def test_detach_moves_every_switch_and_adds_the_sources():
    text, switches = tail_need.detach(CORE, "toy core")
    print(text)
    lines = element_lines(text)
    assert sorted(switches) == ["x10", "x11", "x12", "x13", "x14", "x20"]
    for name in ("x10", "x11", "x12", "x13", "x14"):
        assert lines[name].split()[1] == "need_dac_tail"
    assert lines["x20"].split()[1:4] == ["xdac_base", "vdd", "need_dac_tail"]
    assert lines["x3"].split()[1:4] == ["tail", "tankn", "tankp"]
    assert lines["x4"].split()[1:4] == ["tankn", "tankp", "tail"]
    assert lines["x30"].split()[1:4] == ["tail", "tail", "tail"]
    assert lines["vneed_dac"].split()[1:] == ["need_dac_tail", "vdd", "dc", "0"]
    assert lines["ineed"].split()[1:] == ["tail", "vss", "dc", "{need_tail}"]
    assert len(text.splitlines()) == len(CORE.splitlines()) + 2


def test_detach_rejects_a_missing_switch_and_a_garbled_netlist():
    with pytest.raises(BiasError, match="expected 6"):
        tail_need.detach(CORE.replace("x14 tail q4", "x14 vss q4"))
    with pytest.raises(BiasError):
        tail_need.detach(CORE.replace("x12 tail", "x12 =tail"))
    with pytest.raises(BiasError):
        tail_need.detach(CORE.replace(".ends\n", ""))
    with pytest.raises(BiasError):
        tail_need.detach("")


# Records

def bracket_text(rows):
    return "\n".join(f"need bracket: tank {tank} low {low} q_low {q_low} high {high} q_high {q_high} clean {clean}"
                     for tank, low, q_low, high, q_high, clean in rows) + "\n"


GOOD = [(0, 7.8980e-3, 29.99, 7.8985e-3, 30.01, 1), (1, 4.8020e-3, 29.98, 4.8025e-3, 30.02, 1),
        (2, 3.7275e-3, 29.995, 3.728e-3, 30.004, 1)]


def test_interpolation_is_linear_in_conductance():
    # 1/Q of 0.04 at 4 mA and 1/30 of 0.02667 at 5 mA put 1/30 halfway
    assert tail_need.interpolate(4e-3, 25.0, 5e-3, 37.5) == pytest.approx(4.5e-3, rel=1e-12)
    assert tail_need.interpolate(4e-3, 30.0, 5e-3, 37.5) == pytest.approx(4e-3, rel=1e-12)
    assert tail_need.interpolate(4e-3, 25.0, 5e-3, 30.0) == pytest.approx(5e-3, rel=1e-12)


def test_brackets_read_and_checked():
    brackets = tail_need.read_brackets(bracket_text(GOOD))
    assert brackets[1] == (4.802e-3, 29.98, 4.8025e-3, 30.02)
    assert tail_need.read_trim("need trim: f 7 q 6\n") == (7, 6)
    for bad in (GOOD[:2],
                GOOD + GOOD[2:],
                GOOD[:2] + [(2, 3.7275e-3, 29.995, 3.728e-3, 30.004, 0)],
                GOOD[:2] + [(2, 3.7275e-3, 30.01, 3.728e-3, 30.004, 1)],
                GOOD[:2] + [(2, 3.728e-3, 29.995, 3.7275e-3, 30.004, 1)],
                GOOD[:2] + [(2, 3.0e-3, 29.0, 3.728e-3, 30.004, 1)],
                GOOD[:2] + [(2, "nan", 29.995, 3.728e-3, 30.004, 1)]):
        with pytest.raises(BiasError):
            tail_need.read_brackets(bracket_text(bad))
    for bad in ("", "need trim: f 7 q 6\nneed trim: f 7 q 6\n", "need trim: f x q 6\n"):
        with pytest.raises(BiasError):
            tail_need.read_trim(bad)


# Table

def write_logs(folder, cases):
    for case, (f_code, q_code, tank6, tank78, tank9) in cases.items():
        run = folder / case
        run.mkdir(parents=True)
        (run / "command.log").write_text(
            f"running ngspice on need.sp\nf_code = {f_code}\nq_code = {q_code}\n"
            f"need_tank6_ma = {tank6}\nneed_tank78_ma = {tank78}\nneed_tank9_ma = {tank9}\n")


CASES = {"tt": (7, 6, 8.0, 5.0, 4.0), "ss": (1, 9, 9.0, 5.5, 4.5), "ff": (14, 3, 7.0, 4.5, 3.0),
         "ss_best_passives": (14, 15, 10.0, 6.0, 4.2), "ff_worst_passives": (1, 0, 7.5, 4.6, 3.5)}


def test_table_gives_every_case_and_the_ratio(tmp_path):
    write_logs(tmp_path, CASES)
    lines = tail_need.table(tmp_path)
    print("\n".join(lines))
    assert len(lines) == 7
    assert lines[1].split() == ["tt", "7", "6", "8.000", "5.000", "4.000"]
    assert lines[-1].endswith("= 3.33")


def test_table_rejects_a_missing_case_or_figure(tmp_path):
    write_logs(tmp_path / "short", {case: CASES[case] for case in list(CASES)[:4]})
    with pytest.raises(BiasError):
        tail_need.table(tmp_path / "short")
    write_logs(tmp_path / "garbled", CASES)
    log = tmp_path / "garbled" / "ff" / "command.log"
    log.write_text(log.read_text().replace("need_tank9_ma = 3.0", "need_tank9_ma = 3.0mA"))
    with pytest.raises(BiasError):
        tail_need.table(tmp_path / "garbled")


# Search on the toy filter

NEED_GM = 2.0  # S of negative conductance per A of tail


def test_search_finds_the_toy_tail(tmp_path):
    """The toy's negative conductance is NEED_GM times need_tail, so loaded Q 30 has a known tail."""
    toy = Toy()
    text, count = re.subn(r"^\.param toy_gneg0=\S+$", f".param toy_gneg0={{{NEED_GM}*need_tail}}",
                          TOY.read_text(), flags=re.M)
    assert count == 1
    (tmp_path / "toy.spice").write_text(text)
    environment = command_environment(tmp_path, "* no cells\n")
    deck = tail_need.need_deck(environment["SIGNOFF_HEADER"], tmp_path / "extraction.in", 8, tmp_path / "toy.spice")
    (tmp_path / "need.sp").write_text("\n".join(deck) + "\n")
    print(f"running ngspice in {tmp_path}")
    result = subprocess.run(["ngspice", "-b", "need.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, (result.stdout + result.stderr)[-3000:]
    brackets = tail_need.read_brackets(result.stdout)

    admittance = (toy.capacitance(8, 0) / toy.inductance()) ** 0.5
    for index, (name, quality) in enumerate(tail_need.TANKS):
        loss = TANK_LOSS_S * 7.8 / quality
        expected = (loss - admittance / tail_need.TARGET) / NEED_GM
        found = tail_need.interpolate(*brackets[index])
        print(f"{name}: {found * 1e3:.4f} mA, equations {expected * 1e3:.4f} mA")
        assert found == pytest.approx(expected, rel=0.01)
