"""Reader of the typical table"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import typical  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
REACH_TABLE = HEADER + (
    "| highest stable loaded Q at tank Q 6 | at least 30 | 278.05 |  | tt temp=27 vdd=1.2 | 278.05 | 278.05 | met on the schematic |\n"
    "| loaded Q at the lowest Q code | at most 15 | 18.373 |  | tt | 18.373 | 18.373 | missed on the schematic (stretch) |\n"
    "| change of loaded Q to either neighbour | at most 10 | 12.648 | % | tt temp=27 vdd=1.2 | 12.648 | 12.648 | missed on the schematic |\n"
)
REACH_VALUES = (
    "row,where,value,unit,netlist\n"
    "q_reach,tt temp=27 vdd=1.2,278.049,,schematic\n"
    "q_range_low,tt,18.3726,,schematic\n"
    "q_step,tt temp=27 vdd=1.2,12.6475,%,schematic\n"
)
REACH_LOG = (
    "reach tt: trim_f=7, trim_q=5, q_step_pct=12.648\n"
    "row q_reach, met on the schematic: 278.049 (at least 30) at tt temp=27 vdd=1.2\n"
    "row q_range_low, missed on the schematic: 18.3726 (at most 15) at tt\n"
    "row q_step, missed on the schematic: 12.6475 % (at most 10) at tt temp=27 vdd=1.2\n"
    "Not a sign-off.\n"
)
POWER_TABLE = HEADER + "| supply power | at most 16 | 14.685 | mW | tt | 14.685 | 14.685 | met on the schematic |\n"
POWER_VALUES = "row,where,value,unit,netlist\npower,tt,14.685,mW,schematic\n"
POWER_LOG = "row power, met on the schematic: 14.685 mW (at most 16) at tt\n"
FAILED_TABLE = HEADER + "| supply power | at most 16 |  | mW |  |  |  | not measured |\n"
FAILED_VALUES = "row,where,value,unit,netlist\n"
FAILED_LOG = ("row power, not measured: 1 of 1 runs gave no value: at tt, ngspice: Error: unknown subckt: "
              "xbroken a b nosuchcell; see build/signoff/cosqef.sim.power/spec/power/tt/run.log\n")
PENDING = (
    "cosqef:spec:q_step             out of reach\n"
    "cosqef_core:spec:q_range_low   another configuration's row\n"
    "layout_area_note               an own row\n"
)


def write_bench(build, bench, table, values, log, status, runs=("tt",), run_log="run.log"):
    spec = build / "signoff" / f"cosqef.sim.{bench}" / "spec"
    spec.mkdir(parents=True)
    if table is not None:
        (spec / "table.md").write_text(table)
    if values is not None:
        (spec / "values.csv").write_text(values)
    for run in runs:
        (spec / bench / run).mkdir(parents=True)
        (spec / bench / run / run_log).write_text("Note: Simulation executed from .control section\n")
    (build / f"typical_{bench}.log").write_text(log)
    if status is not None:
        (build / f"typical_{bench}.status").write_text(f"{status}\n")
    return spec


def run(build, tmp_path, *arguments):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    return typical.main(["--build", str(build), "--pending", str(pending), *arguments])


@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    folder.mkdir()
    return folder


def test_missed_rows_pass_and_are_marked(build, tmp_path, capsys):
    write_bench(build, "reach", REACH_TABLE, REACH_VALUES, REACH_LOG, 1, runs=("tt", "tt_temp_27_vdd_1.2"))
    write_bench(build, "power", POWER_TABLE, POWER_VALUES, POWER_LOG, 0)
    assert run(build, tmp_path, "check", "reach") == 0
    assert "reach: 3 rows, 2 missed" in capsys.readouterr().out
    assert run(build, tmp_path, "table", "power", "reach") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith("| power | power | at most 16 | 14.685 | mW | tt | met on the schematic |")
    assert lines[3].endswith("| met on the schematic |  |")
    assert lines[4].endswith("| missed on the schematic (stretch) | stretch |")
    assert lines[5].endswith("| missed on the schematic | listed in signoff/pending |")
    assert lines[6] == "2 benches ran at tt, 2 of 4 rows missed"


def test_unlisted_miss_is_named(build, tmp_path, capsys):
    write_bench(build, "reach", REACH_TABLE, REACH_VALUES, REACH_LOG, 1)
    (tmp_path / "pending").write_text("")
    assert typical.main(["--build", str(build), "--pending", str(tmp_path / "pending"), "table", "reach"]) == 0
    assert "q_step (reach, not listed in signoff/pending)" in capsys.readouterr().out


def test_pending_rows_of_this_configuration(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING + "\ncosqef*:spec:model_*  a pattern\ncosqef:timing:q_dac  another check\n")
    assert typical.pending_rows(pending, "cosqef") == ["q_step", "model_*"]


@pytest.mark.parametrize("status", [0, 2])
def test_exit_status_must_match_the_rows(build, tmp_path, capsys, status):
    write_bench(build, "reach", REACH_TABLE, REACH_VALUES, REACH_LOG, status)
    write_bench(build, "power", POWER_TABLE, POWER_VALUES, POWER_LOG, 1)
    assert run(build, tmp_path, "check", "power") == 1
    assert "bench power failed: signoff sim exited with 1" in capsys.readouterr().err
    assert run(build, tmp_path, "check", "reach") == (0 if status == 0 else 1)


def test_failed_run_fails(build, tmp_path, capsys):
    write_bench(build, "power", FAILED_TABLE, FAILED_VALUES, FAILED_LOG, 1)
    assert run(build, tmp_path, "check", "power") == 1
    assert "bench power failed: row power was not measured" in capsys.readouterr().err
    assert run(build, tmp_path, "table", "power") == 1


def test_missing_table_fails(build, tmp_path, capsys):
    write_bench(build, "power", None, POWER_VALUES, POWER_LOG, 0)
    assert run(build, tmp_path, "check", "power") == 1
    assert "table.md does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("table", [
    "",
    HEADER,
    POWER_TABLE.replace("| Greatest ", ""),
    POWER_TABLE.replace(" mW |", ""),
    POWER_TABLE.replace("met on the schematic", "passed"),
    POWER_TABLE.replace("|---", "|==="),
])
def test_garbled_table_fails(build, tmp_path, table):
    write_bench(build, "power", table, POWER_VALUES, POWER_LOG, 0)
    assert run(build, tmp_path, "check", "power") == 1


@pytest.mark.parametrize("values", [
    None,
    "",
    POWER_VALUES.replace("row,where", "name,where"),
    POWER_VALUES.replace("14.685", "nan"),
    POWER_VALUES.replace("14.685", "14,685"),
    POWER_VALUES.replace("14.685", "ok"),
    POWER_VALUES.replace("power,", "total,"),
])
def test_missing_or_garbled_values_fail(build, tmp_path, values):
    write_bench(build, "power", POWER_TABLE, values, POWER_LOG, 0)
    assert run(build, tmp_path, "check", "power") == 1


@pytest.mark.parametrize("log", [
    "",
    POWER_LOG + POWER_LOG,
    POWER_LOG.replace("met on", "missed on"),
])
def test_log_must_match_the_table(build, tmp_path, log):
    write_bench(build, "power", POWER_TABLE, POWER_VALUES, log, 0)
    assert run(build, tmp_path, "check", "power") == 1


def test_missing_run_log_fails(build, tmp_path, capsys):
    spec = write_bench(build, "power", POWER_TABLE, POWER_VALUES, POWER_LOG, 0)
    (spec / "power" / "tt" / "run.log").unlink()
    assert run(build, tmp_path, "check", "power") == 1
    assert "has no run.log" in capsys.readouterr().err


def test_command_log_serves_a_command_bench(build, tmp_path):
    write_bench(build, "power", POWER_TABLE, POWER_VALUES, POWER_LOG, 0, run_log="command.log")
    assert run(build, tmp_path, "check", "power") == 0
    write_bench(build, "noise", POWER_TABLE, POWER_VALUES, POWER_LOG, 0, run_log="filter.log")
    assert run(build, tmp_path, "check", "noise") == 1


def test_no_runs_fail(build, tmp_path):
    write_bench(build, "power", POWER_TABLE, POWER_VALUES, POWER_LOG, 0, runs=())
    assert run(build, tmp_path, "check", "power") == 1


def test_missing_status_or_bench_fails(build, tmp_path, capsys):
    write_bench(build, "power", POWER_TABLE, POWER_VALUES, POWER_LOG, None)
    assert run(build, tmp_path, "check", "power") == 1
    assert "holds no exit status" in capsys.readouterr().err
    assert run(build, tmp_path, "table", "noise") == 1
    assert "bench noise failed" in capsys.readouterr().err
