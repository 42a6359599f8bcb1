import numpy as np
import pytest

from indmux import function
from indmux.traces import TraceError


def trace(slope=5e3, rail=None, knee=None, span=700e-6, zeroed=1.3, busy_high=40e-6):
    """OUT flat while busy, then a ramp; above knee the slope halves, and OUT stops at rail."""
    time = np.linspace(0, busy_high + span, 20001)
    ramp_time = np.clip(time - busy_high, 0, None)
    out = zeroed + slope * ramp_time
    if knee is not None:
        above = out > zeroed + knee
        out = np.where(above, zeroed + knee + 0.5 * (out - zeroed - knee), out)
    if rail is not None:
        out = np.minimum(out, rail)
    busy = np.where(time < busy_high, 1.2, 0.0)
    return time, out, busy


def test_a_straight_ramp_to_the_rail_reads_its_linear_part():
    time, out, busy = trace(rail=2.6)
    found = function.swing(time, out, busy)
    assert found["zeroed_v"] == pytest.approx(1.3, abs=1e-3)
    assert found["swing_v"] == pytest.approx(1.3, abs=0.02)
    assert found["top_pct"] == pytest.approx(100, abs=0.5)
    assert not found["at_end"]


def test_a_slope_that_halves_stops_the_swing_at_its_knee():
    time, out, busy = trace(knee=0.4)
    found = function.swing(time, out, busy)
    assert found["swing_v"] == pytest.approx(0.41, abs=0.02)
    assert found["top_pct"] == pytest.approx(50, abs=1)


def test_a_rail_reached_before_the_window_top_leaves_no_top_slope():
    time, out, busy = trace(rail=1.8)
    found = function.swing(time, out, busy)
    assert found["swing_v"] == pytest.approx(0.5, abs=0.02)
    assert found["top_pct"] is None


def test_a_run_that_ends_early_says_so():
    time, out, busy = trace(slope=1e3, span=500e-6)
    found = function.swing(time, out, busy)
    assert found["at_end"]
    assert found["swing_v"] == pytest.approx(0.5, abs=0.02)


def test_a_falling_output_fails():
    time, out, busy = trace(slope=-5e3)
    with pytest.raises(TraceError):
        function.swing(time, out, busy)


def test_no_integration_fails():
    time, out, _ = trace()
    with pytest.raises(TraceError):
        function.swing(time, out, np.full_like(time, 1.2))


def test_missing_and_garbled_traces_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert function.main() == 1
    (tmp_path / "out_function.txt").write_text("0 1 0 x\n")
    assert function.main() == 1
