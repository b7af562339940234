import json

import pytest

from flow import run


def write_metrics(folder, name, metrics):
    path = folder / name
    path.write_text(json.dumps(metrics))
    return path


REPORT = {"finish__design__instance__count__stdcell": 525, "finish__design__instance__area__stdcell": 8048.7,
          "finish__design__core__area": 18746.4, "finish__design__die__area": 30048.5,
          "finish__timing__setup__ws": 3.38, "finish__timing__hold__ws": 0.09}

STA = """OpenROAD 26Q2
corner = slow
setup_slack_ns = 3.3782
hold_slack_ns = 0.3626
max_fanout = 8
clock_registers = 76
clock_max_fanout = 7
slot_clock_registers = 64
slot_clock_max_fanout = 4
"""


# ROUTE METRICS

def test_route_violations_read(tmp_path):
    write_metrics(tmp_path, "5_2_route.json", {"detailedroute__route__drc_errors": 3})
    assert run.route_violations(tmp_path) == 3


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="no such report"):
        run.route_violations(tmp_path)


def test_garbled_route_report_fails(tmp_path):
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(run.FlowError, match="unreadable"):
        run.route_violations(tmp_path)


def test_route_report_without_the_count_fails(tmp_path):
    write_metrics(tmp_path, "5_2_route.json", {"detailedroute__route__drc_errors__iter:0": 110})
    with pytest.raises(run.FlowError, match="no detailedroute__route__drc_errors"):
        run.route_violations(tmp_path)


@pytest.mark.parametrize("value", ["0", None, True, 1.5, -1])
def test_route_count_that_is_no_count_fails(tmp_path, value):
    write_metrics(tmp_path, "5_2_route.json", {"detailedroute__route__drc_errors": value})
    with pytest.raises(run.FlowError):
        run.route_violations(tmp_path)


# FINAL REPORT

def test_design_size_read(tmp_path):
    write_metrics(tmp_path, "6_report.json", REPORT)
    size = run.design_size(tmp_path)
    assert size["cells"] == 525 and size["area_um2"] == pytest.approx(8048.7)
    assert size["flow_hold_slack_ns"] == pytest.approx(0.09)


@pytest.mark.parametrize("key", sorted(REPORT))
def test_final_report_without_a_figure_fails(tmp_path, key):
    write_metrics(tmp_path, "6_report.json", {name: value for name, value in REPORT.items() if name != key})
    with pytest.raises(run.FlowError, match=key):
        run.design_size(tmp_path)


def test_final_report_that_is_no_table_fails(tmp_path):
    (tmp_path / "6_report.json").write_text("[1, 2]")
    with pytest.raises(run.FlowError):
        run.design_size(tmp_path)


# OWN TIMING RUN

def test_sta_figures_read():
    found = run.sta_figures(STA, "slow")
    assert found["setup_slack_ns"] == pytest.approx(3.3782)
    assert found["slot_clock_registers"] == 64


@pytest.mark.parametrize("name", run.STA_FIGURES)
def test_sta_log_without_a_figure_fails(name):
    text = "\n".join(line for line in STA.splitlines() if not line.startswith(name + " "))
    with pytest.raises(run.FlowError, match=f"no {name}"):
        run.sta_figures(text, "slow")


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "", "3.3 ns"])
def test_sta_figure_that_is_no_number_fails(value):
    with pytest.raises(run.FlowError, match="not a number"):
        run.sta_figures(STA.replace("= 0.3626", f"= {value}"), "slow")


def test_sta_figure_printed_twice_fails():
    with pytest.raises(run.FlowError, match="twice"):
        run.sta_figures(STA + "hold_slack_ns = 1.0\n", "slow")


def test_sta_log_of_the_other_corner_fails():
    with pytest.raises(run.FlowError, match="not of that corner"):
        run.sta_figures(STA, "fast")


def test_empty_sta_log_fails():
    with pytest.raises(run.FlowError, match="no setup_slack_ns"):
        run.sta_figures("", "slow")


# SYNTHESIS REPORT

def test_synth_cells_read(tmp_path):
    (tmp_path / "synth_stat.txt").write_text("=== sar_ctrl ===\n      375 6.16E+03 cells\n        7   88.906   sg13g2_a21o_1\n")
    assert run.synth_cells(tmp_path) == 375


@pytest.mark.parametrize("text", ["", "=== sar_ctrl ===\n  375 cells wide\n", "  375 6.16E+03 cells\n  12 100.0 cells\n"])
def test_synth_report_without_one_total_fails(tmp_path, text):
    (tmp_path / "synth_stat.txt").write_text(text)
    with pytest.raises(run.FlowError, match="cell totals"):
        run.synth_cells(tmp_path)


def test_missing_synth_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="no such report"):
        run.synth_cells(tmp_path)
