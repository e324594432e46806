"""Tests of layout/wide_space.py on Metal3 lines drawn here, with the kit's Mn.e values typed in."""

import importlib.util
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
SPEC = importlib.util.spec_from_file_location("wide_space", ROOT / "layout" / "wide_space.py")
wide_space = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wide_space)

# Mn.e: 0.24 um beside a line wider than 0.39 um over a run of more than 1.0 um
SPACE, WIDTH, RUN = 0.24, 0.39, 1.0


def lines(*boxes):
    """A merged region of boxes given in um (x0, y0, x1, y1), on a 1 nm grid."""
    region = db.Region()
    for x0, y0, x1, y1 in boxes:
        region.insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    region.merge()
    return region


def found(region):
    return len(wide_space.too_close(region, SPACE, WIDTH, RUN, 0.001))


@pytest.mark.parametrize("boxes, count", [
    # two 0.40 um lines 0.22 um apart: the pair that the kit's deck does not report
    ([(0, 0, 5, 0.4), (0, 0.62, 5, 1.02)], 1),
    # the same lines 0.24 um apart
    ([(0, 0, 5, 0.4), (0, 0.64, 5, 1.04)], 0),
    # a 0.40 um line beside a 0.30 um line, 0.22 um apart
    ([(0, 0, 5, 0.4), (0, 0.62, 5, 0.92)], 1),
    # two 0.39 um lines 0.22 um apart: neither is wider than 0.39 um
    ([(0, 0, 5, 0.39), (0, 0.61, 5, 1.0)], 0),
    # two 0.40 um lines 0.22 um apart over a run of 1.0 um only
    ([(0, 0, 1.0, 0.4), (0, 0.62, 1.0, 1.02)], 0),
    # two 0.40 um lines 0.22 um apart over a run of 1.2 um
    ([(0, 0, 1.2, 0.4), (0, 0.62, 1.2, 1.02)], 1),
    # a notch 0.22 um wide and 2 um deep in a 2 um wide plate
    ([(0, 0, 2, 5), (2.22, 0, 4.22, 5), (0, 5, 4.22, 6)], 1),
])
def test_space_beside_wide_metal(boxes, count):
    assert found(lines(*boxes)) == count


def run(gds, env):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "wide_space.py"), str(gds)],
                          capture_output=True, text=True, env=env)


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cosqef_core")
    metal3 = layout.layer(30, 0)
    for box in boxes:
        cell.shapes(metal3).insert(db.DBox(*box))
    layout.write(str(path))


def test_two_wide_lines_fail_and_apart_pass(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's rule table cannot be read"
    close = tmp_path / "close.gds"
    write_gds(close, [(0, 0, 5, 0.4), (0, 0.62, 5, 1.02)])
    result = run(close, os.environ)
    assert result.returncode == 1
    assert "M3.e: 1 spaces under 0.24 um" in result.stdout
    apart = tmp_path / "apart.gds"
    write_gds(apart, [(0, 0, 5, 0.4), (0, 0.64, 5, 1.04)])
    result = run(apart, os.environ)
    assert result.returncode == 0
    assert "wide space: 0 spaces too narrow over 11 rules" in result.stdout


def test_no_kit_or_no_layout_fails(tmp_path):
    gds = tmp_path / "apart.gds"
    write_gds(gds, [(0, 0, 5, 0.4)])
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run(gds, env)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stdout
    result = run(gds, dict(env, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode == 2
    assert "is missing" in result.stdout
