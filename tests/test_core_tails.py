"""Core tails in benches/core_tails.py"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from spice_cases import command_environment, printed_figures
from test_core_bias import SCHEMATIC

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "core_tails.py"

sys.path.insert(0, str(SCRIPT.parent))
import core_tails  # noqa: E402

# In the toy core each pair is a pair of wide followers with their gates on the tank, so
# that each tail node sits one threshold (0.3 V to 0.5 V) under vdd. The input tail's
# 2 kOhm then draws about 0.4 mA and the negative-gm tail's 1 kOhm, which ends on q3, about
# 0.8 mA while q3 is low (q = 7) and nothing while q3 is high (q = 15).
PORTS = "vdd vss inp inn tankp tankn iref nbias q0 q1 q2 q3 q4 f0 f1 f2 f3"
CODED = f"""* coded toy core
.subckt cosqef_core {PORTS}
xgm tankp tankn vss toy_input
XN1 tankp tankn tail vss sg13_lv_nmos w=1000u l=0.13u ng=100 m=1
XN2 tankn tankp tail vss sg13_lv_nmos w=1000u l=0.13u ng=100 m=1
Rq0 q0 vss 1meg
Rq1 q1 vss 1meg
Rq2 q2 vss 1meg
Rq3 tail q3 1k
Rq4 q4 vss 1meg
Rinp vdd inp 1
Rinn vdd inn 1
.ends

.subckt toy_input tankp tankn vss
XM1 tankn tankp common vss sg13_lv_nmos w=1000u l=0.13u ng=100 m=1
XM2 tankp tankn common vss sg13_lv_nmos w=1000u l=0.13u ng=100 m=1
Rtail common vss 2k
.ends
"""


def run_bench(folder, netlist, **condition):
    env = command_environment(folder, netlist)
    env.update({name: str(value) for name, value in condition.items()})
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, env=env, capture_output=True, text=True,
                         timeout=120)
    print(run.stdout + run.stderr)
    return run, printed_figures(run.stdout)


# trim condition
def test_trim_condition_passes():
    core_tails.check_condition({"SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})
    core_tails.check_condition({})


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "1.14"), ("SIGNOFF_TEMP", "-20"), ("SIGNOFF_VDD", "x")])
def test_other_condition_fails(name, value):
    with pytest.raises(core_tails.BiasError):
        core_tails.check_condition({name: value})


# whole bench on the toy cores
def test_bench_known_answer(tmp_path):
    run, figures = run_bench(tmp_path, CODED, SIGNOFF_VDD=1.2, SIGNOFF_TEMP=27)
    assert run.returncode == 0
    assert 0.35 < figures["tail_input_ma"] < 0.45
    assert 0.7 < figures["tail_negative_gm_ma"] < 0.9
    assert figures["tail_negative_gm_ma"] / figures["tail_input_ma"] == pytest.approx(2, rel=0.05)


def test_bench_on_the_transistor_toy(tmp_path):
    run, figures = run_bench(tmp_path, SCHEMATIC)
    assert run.returncode == 0
    assert set(figures) == {"tail_input_ma", "tail_negative_gm_ma"}
    assert figures["tail_input_ma"] > 0
    assert figures["tail_negative_gm_ma"] > 0


def test_bench_away_from_the_trim_condition_fails(tmp_path):
    run, figures = run_bench(tmp_path, CODED, SIGNOFF_VDD=1.14, SIGNOFF_TEMP=27)
    assert run.returncode != 0
    assert "trim condition" in run.stdout
    assert not figures


def test_bench_with_a_garbled_netlist_fails(tmp_path):
    run, figures = run_bench(tmp_path, CODED.replace("Rq3 tail", "Lq3 tail"))
    assert run.returncode != 0
    assert "unparsed line" in run.stdout
    assert not figures


def test_bench_without_the_negative_gm_pair_fails(tmp_path):
    text = "\n".join(line for line in CODED.splitlines() if not line.startswith(("XN1", "XN2")))
    run, figures = run_bench(tmp_path, text)
    assert run.returncode != 0
    assert "no pair device" in run.stdout
    assert not figures


def test_bench_with_a_missing_netlist_fails(tmp_path):
    env = command_environment(tmp_path, CODED)
    (tmp_path / "extraction.in").unlink()
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode != 0
    assert "does not exist" in run.stdout
    assert " = " not in run.stdout


def test_bench_without_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode != 0
    assert "SIGNOFF_DIR is not set" in run.stdout
