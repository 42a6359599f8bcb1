import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
CROSSING = crossings.CROSSINGS[0]


@pytest.fixture
def toy_cells(monkeypatch):
    monkeypatch.setattr(crossings, "CELLS", CASES)
    monkeypatch.setattr(crossings, "SCHEMATIC_CORE", (CASES / "core.spice").resolve())
    monkeypatch.setattr(crossings, "EXTRACTED_CORE", CASES / "core_extracted.spice")


# deck assembly

def test_extracted_core_replaces_the_schematic_once(toy_cells):
    seen = set()
    lines = crossings.expand(CASES / "bench.sp", seen)
    text = "\n".join(lines)
    assert "rextracted a b 1.1k" in text
    assert "rschematic" not in text
    assert text.count(".subckt core a b") == 1
    assert text.count(".subckt block a b") == 1
    assert "rswitch a b 10" in text


def test_a_cell_used_but_not_included_is_added(toy_cells):
    seen = set()
    lines = crossings.expand(CASES / "bench.sp", seen)
    added = crossings.missing_cells(lines, seen)
    assert "rleaf a b 100" in added
    assert crossings.missing_cells(lines + added, seen) == []


def test_missing_extracted_core_stops_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "EXTRACTED_CORE", tmp_path / "none.spice")
    assert crossings.main([]) == 1


# figures

def test_parse_reads_printed_figures():
    values = crossings.parse((CASES / "run.log").read_text())
    assert values["gain_db"] == pytest.approx(33.90393)
    assert values["v(out)"] == pytest.approx(1.4846705353)
    assert values["zeroed"] == pytest.approx(0.72001449171)


def test_parse_drops_garbled_and_infinite_values():
    values = crossings.parse((CASES / "run.log").read_text())
    assert "phase_margin_deg" not in values
    assert "crossover_hz" not in values
    assert "time_us" not in values


def test_judge_each_bound():
    assert crossings.judge(30, 24, 40) == "pass"
    assert crossings.judge(23.9, 24, 40) == "miss"
    assert crossings.judge(40.1, 24, 40) == "miss"
    assert crossings.judge(59, low=60) == "miss"
    assert crossings.judge(11, high=10) == "miss"
    assert crossings.judge(None, 24, 40) == "miss"


def test_headroom_is_top_less_zeroed_out():
    line = crossings.headroom(CROSSING, {"linear_top_v": 2.6}, {"v(out)": 1.5})
    assert line[3] == pytest.approx(1.1)
    assert line[-1] == "pass"


def test_headroom_below_the_swing_misses_in_either_order():
    assert crossings.headroom(CROSSING, {"linear_top_v": 2.1}, {"v(out)": 1.5})[-1] == "miss"
    assert crossings.headroom(CROSSING, {"linear_top_v": 1.5}, {"v(out)": 2.6})[-1] == "miss"


def test_headroom_without_either_figure_misses():
    assert crossings.headroom(CROSSING, {}, {"v(out)": 1.5})[-1] == "miss"
    assert crossings.headroom(CROSSING, {"linear_top_v": 2.6}, {})[-1] == "miss"


def test_failed_or_absent_runs_are_misses():
    outcomes = [(CROSSING, "gain", {}, "ngspice failed"), (CROSSING, "ls", {"flips": 1.0}, None)]
    lines = crossings.results(outcomes)
    verdicts = {(line[0], line[2]): line[-1] for line in lines}
    assert verdicts[(CROSSING, "gain.gain_db")] == "miss"
    assert verdicts[(CROSSING, "gain run")] == "miss"
    assert verdicts[(CROSSING, "ls.flips")] == "pass"
    assert verdicts[(CROSSING, "loop.phase_margin_deg")] == "miss"
    assert verdicts[(CROSSING, "follower.headroom_v")] == "miss"
    assert len([line for line in lines if line[-1] == "pass"]) == 1


def test_every_block_runs_at_every_crossing():
    planned = crossings.runs()
    assert len(planned) == len(set(planned))
    for crossing in crossings.CROSSINGS:
        assert {bench for cross, bench in planned if cross == crossing} == set(crossings.BLOCKS)
    assert len(crossings.CROSSINGS) == 8


def test_a_variant_sets_its_parameter_and_a_missing_one_fails():
    lines = ["* deck", ".param mode = 1", "v1 a 0 {mode}"]
    assert crossings.with_parameters(lines, {"mode": 0})[1] == ".param mode = 0"
    assert crossings.with_parameters(lines, {}) == lines
    with pytest.raises(ValueError, match="no .param scale"):
        crossings.with_parameters(lines, {"scale": 2})
