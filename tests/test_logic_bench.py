"""Failure counts and the parameter stand-in of tb/run_logic.py"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_logic", ROOT / "tb" / "run_logic.py")
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)
sys.path.insert(0, str(ROOT / "model"))
import parameters  # noqa: E402


def test_count_read_from_a_log():
    text = "FAIL at 10 ps: one\nFAIL at 20 ps: two\nfailures = 3\ntb.sv:9: $finish called\n"
    assert run_logic.failures_in(text, "bench") == 3


def test_count_of_zero_passes():
    assert run_logic.failures_in("failures = 0\n", "bench") == 0


@pytest.mark.parametrize("text", ["", "bench ended\n", "failures = 2\nfailures = 0\n",
                                  "failures = two\n", "failures = -1\n", "failures = \n"])
def test_missing_doubled_or_garbled_count_fails(text):
    with pytest.raises(run_logic.BenchError):
        run_logic.failures_in(text, "bench")


def test_stand_in_keeps_the_model_order():
    lines = run_logic.STAND_IN.read_text().splitlines()
    assert lines[0].startswith("# ")
    keys = [line.split()[0] for line in lines[1:]]
    assert keys == parameters.ORDER
    assert all(len(line.split()) == 2 for line in lines[1:])


def test_failed_simulation_stops_the_bench(tmp_path):
    with pytest.raises(run_logic.BenchError):
        run_logic.run_step("a failing run", [sys.executable, "-c", "raise SystemExit(3)"],
                           tmp_path / "run.log")


def test_simulation_without_count_stops_the_bench(tmp_path):
    with pytest.raises(run_logic.BenchError):
        run_logic.simulate("a silent run", [sys.executable, "-c", "print('done')"], tmp_path / "run.log")


def test_missing_simulator_stops_the_bench(tmp_path):
    with pytest.raises(run_logic.BenchError):
        run_logic.run_step("no simulator", [str(tmp_path / "nosim")], tmp_path / "run.log")
