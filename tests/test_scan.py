import numpy as np
import pytest

from indmux import scan
from indmux.traces import TraceError


def trace(currents, busy_high=10e-6, span=100e-6, volts_per_coulomb=2.5e12):
    time, out, busy, now = [], [], [], 0.0
    for current in currents:
        segment = np.linspace(now, now + busy_high + span, 3001)[:-1]
        integrating = segment >= now + busy_high
        ramp = np.where(integrating, (segment - now - busy_high) * current * volts_per_coulomb, 0.0)
        time.append(segment)
        out.append(1.3 + ramp)
        busy.append(np.where(integrating, 0.0, 1.2))
        now += busy_high + span
    return np.concatenate(time), np.concatenate(out), np.concatenate(busy)


def test_equal_gains_give_no_error():
    time, out, busy = trace(scan.CURRENTS, span=250e-6)
    measured = scan.slopes(time, out, busy, 4)
    assert measured[0] == pytest.approx(10e-9 * 2.5e12, rel=1e-3)
    assert max(scan.ratio_errors_pct(measured)) < 0.1


def test_a_channel_with_half_the_current_shows_fifty_percent():
    currents = list(scan.CURRENTS)
    currents[2] /= 2
    time, out, busy = trace(currents, span=250e-6)
    errors = scan.ratio_errors_pct(scan.slopes(time, out, busy, 4))
    assert errors[1] == pytest.approx(50, abs=0.5)
    assert max(errors) == errors[1]


def test_worst_error_in_either_order():
    assert max(scan.ratio_errors_pct([1.0, 2.0, 0.5], (1.0, 1.0, 1.0))) == pytest.approx(100)
    assert max(scan.ratio_errors_pct([1.0, 0.5, 2.0], (1.0, 1.0, 1.0))) == pytest.approx(100)


def test_a_window_cut_short_fails():
    time, out, busy = trace(scan.CURRENTS, span=60e-6)
    with pytest.raises(TraceError):
        scan.slopes(time, out, busy, 4)


def test_a_missing_integration_fails():
    time, out, busy = trace(scan.CURRENTS[:3], span=250e-6)
    with pytest.raises(TraceError, match="found 3 integrations"):
        scan.slopes(time, out, busy, 4)


def test_a_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "out_scan.txt").write_text("0 1 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert scan.main() == 1


def test_main_prints_each_applied_current_beside_its_recovered_one(tmp_path, monkeypatch, capsys):
    currents = list(scan.CURRENTS)
    currents[1] *= 1.02
    time, out, busy = trace(currents, span=250e-6)
    np.savetxt(tmp_path / "out_scan.txt", np.column_stack([time, out, time, busy]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert scan.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("channel 0 is the calibration")
    assert lines[1] == "channel 0: applied 10 nA, recovered 10 nA"
    assert lines[2] == "channel 1: applied 5 nA, recovered 5.1 nA"
    assert lines[3] == "channel 2: applied 2.5 nA, recovered 2.5 nA"
    assert lines[4] == "channel 3: applied 7.5 nA, recovered 7.5 nA"
    for name in ("slope_0_v_per_ms", "recovered_1_na", "error_3_pct", "error_pct"):
        assert any(line.startswith(f"{name} = ") for line in lines)
    assert "recovered_1_na = 5.1" in lines
