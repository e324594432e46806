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

DEVICES = """# MOS PCells of cell
cell nmos 8 0.13 2 a g b 5 6 14 16
cell nmos 4 0.5 1 a g b 1 1 4 4
cell nmos 4 0.5 1 vss vss vss 1 1 4 4
end 3 4
"""

# Two units of one size on one pair of nets, with a dummy tied to their common net
# whose node area Magic lumped onto one terminal. Nets inside the block carry the
# instance's prefix in the extraction.
UNITS = """* cell, extracted by Magic
.subckt cell d g vss
X1 d g xdac_s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 xdac_s g d vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X3 d g xdac_s vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X4 xdac_s g d vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X5 xdac_s xdac_s xdac_s vss sg13_lv_nmos ad=0.76p pd=4.38u as=52.7p ps=512u w=4u l=0.5u pre_layout=0
X6 xdac_s xdac_s xdac_s vss sg13_lv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=0.5u pre_layout=0
.ends cell
"""

UNIT_DEVICES = """# MOS PCells of cell
cell nmos 8 0.5 2 d g s 1.82 1.82 10.91 10.91
cell nmos 8 0.5 2 d g s 1.82 1.82 10.91 10.91
cell nmos 4 0.5 1 s s s 1.36 0.76 8.68 4.38
cell nmos 4 0.5 1 s s s 1.36 0.76 8.68 4.38
end 4 6
"""


def merged(extraction=EXTRACTION, devices=DEVICES):
    return merge_fingers.merge(extraction.splitlines(keepends=True), devices.splitlines(keepends=True))


def mos_lines(text):
    return [line.split() for line in text if "sg13_lv_" in line]


def params(fields):
    return {key: merge_fingers.value(text) for key, text in (item.split("=") for item in fields[6:])
            if key in merge_fingers.SUMMED + ("ng",)}


def test_parallel_fingers_merge_with_their_ends_in_either_order():
    text, _ = merged()
    short = [fields for fields in mos_lines(text) if "l=0.13u" in fields]
    assert len(short) == 1
    values = params(short[0])
    assert values["ng"] == 2
    assert values["w"] == pytest.approx(8e-6)
    # X2 names its ends the other way round, so its as joins X1's ad
    assert values["ad"] == pytest.approx(6e-12)
    assert values["as"] == pytest.approx(5e-12)


def test_another_length_stays_a_device_of_its_own():
    text, _ = merged()
    assert len([fields for fields in mos_lines(text) if "l=0.5u" in fields]) == 1


def test_tied_dummy_is_dropped_and_other_lines_are_kept():
    text, summary = merged()
    assert not any(line.startswith("X4 ") for line in text)
    assert "X5 a b cap_cmim l=10u w=10u\n" in text
    assert "C0 a vss 1.5f\n" in text
    assert "merged 4 fingers into 2 devices" in summary
    assert "dropped 1 tied dummies" in summary


def test_unparsed_value_fails():
    with pytest.raises(ValueError):
        merged(EXTRACTION.replace("ad=1p pd=4u as=2p", "ad=1q pd=4u as=2p"))


def test_two_pcells_of_one_size_on_the_same_nets_stay_two_devices():
    text, _ = merged(UNITS, UNIT_DEVICES)
    units = [fields for fields in mos_lines(text) if fields[2] == "g"]
    assert len(units) == 2
    for fields in units:
        values = params(fields)
        assert values["ng"] == 2
        assert values["w"] == pytest.approx(8e-6)
        assert {fields[1], fields[3]} == {"d", "xdac_s"}
    # the pool's junctions are shared out, so each unit carries half
    total = sum(params(fields)["ad"] + params(fields)["as"] for fields in units)
    assert total == pytest.approx((4 * 0.76 + 2 * 0.76 + 2 * 1.36) * 1e-12)
    assert params(units[0])["ad"] + params(units[0])["as"] == pytest.approx(total / 2)


def test_dummy_carries_its_drawn_area_and_not_the_lumped_node():
    text, _ = merged(UNITS, UNIT_DEVICES)
    dummies = [fields for fields in mos_lines(text) if fields[1] == fields[2] == fields[3] == "xdac_s"]
    assert len(dummies) == 2
    for fields in dummies:
        values = params(fields)
        assert values["ng"] == 1
        assert values["as"] + values["ad"] == pytest.approx(2.12e-12)
        assert values["ps"] + values["pd"] == pytest.approx(13.06e-6)


def test_fingers_of_one_pcell_left_over_fail():
    with pytest.raises(ValueError, match="fingers"):
        merged(UNITS, UNIT_DEVICES.replace("cell nmos 8 0.5 2 d g s 1.82 1.82 10.91 10.91\n", "", 1)
               .replace("end 4 6", "end 3 4"))


def test_finger_of_no_pcell_fails():
    with pytest.raises(ValueError, match="X3"):
        merged(UNITS.replace("X3 d g xdac_s", "X3 d vss xdac_s"), UNIT_DEVICES)


def test_drawn_area_off_the_extraction_fails():
    with pytest.raises(ValueError, match="node"):
        merged(EXTRACTION, DEVICES.replace("a g b 5 6 14 16", "a g b 10 6 14 16"))


def test_unknown_net_fails():
    with pytest.raises(ValueError, match="net"):
        merged(UNITS, UNIT_DEVICES.replace("d g s", "d g t"))


@pytest.mark.parametrize("devices", [
    "",
    DEVICES.replace("end 3 4\n", ""),
    DEVICES.replace("end 3 4", "end 3 5"),
    DEVICES.replace("cell nmos 4 0.5 1 a g b 1 1 4 4", "cell nmos 4 0.5 one a g b 1 1 4 4"),
    DEVICES.replace("cell nmos 4 0.5 1 a g b 1 1 4 4", "cell nmos 4 0.5 1 a g b 1 1 4"),
    DEVICES.replace("cell nmos 8", "cell nfet 8"),
])
def test_missing_or_garbled_device_list_fails(devices):
    with pytest.raises(ValueError):
        merged(EXTRACTION, devices)


def test_missing_device_list_stops_the_script(tmp_path):
    extraction = tmp_path / "cell.spice"
    extraction.write_text(EXTRACTION)
    with pytest.raises(SystemExit) as stop:
        merge_fingers.main([str(extraction), str(tmp_path / "cell.devices"), str(tmp_path / "out.spice")])
    assert stop.value.code not in (0, None)
    assert not (tmp_path / "out.spice").exists()
