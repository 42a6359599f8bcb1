import shutil
from pathlib import Path

import pytest

from indmux import flow
from indmux.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def run(tmp_path):
    return Path(shutil.copytree(CASES / "run", tmp_path / "run"))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_run_gives_its_figures(run):
    figures = flow.measure(run)
    assert figures["route_violations"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["drc_violations"] == 3
    assert figures["violations"] == 6
    assert figures["setup_slack_slow_ns"] == pytest.approx(12.5)
    assert figures["setup_slack_fast_ns"] == pytest.approx(20.25)
    assert figures["setup_slack_ns"] == pytest.approx(12.5)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3622)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.05)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05)
    assert figures["cells"] == 128
    assert figures["core_area_um2"] == pytest.approx(3890.07)
    assert figures["die_area_um2"] == pytest.approx(9948.07)


def test_main_prints_one_line_a_figure(run, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["flow", str(run)])
    assert flow.main() == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines)
    assert len(printed) == len(lines)
    assert printed["violations"] == "6"
    assert float(printed["setup_slack_ns"]) == pytest.approx(12.5)
    assert float(printed["hold_slack_ns"]) == pytest.approx(-0.05)


def test_garbled_timing_report_fails(run, monkeypatch, capsys):
    shutil.copy(CASES / "garbled_slow.rpt", run / "timing" / "slow.rpt")
    with pytest.raises(FlowError, match="min slack"):
        flow.measure(run)
    monkeypatch.setattr("sys.argv", ["flow", str(run)])
    assert flow.main() == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("part", ["timing/fast.rpt", "drc/6_final_indmux_seq_full.lyrdb", "drc.log",
                                  "reports/ihp-sg13g2/indmux_seq/base/5_route_drc.rpt",
                                  "logs/ihp-sg13g2/indmux_seq/base/5_2_route.log"])
def test_missing_report_fails(run, part):
    (run / part).unlink()
    with pytest.raises(FlowError):
        flow.measure(run)


def test_unconstrained_design_fails(run):
    edit(run / "timing" / "fast.rpt", "worst slack max 20.2500", "worst slack max INF")
    with pytest.raises(FlowError, match="nothing was timed"):
        flow.measure(run)


def test_check_setup_warning_fails(run):
    edit(run / "timing" / "slow.rpt", "worst slack max", "Warning: There are 2 input ports missing set_input_delay.\nworst slack max")
    with pytest.raises(FlowError, match="missing set_input_delay"):
        flow.measure(run)


def test_route_report_must_agree_with_the_router(run):
    edit(run / "logs" / "ihp-sg13g2" / "indmux_seq" / "base" / "5_2_route.log",
         "Number of violations = 2.", "Number of violations = 0.")
    with pytest.raises(FlowError, match="router counted 0"):
        flow.measure(run)


def test_truncated_drc_report_fails(run):
    path = run / "drc" / "6_final_indmux_seq_full.lyrdb"
    path.write_text(path.read_text()[:400])
    with pytest.raises(FlowError, match="not a report"):
        flow.measure(run)


def test_drc_without_a_verdict_fails(run):
    path = run / "drc.log"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(FlowError, match="no verdict"):
        flow.measure(run)


def test_drc_report_must_agree_with_the_verdict(run):
    edit(run / "drc.log", "Check Failed: Violations were detected", "Check Passed: No DRC violations detected")
    with pytest.raises(FlowError, match="against the verdict"):
        flow.measure(run)


def test_corners_must_agree_on_the_layout(run):
    edit(run / "timing" / "fast.rpt", "cells 128", "cells 64")
    with pytest.raises(FlowError, match="disagree on cells"):
        flow.measure(run)
