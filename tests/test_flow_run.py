"""Report readers of flow/run.py"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def slack_table(**groups):
    rows = "".join(f"{name:<20}{value:>20.3f}\n" for name, value in groups.items())
    return "Group                                   Slack\n" + "-" * 45 + "\n" + rows + "\n"


def write_reports(folder, slow_max, slow_min, fast_max, fast_min):
    for name, value in (("slow_max", slow_max), ("slow_min", slow_min), ("fast_max", fast_max),
                        ("fast_min", fast_min)):
        (folder / f"slack_{name}.rpt").write_text(slack_table(sck=value, sle=value + 4.0))


def test_least_group_slack():
    assert flow_run.worst_slack(slack_table(sck=5.96, sle=9.426), "r") == pytest.approx(5.96)
    assert flow_run.worst_slack(slack_table(sck=9.426, sle=-0.25), "r") == pytest.approx(-0.25)


@pytest.mark.parametrize("text", ["", "No paths found.\n", "Group  Slack\n-----\n\n",
                                  "sck 5.96\nsle 9.43\n", "Group  Slack\n---\nsck  n/a\n"])
def test_report_without_slack_fails(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slack(text, "r")


def test_worse_corner_in_both_orders(tmp_path):
    write_reports(tmp_path, slow_max=1.5, slow_min=0.30, fast_max=6.0, fast_min=0.12)
    setup, hold, _ = flow_run.corner_slack(tmp_path)
    assert (setup, hold) == (pytest.approx(1.5), pytest.approx(0.12))
    write_reports(tmp_path, slow_max=6.0, slow_min=0.12, fast_max=1.5, fast_min=0.30)
    setup, hold, _ = flow_run.corner_slack(tmp_path)
    assert (setup, hold) == (pytest.approx(1.5), pytest.approx(0.12))


def test_negative_slack_kept(tmp_path):
    write_reports(tmp_path, slow_max=-0.4, slow_min=0.2, fast_max=0.3, fast_min=-0.05)
    setup, hold, _ = flow_run.corner_slack(tmp_path)
    assert (setup, hold) == (pytest.approx(-0.4), pytest.approx(-0.05))


def test_missing_corner_report_fails(tmp_path):
    write_reports(tmp_path, 1.0, 0.1, 1.0, 0.1)
    (tmp_path / "slack_fast_min.rpt").unlink()
    with pytest.raises(flow_run.FlowError):
        flow_run.corner_slack(tmp_path)


def test_route_counts():
    metrics = {"detailedroute__route__drc_errors": 4, "detailedroute__antenna__violating__nets": 2,
               "detailedroute__antenna__violating__pins": 1, "detailedroute__antenna_diodes_count": 7}
    counts = flow_run.route_violations(json.dumps(metrics))
    assert sum(counts.values()) == 7


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"detailedroute__route__drc_errors": 0}),
                                  json.dumps({key: "0" for key in flow_run.ROUTE_METRICS})])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(text)


def report_database(items):
    categories = {"M1.b": "Min. Metal1 space = 0.18", "M2.j/k": "Global Metal2 density [%] = 35.00 .. 60.00",
                  "AFil.g2/g3": "Activ coverage ratio for any 800 x 800 um2 chip area [%] = 25.00 .. 65.00"}
    category_text = "".join(f"<category><name>{name}</name><description>{text}</description>"
                            "<categories/></category>" for name, text in categories.items())
    item_text = "".join(f"<item><category>'{name}'</category><cell>top</cell><values><value>box</value>"
                        "</values></item>" for name in items)
    return (f"<?xml version='1.0' encoding='utf-8'?><report-database><categories>{category_text}"
            f"</categories><cells/><items>{item_text}</items></report-database>")


def test_drc_errors_counted_and_fill_rules_left_out():
    counted, fill = flow_run.drc_violations(report_database(["M1.b", "M2.j/k", "M1.b", "AFil.g2/g3", "M1.b"]))
    assert (counted, fill) == (3, 2)


def test_clean_drc_report():
    assert flow_run.drc_violations(report_database([])) == (0, 0)


@pytest.mark.parametrize("text", ["", "<report-database>", "<report-database></report-database>",
                                  "<other><items/></other>"])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.drc_violations(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError):
        flow_run.read_text(tmp_path / "6_drc.lyrdb")
