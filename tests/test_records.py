"""Readers of the model records"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402
from records import RecordError  # noqa: E402


def rejection_log(skip=None, garble=None):
    lines = ["noise"]
    for offset in (-200e6, -100e6, -50e6, -20e6, 20e6, 50e6, 100e6, 200e6):
        line = f"filter_rejection {offset:g} {abs(offset) / 10e6:.3f}"
        if skip == offset:
            continue
        if garble == offset:
            line = line.replace("filter_rejection -", "filter_rejection x")
        lines.append(line)
    return "\n".join(lines)


def test_rejection_known():
    rejection = records.transistor_rejection(rejection_log(), "test")
    assert rejection[-200] == pytest.approx(20.0)
    assert rejection[50] == pytest.approx(5.0)
    assert sorted(rejection) == [-200, -100, -50, -20, 20, 50, 100, 200]


def test_rejection_missing_offset_fails():
    with pytest.raises(RecordError):
        records.transistor_rejection(rejection_log(skip=100e6), "test")


def test_rejection_garbled_fails():
    with pytest.raises(RecordError):
        records.transistor_rejection(rejection_log(garble=-50e6), "test")


def test_figures():
    text = "iip3_above_0_dbm = -18.010\nnoise line\nblocker_loss_above_db = 0.1638\n"
    found = records.figures(text, ["iip3_above_0_dbm", "blocker_loss_above_db"], "test")
    assert found["iip3_above_0_dbm"] == -18.01
    with pytest.raises(RecordError):
        records.figures(text, ["iip3_below_0_dbm"], "test")
    with pytest.raises(RecordError):
        records.figures("iip3_above_0_dbm = nan-ish\n", ["iip3_above_0_dbm"], "test")


def test_p1db_figure(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nip1db,slow_cold,-25.0,dBm,extracted\n"
                      "ip1db,tt,-26.2,dBm,schematic\n")
    assert records.p1db_figure(values, "tt") == (-26.2, "schematic")
    with pytest.raises(RecordError):
        records.p1db_figure(values, "fast_hot")
    values.write_text("row,where,value,unit,netlist\nip1db,tt,low,dBm,schematic\n")
    with pytest.raises(ValueError):
        records.p1db_figure(values, "tt")
