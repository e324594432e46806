"""Tank-path resistance of the core layout script."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


core = load("core")
devices = load("devices")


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


def test_strap_width_for_its_current():
    # 2.10 mA at the 1.3 mA/um target needs 1.62 um, so 1.7 um on the 0.1 um grid
    print(f"2.10 mA: {devices.width_for(2.10)} um, 0.1 mA: {devices.width_for(0.1)} um")
    assert devices.width_for(2.10) == pytest.approx(1.7)
    assert devices.width_for(2.60) == pytest.approx(2.0)
    assert devices.width_for(0.1) == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_straps_over_the_limit_are_counted(order, monkeypatch):
    straps = [("wide", 3.0, {"Metal3": 2.0, "Metal4": 2.0}), ("narrow", 3.0, {"Metal4": 1.0})][::order]
    vias = [("many", 3.0, {"Via3": 20}), ("few", 3.0, {"Via3": 40, "Via4": 5})][::order]
    monkeypatch.setattr(core, "STRAPS", straps)
    monkeypatch.setattr(core, "VIAS", vias)
    over = core.report_straps()
    print(f"{over} over the limit")
    assert over == 2


def test_straps_within_the_limit_pass(monkeypatch):
    monkeypatch.setattr(core, "STRAPS", [("strap", 1.5, {"Metal3": 1.0})])
    monkeypatch.setattr(core, "VIAS", [("array", 0.3, {"Via3": 1})])
    assert core.report_straps() == 0
