"""Reader of the typical table"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import typical  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
VALUES_HEADER = "row,where,value,unit,netlist\n"
TABLES = {
    "reach": (
        "| highest stable loaded Q at tank Q 6 | at least 30 | 278.05 |  | tt temp=27 vdd=1.2 | 278.05 | 278.05 | met on the schematic |\n"
        "| loaded Q at the lowest Q code | at most 15 | 18.373 |  | tt | 18.373 | 18.373 | missed on the schematic (stretch) |\n"
        "| change of loaded Q to either neighbour | at most 10 | 12.648 | % | tt temp=27 vdd=1.2 | 12.648 | 12.648 | missed on the schematic |\n"
    ),
    "power": "| supply power | at most 16 | 14.685 | mW | tt | 14.685 | 14.685 | met on the schematic |\n",
}
VALUES = {
    "reach": (
        "q_reach,tt temp=27 vdd=1.2,278.049,,schematic\n"
        "q_range_low,tt,18.3726,,schematic\n"
        "q_step,tt temp=27 vdd=1.2,12.6475,%,schematic\n"
    ),
    "power": "power,tt,14.685,mW,schematic\n",
}
LOGS = {
    "reach": (
        "row q_reach, met on the schematic: 278.049 (at least 30) at tt temp=27 vdd=1.2\n"
        "row q_range_low, missed on the schematic: 18.3726 (at most 15) at tt\n"
        "row q_step, missed on the schematic: 12.6475 % (at most 10) at tt temp=27 vdd=1.2\n"
    ),
    "power": "row power, met on the schematic: 14.685 mW (at most 16) at tt\n",
}
BENCH_LINES = ("reach tt: trim_f=7, trim_q=5, q_step_pct=12.648\n"
               "power tt: trim_f=7, trim_q=6, supply_ma=12.453, total_mw=14.943\n")
RUNS = {"reach": ("tt", "tt_temp_27_vdd_1.2"), "power": ("tt",)}
FAILED_POWER_TABLE = "| supply power | at most 16 |  | mW |  |  |  | not measured |\n"
FAILED_POWER_LOG = ("row power, not measured: 1 of 1 runs gave no value: at tt, ngspice: Error: unknown subckt: "
                    "xbroken a b nosuchcell; see build/signoff/typical/spec/power/tt/run.log\n")
LIMITS = """
[[spec]]
name = "q_reach"
figure = "reach.q_max_tank6"

[[spec]]
name = "power"
figure = "power.total_mw"

[[spec]]
name = "nf"
figure = "noise.nf_db"
"""
CONFIG = """include = "limits.toml"

[[spec]]
name = "q_range_low"
figure = "reach.q_min"

[[spec]]
name = "q_step"
figure = "reach.q_step_pct"
"""
PENDING = (
    "cosqef:spec:q_step             out of reach\n"
    "cosqef_core:spec:q_range_low   another configuration's row\n"
    "layout_area_note               an own row\n"
)


def write_run(build, benches, status=0, run_log="run.log", runs=None, **texts):
    """Leave a signoff sim of these benches as the Makefile does; a text given as None is not written."""
    spec = build / "signoff" / "typical" / "spec"
    spec.mkdir(parents=True)
    files = {
        spec / "table.md": texts.get("table", HEADER + "".join(TABLES[bench] for bench in benches)),
        spec / "values.csv": texts.get("values", VALUES_HEADER + "".join(VALUES[bench] for bench in benches)),
        build / "typical.log": texts.get("log", BENCH_LINES + "".join(LOGS[bench] for bench in benches)
                                         + "Not a sign-off.\n"),
    }
    for path, text in files.items():
        if text is not None:
            path.write_text(text)
    for bench in benches:
        for run in (runs or RUNS)[bench]:
            (spec / bench / run).mkdir(parents=True)
            (spec / bench / run / run_log).write_text("Note: Simulation executed from .control section\n")
    if status is not None:
        (build / "typical.status").write_text(f"{status}\n")
    return spec


def run(build, *benches):
    return typical.main(["--build", str(build.relative_to(Path.cwd())), "--config", "cosqef.toml", "--pending", "pending", *benches])


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cosqef.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "pending").write_text(PENDING)
    folder = tmp_path / "build"
    folder.mkdir()
    return folder


def test_missed_rows_pass_and_are_marked(build, capsys):
    write_run(build, ["reach", "power"], status=1)
    assert run(build, "power", "reach") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["power: 1 rows, 0 missed", "reach: 3 rows, 2 missed"]
    assert lines[4].startswith("| power | power | at most 16 | 14.685 | mW | tt | met on the schematic |")
    assert lines[5].endswith("| met on the schematic |  |")
    assert lines[6].endswith("| missed on the schematic (stretch) | stretch |")
    assert lines[7].endswith("| missed on the schematic | listed in signoff/pending |")
    assert lines[8] == "2 benches ran at tt, 2 of 4 rows missed"


def test_unlisted_miss_is_named(build, capsys):
    write_run(build, ["reach"], status=1)
    Path("pending").write_text("")
    assert run(build, "reach") == 0
    assert "q_step (reach, not listed in signoff/pending)" in capsys.readouterr().out


def test_pending_rows_of_this_configuration(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING + "\ncosqef*:spec:model_*  a pattern\ncosqef:timing:q_dac  another check\n")
    assert typical.pending_rows(pending, "cosqef") == ["q_step", "model_*"]


def test_rows_follow_their_figures_through_includes(build):
    assert typical.row_benches("cosqef.toml") == {
        "q_reach": "reach", "power": "power", "nf": "noise", "q_range_low": "reach", "q_step": "reach"}


def test_rows_of_the_project_configuration(monkeypatch):
    monkeypatch.chdir(ROOT)
    owners = typical.row_benches("signoff/cosqef.toml")
    assert (owners["f0"], owners["nf_stretch"], owners["q_step"], owners["bank_startup"]) == (
        "ac", "noise", "reach", "startup")


@pytest.mark.parametrize("limits", [
    "[[spec]]\nname = \"power\"\n",
    "[[spec]]\nname = \"power\"\nfigure = \"total_mw\"\n",
    "[[spec]\nname = \"power\"\n",
])
def test_garbled_configuration_fails(build, capsys, limits):
    write_run(build, ["power"])
    Path("limits.toml").write_text(limits)
    assert run(build, "power") == 1
    assert "bench power failed:" in capsys.readouterr().err


def test_missing_configuration_fails(build, capsys):
    write_run(build, ["power"])
    Path("limits.toml").unlink()
    assert run(build, "power") == 1
    assert "cannot read limits.toml" in capsys.readouterr().err


@pytest.mark.parametrize("status, verdict", [(0, 0), (1, 0), (2, 1)])
def test_exit_status_must_match_the_rows(build, capsys, status, verdict):
    write_run(build / "missed", ["reach", "power"], status=status)
    assert run(build / "missed", "reach", "power") == verdict
    write_run(build / "met", ["power"], status=1)
    assert run(build / "met", "power") == 1
    assert "bench power failed: signoff sim exited with 1" in capsys.readouterr().err


def test_failed_run_fails_beside_a_missed_row(build, capsys):
    write_run(build, ["reach", "power"], status=1,
              table=HEADER + TABLES["reach"] + FAILED_POWER_TABLE,
              values=VALUES_HEADER + VALUES["reach"],
              log=LOGS["reach"] + FAILED_POWER_LOG)
    assert run(build, "reach", "power") == 1
    error = capsys.readouterr().err
    assert "bench power failed: row power was not measured" in error
    assert "unknown subckt" in error


def test_missing_table_fails(build, capsys):
    write_run(build, ["reach", "power"], status=1, table=None)
    assert run(build, "reach", "power") == 1
    error = capsys.readouterr().err
    assert "benches reach, power failed:" in error
    assert "table.md does not exist" in error


def test_bench_without_rows_fails(build, capsys):
    write_run(build, ["power"])
    (build / "signoff" / "typical" / "spec" / "noise" / "tt").mkdir(parents=True)
    assert run(build, "power", "noise") == 1
    assert "bench noise failed: build/signoff/typical/spec/table.md holds none of its rows" in capsys.readouterr().err


def test_row_of_another_bench_fails(build, capsys):
    write_run(build, ["reach", "power"], status=1)
    assert run(build, "power") == 1
    assert "row q_reach belongs to none of the benches run" in capsys.readouterr().err


@pytest.mark.parametrize("table", [
    "",
    HEADER,
    HEADER.replace("| Greatest ", "") + TABLES["power"],
    HEADER + TABLES["power"].replace(" mW |", ""),
    HEADER + TABLES["power"].replace("met on the schematic", "passed"),
    HEADER.replace("|---", "|===") + TABLES["power"],
])
def test_garbled_table_fails(build, table):
    write_run(build, ["power"], table=table)
    assert run(build, "power") == 1


@pytest.mark.parametrize("values", [
    None,
    "",
    VALUES_HEADER.replace("row,where", "name,where") + VALUES["power"],
    VALUES_HEADER + VALUES["power"].replace("14.685", "nan"),
    VALUES_HEADER + VALUES["power"].replace("14.685", "14,685"),
    VALUES_HEADER + VALUES["power"].replace("14.685", "ok"),
    VALUES_HEADER + VALUES["power"].replace("power,", "total,"),
])
def test_missing_or_garbled_values_fail(build, values):
    write_run(build, ["power"], values=values)
    assert run(build, "power") == 1


def test_row_without_value_names_its_bench(build, capsys):
    write_run(build, ["reach", "power"], status=1, values=VALUES_HEADER + VALUES["power"])
    assert run(build, "reach", "power") == 1
    assert "bench reach failed: row q_reach has no value in values.csv" in capsys.readouterr().err


@pytest.mark.parametrize("log", [
    None,
    "",
    LOGS["power"] + LOGS["power"],
    LOGS["power"].replace("met on", "missed on"),
])
def test_log_must_match_the_table(build, log):
    write_run(build, ["power"], log=log)
    assert run(build, "power") == 1


def test_missing_run_log_fails(build, capsys):
    spec = write_run(build, ["reach", "power"], status=1)
    (spec / "power" / "tt" / "run.log").unlink()
    assert run(build, "reach", "power") == 1
    assert "bench power failed: build/signoff/typical/spec/power/tt has no run.log" in capsys.readouterr().err


def test_command_log_serves_a_command_bench(build):
    write_run(build / "command", ["power"], run_log="command.log")
    assert run(build / "command", "power") == 0
    write_run(build / "filter", ["power"], run_log="filter.log")
    assert run(build / "filter", "power") == 1


def test_no_runs_fail(build, capsys):
    write_run(build, ["reach", "power"], status=1, runs={"reach": ("tt",), "power": ()})
    assert run(build, "reach", "power") == 1
    assert "bench power failed: build/signoff/typical/spec/power holds no runs" in capsys.readouterr().err


def test_missing_status_fails(build, capsys):
    write_run(build, ["power"], status=None)
    assert run(build, "power") == 1
    assert "holds no exit status" in capsys.readouterr().err
