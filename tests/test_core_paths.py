"""Tank-path resistance of the core layout script."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_core():
    spec = importlib.util.spec_from_file_location("core", ROOT / "layout" / "core.py")
    core = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(core)
    return core


core = load_core()


def test_known_answer():
    # 10 squares of TopMetal2 at 11 mOhm and four TopVia2 cuts of 1.1 Ohm in parallel
    ohm = core.path_resistance({"TopMetal2": 10}, {"TopVia2": 4})
    print(f"10 sq TopMetal2 and 4 TopVia2: {ohm * 1000:.1f} mOhm")
    assert ohm == pytest.approx(0.11 + 0.275)


def test_twice_the_squares_and_half_the_cuts_doubles_it():
    once = core.path_resistance({"Metal5": 3.5, "TopMetal1": 1.2}, {"Via4": 40, "TopVia1": 12})
    twice = core.path_resistance({"Metal5": 7.0, "TopMetal1": 2.4}, {"Via4": 20, "TopVia1": 6})
    print(f"once {once * 1000:.1f} mOhm, twice {twice * 1000:.1f} mOhm")
    assert twice == pytest.approx(2 * once)


@pytest.mark.parametrize("squares, vias", [
    ({"Metal9": 1.0}, {}),
    ({"TopMetal2": "ten"}, {}),
    ({"TopMetal2": -1.0}, {}),
    ({}, {"TopVia2": 0}),
    ({}, {"TopVia2": 2.5}),
    ({}, {"Via7": 4}),
    ({"TopMetal2": None}, {}),
])
def test_missing_or_garbled_input_fails(squares, vias):
    print(f"rejecting {squares} {vias}")
    with pytest.raises(ValueError):
        core.path_resistance(squares, vias)
