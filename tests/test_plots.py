"""Readers of the datasheet plot script doc/plots.py"""

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
REACH_CASE = ROOT / "tests" / "cases" / "reach_tt.log"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def band_pass_db(frequency_hz, f0_hz, q_loaded, gain_db):
    detune = q_loaded * (frequency_hz / f0_hz - f0_hz / frequency_hz)
    return gain_db - 10 * math.log10(1 + detune ** 2)


def write_response(path, f0_hz=2445e6, q_loaded=30, gain_db=14.5, points=501):
    lines = [" frequency         response_db       response_deg     "]
    for index in range(points):
        frequency = 2.2e9 + index * 1e6
        lines.append(f" {frequency:.10e} {band_pass_db(frequency, f0_hz, q_loaded, gain_db):.10e} {-45.0:.10e} ")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def emf_for_dbm(power_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def write_steps(path, first_dbm=-50, step_db=2, levels=12, gain=5.0, limit=0.3):
    lines = ["step emf_peak_v out_peak_v"]
    for index in range(levels):
        emf = emf_for_dbm(first_dbm + index * step_db)
        lines.append(f"{index} {emf:.9g} {limit * math.tanh(gain * emf / limit):.9g}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_values(path, corners=CORNERS, rows=("f0", "q_loaded", "gain", "ip1db")):
    units = {"f0": "MHz", "q_loaded": "", "gain": "dB", "ip1db": "dBm"}
    numbers = {"f0": 2440.5, "q_loaded": 30.25, "gain": 14.5, "ip1db": -26.5}
    lines = ["row,where,value,unit,netlist"]
    for row in rows:
        lines += [f"{row},{corner},{numbers[row] + index},{units[row]},schematic" for index, corner in enumerate(corners)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def signoff_folder(root):
    """A signoff output folder with every file that the plots read."""
    write_values(root / "spec" / "values.csv")
    for index, corner in enumerate(CORNERS):
        write_response(root / "spec" / "ac" / corner / "ac_response.txt",
                       f0_hz=(2440.5 + index) * 1e6, q_loaded=30.25 + index, gain_db=14.5 + index)
        write_steps(root / "spec" / "p1db" / corner / "p1db_steps.txt")
    (root / "spec" / "reach" / "tt").mkdir(parents=True)
    shutil.copy(REACH_CASE, root / "spec" / "reach" / "tt" / "run.log")
    return root


def run_script(*arguments):
    run = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    run.output = run.stdout + run.stderr
    print(run.output)
    return run


def test_response_known_band_pass(tmp_path):
    path = tmp_path / "ac_response.txt"
    write_response(path, f0_hz=2445e6, q_loaded=30, gain_db=14.5)
    frequencies, gains = plots.read_response(path)
    peak = max(range(len(gains)), key=gains.__getitem__)
    print(f"peak {gains[peak]:.3f} dB at {frequencies[peak]:.1f} MHz")
    assert len(frequencies) == 501
    assert frequencies[0] == pytest.approx(2200.0) and frequencies[-1] == pytest.approx(2700.0)
    assert frequencies[peak] == pytest.approx(2445.0)
    assert gains[peak] == pytest.approx(14.5, abs=1e-9)

    # the -3 dB points lie f0/2Q either side of the peak
    edge = round(2445.0 + 2445.0 / 60 - 2200.0)
    assert gains[edge] == pytest.approx(14.5 - 3.01, abs=0.05)


def test_reach_log_case():
    tanks, trimmed = plots.read_reach(REACH_CASE)
    print(f"trimmed q code {trimmed}, codes per tank {[len(steps) for steps in tanks.values()]}")
    assert trimmed == 5
    assert [code for code, _, _ in tanks[0]] == list(range(len(tanks[0])))
    assert tanks[0][5][1] == pytest.approx(29.96)
    assert tanks[0][0][1] == pytest.approx(18.37)

    # the nominal tank's sign turns at q code 16, the tank of Q 6 holds to 31
    assert [code for code, _, steady in tanks[0] if not steady] == [16]
    assert len(tanks[1]) == 32 and all(steady for _, _, steady in tanks[1])
    assert tanks[1][31][1] == pytest.approx(278.05)
    assert tanks[1][0][1] < tanks[0][0][1]


def test_compression_known_limiter(tmp_path):
    path = tmp_path / "p1db_steps.txt"
    write_steps(path, first_dbm=-50, step_db=2, levels=16)
    powers, changes = plots.read_compression(path)
    print(f"powers {powers[0]:.2f} to {powers[-1]:.2f} dBm, last change {changes[-1]:.3f} dB")
    assert powers[0] == pytest.approx(-50.0, abs=1e-6)
    assert powers[5] == pytest.approx(-40.0, abs=1e-6)
    assert changes[0] == 0

    # a tanh limiter loses 20 log10(tanh(x)/x), negative and growing with the drive
    def loss_db(power_dbm):
        drive = 5.0 * emf_for_dbm(power_dbm) / 0.3
        return 20 * math.log10(math.tanh(drive) / drive)

    assert changes[15] == pytest.approx(loss_db(-20) - loss_db(-50), abs=1e-6)
    assert -2.7 < changes[15] < -2.45


def test_values_known_table(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path)
    values = plots.read_values(path)
    assert plots.value_at(values, "f0", "tt") == pytest.approx(2440.5)
    assert plots.value_at(values, "ip1db", "fast_hot") == pytest.approx(-22.5)
    assert plots.value_at(values, "q_loaded", "slow_cold") == pytest.approx(31.25)


def test_whole_folder_reads(tmp_path):
    data = plots.gather([signoff_folder(tmp_path / "cosqef")])
    assert sorted(data["responses"]) == sorted(CORNERS)
    assert data["labels"]["slow_hot"] == pytest.approx((2442.5, 32.25, 16.5))
    assert data["ip1db"]["tt"] == pytest.approx(-26.5)


def test_split_folders_read(tmp_path):
    # signoff sim leaves one folder a bench, each with its own values.csv
    whole = signoff_folder(tmp_path / "whole")
    for bench in ("ac", "p1db", "reach"):
        shutil.copytree(whole / "spec" / bench, tmp_path / f"cosqef.sim.{bench}" / "spec" / bench)
    write_values(tmp_path / "cosqef.sim.ac" / "spec" / "values.csv", rows=("f0", "q_loaded", "gain"))
    write_values(tmp_path / "cosqef.sim.p1db" / "spec" / "values.csv", rows=("ip1db",))
    write_values(tmp_path / "cosqef.sim.reach" / "spec" / "values.csv", rows=())
    data = plots.gather([tmp_path / f"cosqef.sim.{bench}" for bench in ("ac", "p1db", "reach")])
    assert data["reach"][1] == 5
    assert data["ip1db"]["slow_cold"] == pytest.approx(-25.5)


def test_missing_files_fail(tmp_path):
    for reader, name in [(plots.read_response, "ac_response.txt"), (plots.read_reach, "run.log"),
                         (plots.read_compression, "p1db_steps.txt"), (plots.read_values, "values.csv")]:
        with pytest.raises(plots.PlotError, match="does not exist"):
            reader(tmp_path / name)


@pytest.mark.parametrize("bench, corner", [("ac", "fast_hot"), ("p1db", "slow_cold"), ("reach", "tt")])
def test_missing_corner_fails(tmp_path, bench, corner):
    root = signoff_folder(tmp_path / "cosqef")
    shutil.rmtree(root / "spec" / bench / corner)
    with pytest.raises(plots.PlotError, match=f"no run of bench {bench} at corner {corner}"):
        plots.gather([root])


@pytest.mark.parametrize("f0_hz, gain_db", [(2440.5e6, 14.8), (2444.5e6, 14.5)], ids=["gain", "f0"])
def test_response_from_another_run_fails(tmp_path, f0_hz, gain_db):
    root = signoff_folder(tmp_path / "cosqef")
    write_response(root / "spec" / "ac" / "tt" / "ac_response.txt", f0_hz=f0_hz, gain_db=gain_db)
    with pytest.raises(plots.PlotError, match="but the ac rows read 14.50 dB and 2440.5 MHz"):
        plots.gather([root])


def test_missing_row_fails(tmp_path):
    root = signoff_folder(tmp_path / "cosqef")
    write_values(root / "spec" / "values.csv", corners=CORNERS[:4])
    with pytest.raises(plots.PlotError, match="no value of row f0 at corner fast_hot"):
        plots.gather([root])


HEADER = " frequency         response_db       response_deg     \n"
GARBLED_RESPONSES = {
    "empty": ("", "is empty"),
    "other_header": (" frequency response_deg response_db\n", "starts with"),
    "text_number": (HEADER + " 2.2e9 abc -45\n", "unreadable number"),
    "short_row": (HEADER + " 2.2e9 -1.5\n", "expected 3 fields"),
    "nan": (HEADER + " 2.2e9 nan -45\n", "not a finite number"),
    "falling": (HEADER + " 2.3e9 -1.5 -45\n 2.2e9 -1.4 -45\n", "does not rise"),
    "truncated": (HEADER + " 2.2e9 -1.5 -45\n 2.3e9 -1.4 -45\n", "fewer than 50"),
}


@pytest.mark.parametrize("name", sorted(GARBLED_RESPONSES))
def test_garbled_response_fails(tmp_path, name):
    text, message = GARBLED_RESPONSES[name]
    path = tmp_path / "ac_response.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_response(path)


STEP = "trim step: phase 4 f 7 q {code} tank {tank} f0_mhz 2445.1 q_loaded {q} sign {sign} ok 1 edge 0 sweeps 3"
TRIMMED = "trim step: phase 5 f 7 q 1 tank 0 f0_mhz 2445.5 q_loaded 20 sign 1 ok 1 edge 0 sweeps 3"
GARBLED_LOGS = {
    "cut_step": ("trim step: phase 4 f 7 q 0 tank 0 f0_mhz 2445.1 q_loa\n", "cannot read"),
    "text_q": (STEP.format(code=0, tank=0, q="abc", sign=1) + "\n", "unreadable number"),
    "failed_step": (STEP.format(code=0, tank=0, q=18, sign=1).replace("ok 1", "ok 0") + "\n", "measure failed"),
    "skipped_code": ("\n".join([STEP.format(code=0, tank=0, q=18, sign=1),
                                STEP.format(code=2, tank=0, q=22, sign=1)]) + "\n", "out of order"),
    "one_tank": ("\n".join([STEP.format(code=0, tank=0, q=18, sign=1), TRIMMED]) + "\n", "not \\[0, 1\\]"),
    "no_trimmed_step": ("\n".join([STEP.format(code=0, tank=0, q=18, sign=1),
                                   STEP.format(code=0, tank=1, q=16, sign=1)]) + "\n", "phase 5"),
    "empty": ("", "not \\[0, 1\\]"),
}


def test_floor_tank_is_left_out(tmp_path):
    # the reach bench also steps the tank at Q 9 once, at q code 0, for the floor row
    lines = [STEP.format(code=0, tank=0, q=18, sign=1), STEP.format(code=1, tank=0, q=20, sign=1),
             STEP.format(code=0, tank=1, q=16, sign=1), STEP.format(code=0, tank=2, q=21, sign=1), TRIMMED]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    tanks, trimmed = plots.read_reach(path)
    assert sorted(tanks) == [0, 1]
    assert [q for _, q, _ in tanks[0]] == [18, 20]
    assert trimmed == 1


@pytest.mark.parametrize("name", sorted(GARBLED_LOGS))
def test_garbled_reach_log_fails(tmp_path, name):
    text, message = GARBLED_LOGS[name]
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_reach(path)


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nf0,tt,2440\n", "starts with"),
    ("row,where,value,unit,netlist\nf0,tt,2440,MHz\n", "expected 5 fields"),
    ("row,where,value,unit,netlist\nf0,tt,fast,MHz,schematic\n", "unreadable number"),
    ("", "is empty"),
], ids=["other_header", "short_row", "text_value", "empty"])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_values(path)


def test_garbled_steps_fail(tmp_path):
    path = tmp_path / "p1db_steps.txt"
    path.write_text("step emf_peak_v out_peak_v\n0 0.002 0.01\n1 0.0025 abc\n2 0.003 0.015\n")
    with pytest.raises(plots.PlotError, match="unreadable numbers"):
        plots.read_compression(path)


def test_script_reports_a_missing_folder(tmp_path):
    run = run_script(tmp_path / "absent", "--out", tmp_path / "out")
    assert run.returncode == 1
    assert "Error: plots.py:" in run.output and "values.csv does not exist" in run.output
    assert "Traceback" not in run.output
    assert not (tmp_path / "out").exists()


def test_missing_matplotlib_is_reported(monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(plots.PlotError, match="matplotlib is not installed"):
        plots._pyplot()
