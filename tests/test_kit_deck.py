"""Tests of layout/kit_deck.py on report databases and logs written here."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("kit_deck", ROOT / "layout" / "kit_deck.py")
kit_deck = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(kit_deck)


def report(rules, items, cell="cosqef_core"):
    categories = "".join(f"<category><name>{rule}</name><description>{rule}</description></category>" for rule in rules)
    entries = "".join(
        f"<item><category>'{rule}'</category><cell>{cell}</cell><values>"
        + "".join(f"<value>text: '{text}'</value>" for text in texts)
        + "</values></item>" for rule, texts in items)
    return (f'<?xml version="1.0" encoding="utf-8"?><report-database><top-cell>{cell}</top-cell>'
            f"<categories>{categories}</categories><cells></cells><items>{entries}</items></report-database>")


LOG = """2026-12-23 04:28:49 +0000: Memory Usage (393916K) : Total Area     = 37981.32 um^2
2026-12-23 04:28:49 +0000: Memory Usage (393916K) : Activ      Density % = 19.51%  [Min = 35.00%,  Max = 55.00%]
2026-12-23 04:28:49 +0000: Memory Usage (393916K) : GatPoly    Density % = 10.93%  [Min = 15.00%]
2026-12-23 04:28:49 +0000: Memory Usage (393916K) : TopMetal2  Density % = 29.13%  [Min = 25.00%,  Max = 70.00%]
2026-12-23 04:28:49 +0000: Memory Usage (393916K) : LBE        Density % =  0.00%  [Max = 20.00%]
"""

GLOBAL = ["Global Density Violation", "ratio_percent     : 19.510"]


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_clean_antenna_report_passes(tmp_path, capsys):
    path = write(tmp_path, "a.lyrdb", report(["Ant.a", "Ant.b_Metal1"], []))
    assert kit_deck.antenna(path) == 0
    assert "0 violations over 2 rules" in capsys.readouterr().out


def test_antenna_violations_are_counted_and_fail(tmp_path, capsys):
    path = write(tmp_path, "a.lyrdb", report(["Ant.a", "Ant.b_Metal1"], [("Ant.b_Metal1", []), ("Ant.b_Metal1", []),
                                                                       ("Ant.a", [])]))
    assert kit_deck.antenna(path) == 1
    out = capsys.readouterr().out
    assert "Ant.b_Metal1: 2" in out
    assert "3 violations over 2 rules" in out


@pytest.mark.parametrize("text", [
    "",
    "<report-database><top-cell>cosqef_core",
    report(["Ant.a"], [], cell="other"),
    report([], []),
    report(["Ant.a"], [("Ant.z", [])]),
])
def test_garbled_report_fails(tmp_path, text):
    with pytest.raises(kit_deck.DeckError):
        kit_deck.antenna(write(tmp_path, "a.lyrdb", text))


def test_missing_report_fails(tmp_path):
    with pytest.raises(kit_deck.DeckError):
        kit_deck.antenna(str(tmp_path / "none.lyrdb"))


def test_density_figures_and_limits_are_read(tmp_path):
    figures = kit_deck.read_density(write(tmp_path, "d.log", LOG))
    assert figures["Activ"] == (19.51, 35.0, 55.0)
    assert figures["GatPoly"] == (10.93, 15.0, None)
    assert figures["LBE"] == (0.0, None, 20.0)


def test_density_misses_below_and_above_fail(tmp_path, capsys):
    # Activ below its minimum and LBE above its maximum
    log = LOG.replace("=  0.00%  [Max = 20.00%]", "= 25.00%  [Max = 20.00%]").replace(
        "GatPoly    Density % = 10.93%", "GatPoly    Density % = 15.93%")
    rules = ["AFil.g", "LBE.i"]
    path = write(tmp_path, "d.lyrdb", report(rules, [("AFil.g", GLOBAL), ("LBE.i", GLOBAL)]))
    assert kit_deck.density(path, write(tmp_path, "d.log", log)) == 1
    out = capsys.readouterr().out
    assert "2 layers off their limits" in out
    assert [line.split()[-1] for line in out.splitlines() if line.split()[:1] in (["Activ"], ["LBE"])] \
        == ["miss", "miss"]


def test_density_met_passes(tmp_path):
    log = "".join(line for line in LOG.splitlines(keepends=True) if "Activ" not in line and "GatPoly" not in line)
    path = write(tmp_path, "d.lyrdb", report(["AFil.g"], []))
    assert kit_deck.density(path, write(tmp_path, "d.log", log)) == 0


def test_density_log_and_report_that_disagree_fail(tmp_path):
    path = write(tmp_path, "d.lyrdb", report(["AFil.g"], [("AFil.g", GLOBAL)]))
    with pytest.raises(kit_deck.DeckError):
        kit_deck.density(path, write(tmp_path, "d.log", LOG))


@pytest.mark.parametrize("log", ["", LOG.replace("[Min = 15.00%]", "[none]"), LOG.replace("10.93%", "ten%")])
def test_missing_or_garbled_density_log_fails(tmp_path, log):
    with pytest.raises(kit_deck.DeckError):
        kit_deck.read_density(write(tmp_path, "d.log", log))
