"""Bench measurements in benches/measure.py"""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from spice_cases import ngspice_environment
from test_trim import TANK_LOSS_S, Toy

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
HEADER = "step emf_peak_v out_peak_v"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)


def emf_for_dbm(power_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def write_steps(folder, rows, header=HEADER):
    lines = [header] + [f"{index} {emf:.9g} {out:.9g}" for index, (emf, out) in enumerate(rows)]
    (folder / "p1db_steps.txt").write_text("\n".join(lines) + "\n")


def run_p1db(folder, environment=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(environment or {})
    run = subprocess.run([sys.executable, str(SCRIPT), "p1db"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    run.output = run.stdout + run.stderr
    print(run.output)
    return run


def figure(run):
    assert run.returncode == 0, run.output
    lines = [line for line in run.output.splitlines() if line.startswith("ip1db_dbm = ")]
    assert len(lines) == 1, run.output
    return float(lines[0].split("=")[1])


def tanh_levels(first_dbm, last_dbm, step_db, gain=5.0, limit=0.3):
    """Output of a tanh limiter of small-signal gain `gain` and ceiling `limit`."""
    count = round((last_dbm - first_dbm) / step_db) + 1
    rows = []
    for index in range(count):
        emf = emf_for_dbm(first_dbm + index * step_db)
        rows.append((emf, limit * math.tanh(gain * emf / limit)))
    return rows


def tanh_1db_dbm(gain=5.0, limit=0.3):
    """Solve tanh(x)/x = -1 dB by bisection, then convert to available power."""
    low, high = 1e-3, 3.0
    for _ in range(200):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    emf = low * limit / gain
    return 10 * math.log10(emf ** 2 / 400 / 1e-3)


def table_from_compression(compressions, first_dbm=-50, step_db=2, gain_db=14):
    rows = []
    for index, compression in enumerate(compressions):
        emf = emf_for_dbm(first_dbm + index * step_db)
        rows.append((emf, emf * 10 ** ((gain_db - compression) / 20)))
    return rows


def test_available_power_of_the_differential_source():
    # P = Vpeak^2/(8 x 50 Ohm): 0.2 V peak is 100 uW, 12.6 mV is -34 dBm
    assert measure.available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)
    assert measure.available_dbm(0.0126) == pytest.approx(-34.013, abs=1e-3)
    assert measure.available_dbm(emf_for_dbm(-27.5)) == pytest.approx(-27.5, abs=1e-9)


@pytest.mark.parametrize("step_db, tolerance_db", [(0.5, 0.02), (2.0, 0.15)])
def test_tanh_limiter_known_answer(tmp_path, step_db, tolerance_db):
    expected = tanh_1db_dbm()
    print(f"tanh limiter: 1 dB point {expected:.3f} dBm from its equation")
    assert -26 < expected < -23
    write_steps(tmp_path, tanh_levels(-50, -6, step_db))
    measured = figure(run_p1db(tmp_path))
    print(f"measured {measured:.3f} dBm with {step_db} dB levels")
    assert measured == pytest.approx(expected, abs=tolerance_db)


def test_gain_scale_does_not_move_the_point(tmp_path):
    # A tenfold gain changes nothing, a halved ceiling lowers the point 6.02 dB.
    write_steps(tmp_path, tanh_levels(-50, -6, 0.5, gain=50, limit=3.0))
    assert figure(run_p1db(tmp_path)) == pytest.approx(tanh_1db_dbm(), abs=0.02)
    write_steps(tmp_path, tanh_levels(-56, -12, 0.5, limit=0.15))
    assert figure(run_p1db(tmp_path)) == pytest.approx(tanh_1db_dbm() - 6.021, abs=0.02)


@pytest.mark.parametrize("below, above, fraction", [(0.9, 1.5, 0.1 / 0.6), (0.5, 1.1, 0.5 / 0.6)],
                         ids=["near_lower_level", "near_upper_level"])
def test_interpolation_between_the_levels_around_1db(tmp_path, below, above, fraction):
    compressions = [0, 0.01, 0.1, below, above, 2.5]
    write_steps(tmp_path, table_from_compression(compressions))
    expected = -50 + 2 * (3 + fraction)
    print(f"expected {expected:.4f} dBm")
    assert figure(run_p1db(tmp_path)) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("compressions, crossing",
                         [([0, 0.02, 0.4, 1.2, 0.9, 1.5], 2), ([0, 0.02, 0.4, 0.9, 1.2, 0.8, 1.5], 3)],
                         ids=["early_crossing", "late_crossing"])
def test_first_1db_crossing_is_kept(tmp_path, compressions, crossing):
    write_steps(tmp_path, table_from_compression(compressions))
    before, after = compressions[crossing], compressions[crossing + 1]
    expected = -50 + 2 * (crossing + (1 - before) / (after - before))
    assert figure(run_p1db(tmp_path)) == pytest.approx(expected, abs=1e-3)


def test_expansion_before_compression(tmp_path):
    # The reference is the lowest level, so 0.5 dB of expansion does not shift it.
    compressions = [0, -0.05, -0.3, -0.5, 0.2, 1.4]
    write_steps(tmp_path, table_from_compression(compressions))
    expected = -50 + 2 * (4 + 0.8 / 1.2)
    assert figure(run_p1db(tmp_path)) == pytest.approx(expected, abs=1e-3)


def test_swapped_columns_fail(tmp_path):
    # Input and output swapped read as expansion and never compress.
    rows = [(out, emf) for emf, out in tanh_levels(-50, -6, 2.0)]
    write_steps(tmp_path, rows)
    run = run_p1db(tmp_path)
    assert run.returncode != 0 and "has not dropped 1 dB" in run.output
    write_steps(tmp_path, tanh_levels(-50, -6, 2.0), header="step out_peak_v emf_peak_v")
    run = run_p1db(tmp_path)
    assert run.returncode != 0 and "starts with" in run.output


GARBLED = {
    "empty": ("", "is empty"),
    "blank_lines": ("\n\n", "is empty"),
    "header_only": (HEADER + "\n", "fewer than 3"),
    "other_header": ("level emf out\n0 0.002 0.01\n1 0.0025 0.0125\n2 0.003 0.015\n", "starts with"),
    "text_number": (HEADER + "\n0 0.002 0.01\n1 0.0025 abc\n2 0.003 0.015\n", "unreadable numbers"),
    "short_row": (HEADER + "\n0 0.002 0.01\n1 0.0025\n2 0.003 0.015\n", "expected 3 fields"),
    "long_row": (HEADER + "\n0 0.002 0.01 7\n1 0.0025 0.0125\n2 0.003 0.015\n", "expected 3 fields"),
    "nan": (HEADER + "\n0 0.002 0.01\n1 0.0025 nan\n2 0.003 0.015\n", "must be positive"),
    "zero_output": (HEADER + "\n0 0.002 0.01\n1 0.0025 0\n2 0.003 0.015\n", "must be positive"),
    "negative_emf": (HEADER + "\n0 -0.002 0.01\n1 0.0025 0.0125\n2 0.003 0.015\n", "must be positive"),
    "falling_emf": (HEADER + "\n0 0.002 0.01\n1 0.0025 0.0125\n2 0.0024 0.012\n", "does not rise"),
    "skipped_level": (HEADER + "\n0 0.002 0.01\n2 0.0025 0.0125\n3 0.003 0.015\n", "out of order"),
    "truncated": (HEADER + "\n0 0.002 0.01\n1 0.0025 0.01", "fewer than 3"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_table_fails(tmp_path, name):
    text, message = GARBLED[name]
    (tmp_path / "p1db_steps.txt").write_text(text)
    run = run_p1db(tmp_path)
    assert run.returncode != 0
    assert message in run.output
    assert "ip1db_dbm" not in run.output


def test_missing_table_fails(tmp_path):
    run = run_p1db(tmp_path)
    assert run.returncode != 0 and "does not exist" in run.output


def test_missing_run_folder_fails():
    run = run_p1db(None)
    assert run.returncode != 0 and "SIGNOFF_DIR is not set" in run.output


def test_no_compression_within_the_sweep_fails(tmp_path):
    write_steps(tmp_path, tanh_levels(-50, -30, 2.0))
    run = run_p1db(tmp_path)
    assert run.returncode != 0 and "has not dropped 1 dB at -30.00 dBm" in run.output


def test_sweep_starting_in_compression_fails(tmp_path):
    write_steps(tmp_path, tanh_levels(-20, 0, 2.0))
    run = run_p1db(tmp_path)
    assert run.returncode != 0 and "linear region" in run.output


def test_unknown_measurement_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "p2db"], cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0 and "usage" in run.stderr


def tanh_fundamental(ceiling, slope, peak, points=2000):
    """Fundamental amplitude of ceiling*tanh(slope*v/ceiling) for v = peak*sin."""
    total = 0.0
    for index in range(points):
        angle = 2 * math.pi * (index + 0.5) / points
        total += ceiling * math.tanh(slope * peak * math.sin(angle) / ceiling) * math.sin(angle)
    return 2 * total / points


def toy_tank_peak(toy, qcode, fcode, emf):
    """Tank amplitude of the toy at resonance, by describing functions."""
    omega = 2 * math.pi * toy.f0(fcode, qcode)
    coupling = 1 / (1j * omega * 20e-12)
    gate = 1 / (1 / 5e3 + 1j * omega * 150e-15)
    load = 2 * (coupling + gate)
    gate_peak = abs(load / (load + 50) * gate / (coupling + gate)) * emf
    drive = tanh_fundamental(3e-3, toy.gm, gate_peak)
    gneg = toy.gneg0 + toy.gneg_step * qcode
    low, high = 0.0, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        if TANK_LOSS_S * middle - tanh_fundamental(3.5e-3, gneg, middle) < drive:
            low = middle
        else:
            high = middle
    return low


def test_p1db_deck_on_the_toy(tmp_path):
    toy = Toy()
    models = ngspice_environment(tmp_path)
    deck = (ROOT / "benches" / "p1db.sp").read_text()
    swaps = {
        ".include ../spice/cosqef.spice": f".lib {models}/models/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n"
                                          f".include {ROOT}/tests/cases/toy_cosqef.spice",
        ".include harness.inc": f".include {ROOT}/benches/harness.inc",
        ".include trim.ctl": f".include {ROOT}/benches/trim.ctl",
    }
    for old, new in swaps.items():
        assert deck.count(old) == 1, f"p1db.sp has no single {old!r}"
        deck = deck.replace(old, new)
    (tmp_path / "p1db_toy.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "p1db_toy.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=900)
    assert run.returncode == 0, (run.stdout + run.stderr)[-3000:]
    assert "p1db_q_code = 14" in run.stdout and "p1db_f_code = 8" in run.stdout

    # every level against the describing-function model of the toy
    steps = measure.read_steps(tmp_path / "p1db_steps.txt")
    assert len(steps) == 18
    small_signal = toy_tank_peak(toy, 14, 8, 1e-5) / 1e-5
    for index, (emf, out) in enumerate(steps):
        assert emf == pytest.approx(emf_for_dbm(-50 + 2 * index), rel=1e-5)
        model_db = 20 * math.log10(toy_tank_peak(toy, 14, 8, emf) / emf / small_signal)
        measured_db = 20 * math.log10(out / emf / small_signal)
        print(f"level {index:2d}: gain {measured_db:+.3f} dB, model {model_db:+.3f} dB")
        assert measured_db == pytest.approx(model_db, abs=0.03)

    # the 1 dB point of the model, by bisection on the EMF
    low, high = emf_for_dbm(-40), emf_for_dbm(-10)
    for _ in range(50):
        middle = math.sqrt(low * high)
        if toy_tank_peak(toy, 14, 8, middle) / middle / small_signal > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    expected = measure.available_dbm(low)
    measured = figure(run_p1db(tmp_path))
    print(f"toy 1 dB point: {measured:.3f} dBm, model {expected:.3f} dBm")
    assert measured == pytest.approx(expected, abs=0.1)
