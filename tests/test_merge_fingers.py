"""Tests of layout/merge_fingers.py on small extractions written here."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

EXTRACTION = """* cell, extracted by Magic
.subckt cell a b g vss
X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=4u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
X5 a b cap_cmim l=10u w=10u
C0 a vss 1.5f
.ends cell
"""


def merged():
    text, summary = merge_fingers.merge(EXTRACTION.splitlines(keepends=True))
    return text, summary


def mos_lines(text):
    return [line.split() for line in text if "sg13_lv_" in line]


def test_parallel_fingers_merge_with_their_ends_in_either_order():
    text, _ = merged()
    short = [fields for fields in mos_lines(text) if "l=0.13u" in fields]
    assert len(short) == 1
    fields = short[0]
    params = dict(item.split("=") for item in fields[6:])
    assert params["ng"] == "2"
    assert merge_fingers.value(params["w"]) == pytest.approx(8e-6)
    # X2 names its ends the other way round, so its as joins X1's ad
    assert merge_fingers.value(params["ad"]) + merge_fingers.value(params["as"]) == pytest.approx(11e-12)
    assert merge_fingers.value(params["ad"]) == pytest.approx(6e-12)
    assert merge_fingers.value(params["as"]) == pytest.approx(5e-12)


def test_another_length_stays_a_device_of_its_own():
    text, _ = merged()
    assert len([fields for fields in mos_lines(text) if "l=0.5u" in fields]) == 1


def test_tied_dummy_is_dropped_and_other_lines_are_kept():
    text, summary = merged()
    assert not any(line.startswith("X4 ") for line in text)
    assert "X5 a b cap_cmim l=10u w=10u\n" in text
    assert "C0 a vss 1.5f\n" in text
    assert "merged 3 fingers into 2 devices and dropped 1 tied dummies" in summary


def test_unparsed_value_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X1 a g b vss sg13_lv_nmos ad=1q pd=4u as=2p ps=6u w=4u l=0.13u\n"])
