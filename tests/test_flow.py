"""Flow report reading"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "flow_known"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def known_copy(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(KNOWN, case)
    return case


def figure_lines(text):
    return [line for line in text.splitlines() if " = " in line]


# Known answer


def test_known_run():
    figures = flow_run.read_figures(KNOWN, KNOWN, KNOWN)
    print(f"known run: {figures['violations']} violations, setup {figures['setup_slack_ns']} ns")
    assert figures["drc"] == 2
    assert figures["antenna"] == 1
    assert figures["unrouted"] == 1
    assert figures["violations"] == 4
    assert figures["setup_slack_ns"] == pytest.approx(3.211)
    assert figures["hold_slack_ns"] == pytest.approx(0.087)


def test_empty_reports_count_nothing():
    assert flow_run.count_drc_markers("") == 0
    assert flow_run.count_antenna_nets("") == 0


def test_clean_antenna_net_is_not_counted():
    clean = "Net: net3\n  Pin:   _12_/A (sg13g2_inv_1)\n    Layer: Metal2\n      Required ratio:  200.00 (Gate area) \n"
    assert flow_run.count_antenna_nets(clean + (KNOWN / "drt_antennas.log").read_text()) == 1


# Worst of two corners


@pytest.mark.parametrize("name", ["flow_corners_slow_first.rpt", "flow_corners_fast_first.rpt"])
def test_worst_corner_in_either_order(name):
    slacks, unrouted = flow_run.read_corner_report((CASES / name).read_text())
    print(f"{name}: {slacks}")
    assert unrouted == 0
    assert flow_run.worst_slack(slacks, "setup") == pytest.approx(-0.125)
    assert flow_run.worst_slack(slacks, "hold") == pytest.approx(-0.031)


# Missing or garbled reports


@pytest.mark.parametrize(
    "name, message",
    [
        ("flow_corners_garbled.rpt", "not finite"),
        ("flow_corners_one_missing.rpt", "hold at fast"),
    ],
)
def test_bad_corner_report_fails(name, message):
    with pytest.raises(flow_run.FlowError, match=message):
        flow_run.read_corner_report((CASES / name).read_text())


def test_garbled_drc_report_fails():
    with pytest.raises(flow_run.FlowError, match="no violation"):
        flow_run.count_drc_markers((CASES / "flow_drc_garbled.rpt").read_text())


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "drt_antennas.log", "6_corners.rpt", "6_final.sdc"])
def test_missing_report_fails(tmp_path, name):
    case = known_copy(tmp_path)
    (case / name).unlink()
    with pytest.raises(flow_run.FlowError, match="missing report"):
        flow_run.read_figures(case, case, case)


def test_slack_unlike_the_flows_fails(tmp_path):
    case = known_copy(tmp_path)
    (case / "6_report.json").write_text('{"finish__timing__setup__ws": 3.5, "finish__timing__hold__ws": 0.087}')
    with pytest.raises(flow_run.FlowError, match="worst setup slack"):
        flow_run.read_figures(case, case, case)


def test_drc_count_unlike_the_routers_fails(tmp_path):
    case = known_copy(tmp_path)
    (case / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(flow_run.FlowError, match="router counted"):
        flow_run.read_figures(case, case, case)


def test_missing_derate_fails(tmp_path):
    case = known_copy(tmp_path)
    sdc = case / "6_final.sdc"
    sdc.write_text(sdc.read_text().replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(flow_run.FlowError, match="late derate"):
        flow_run.read_figures(case, case, case)


def test_derate_on_cells_only_fails():
    sdc = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    with pytest.raises(flow_run.FlowError, match="net_delay"):
        flow_run.check_derates(sdc)
    flow_run.check_derates(sdc + "set_timing_derate -early -net_delay 0.95\nset_timing_derate -late -net_delay 1.05\n")


# Failed runs print no figure


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@echo 'Running floorplan.tcl, stage 2_1_floorplan'\n\t@false\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setattr(flow_run, "TOOLS", ("make",))
    assert flow_run.main() == 1
    out = capsys.readouterr()
    print(out.out, out.err)
    assert "stage 2_1_floorplan" in out.out
    assert "the flow failed" in out.err
    assert figure_lines(out.out) == []


def test_run_without_reports_prints_no_figure(tmp_path, monkeypatch, capsys):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@true\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setattr(flow_run, "TOOLS", ("make",))
    assert flow_run.main() == 1
    out = capsys.readouterr()
    assert "missing report" in out.err
    assert figure_lines(out.out) == []


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert flow_run.main() == 1
    assert figure_lines(capsys.readouterr().out) == []
