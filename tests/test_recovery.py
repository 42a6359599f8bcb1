import numpy as np
import pytest

from indmux import recovery
from indmux.traces import TraceError, fitted_slope, rising_crossing, window_slope

RELEASE = 10e-6
LEVEL = 1.3


def charge_to_volts(charge):
    # gain falls along the swing, as it does on the transistors
    return 3.0e12 * charge - 1.0e24 * charge**2


def write(path, current, dark=20e-15, stop=None, falling_reset=True):
    total = current + dark
    stop = stop or RELEASE + 1.6 * 0.3e-12 / max(total, 1e-13)
    time = np.linspace(0, stop, 4001)
    charge = np.clip(time - RELEASE, 0, None) * total
    out = LEVEL + charge_to_volts(charge)
    reset = np.where(time < RELEASE, 1.2, 0.0) if falling_reset else np.where(time < RELEASE, 0.0, 1.2)
    np.savetxt(path, np.column_stack([time, out, time, reset]))


def write_all(folder, scale=None, dark=20e-15):
    for name, current in recovery.RUNS.items():
        span = RELEASE + 3 * 1.6 * 0.3e-12 / (100e-12 + dark)
        write(folder / f"out_{name}.txt", current * (scale or {}).get(name, 1), dark, stop=span if name == "dark" else None)


def test_known_currents_are_recovered(tmp_path):
    write_all(tmp_path)
    slopes, dark, method, recovered, errors = recovery.measure(tmp_path)
    assert method == "fit"
    for name in ("100p", "300p", "3n", "10n"):
        assert recovered[name] == pytest.approx(recovery.RUNS[name], rel=2e-3)
    assert max(errors.values()) < 0.2


def test_a_doubled_current_shows_as_a_hundred_percent_error(tmp_path):
    write_all(tmp_path, scale={"3n": 2.0})
    errors = recovery.measure(tmp_path)[4]
    assert errors["3n"] == pytest.approx(100, abs=1)
    assert recovery.worst(errors, ["300p", "3n", "10n"])[0] == "3n"


def test_a_bright_dark_run_is_taken_over_its_own_window(tmp_path):
    write_all(tmp_path, dark=97e-12)
    slopes, dark, method, recovered, errors = recovery.measure(tmp_path)
    assert method == "window"
    assert recovered["300p"] == pytest.approx(300e-12, rel=5e-3)


def test_worst_is_found_in_either_order():
    assert recovery.worst({"a": 1.0, "b": 2.0}, ["a", "b"]) == ("b", 2.0)
    assert recovery.worst({"a": 2.0, "b": 1.0}, ["a", "b"]) == ("a", 2.0)
    with pytest.raises(TraceError):
        recovery.worst({"a": 2.0}, ["a", "b"])


def test_window_slope_of_a_ramp():
    time = np.linspace(0, 1, 101)
    slope, start, stop = window_slope(time, 2.0 * time, 0.5, 1.5)
    assert slope == pytest.approx(2.0)
    assert (start, stop) == pytest.approx((0.25, 0.75))
    assert fitted_slope(time, -3.0 * time, 0.2, 0.8) == pytest.approx(-3.0)


def test_a_falling_trace_never_crosses_upward():
    time = np.linspace(0, 1, 101)
    with pytest.raises(TraceError):
        rising_crossing(time, 1.0 - time, 0.5)


def test_a_lit_run_that_misses_its_window_fails(tmp_path):
    write_all(tmp_path)
    write(tmp_path / "out_10n.txt", 10e-9, stop=RELEASE + 5e-6)
    with pytest.raises(TraceError, match="never rises"):
        recovery.measure(tmp_path)


def test_a_reset_that_rises_is_refused(tmp_path):
    write_all(tmp_path)
    write(tmp_path / "out_1n.txt", 1e-9, falling_reset=False)
    with pytest.raises(TraceError):
        recovery.measure(tmp_path)


def test_missing_and_garbled_traces_fail(tmp_path):
    write_all(tmp_path)
    (tmp_path / "out_300p.txt").unlink()
    with pytest.raises(TraceError, match="no such trace"):
        recovery.measure(tmp_path)
    write_all(tmp_path)
    (tmp_path / "out_dark.txt").write_text("0 1.3 0 1.2\n1e-6 garbled 1e-6 1.2\n")
    with pytest.raises(TraceError, match="not a wrdata table"):
        recovery.measure(tmp_path)


def test_main_exits_nonzero_without_traces(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert recovery.main() == 1
    assert "error_pct" not in capsys.readouterr().out
