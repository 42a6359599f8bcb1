import numpy as np
import pytest

from indmux import overload
from indmux.traces import TraceError

RELEASE = 20e-6
LEVEL = 1.3
SLOPE = 4e3
# OUT crosses 0.05 V above its level 12.5 us after the release, and 0.75 V at 207.5 us
START = 32.5e-6
STOP = 207.5e-6


def run(step_time=1.0, shift=0.0, cathode_low=-0.27, glitch=None, stop=570e-6):
    time = np.linspace(0, stop, 11401)
    out = LEVEL + SLOPE * np.clip(time - RELEASE, 0, None)
    out += shift * np.clip((time - step_time) / (STOP - step_time), 0, None)
    reset = np.where(time < RELEASE, 1.2, 0.0)
    cathode = np.where(time < step_time, 0.02, cathode_low)
    if glitch is not None:
        cathode[np.argmin(np.abs(time - glitch[0]))] = glitch[1]
    held = np.full_like(time, step_time)
    return time, [out, reset, cathode, held]


def test_known_cathode_and_shift():
    lowest, shift_pct, difference, step_time = overload.overload(run(), run(step_time=START, shift=7e-3))
    assert lowest == pytest.approx(-0.27)
    assert difference == pytest.approx(7e-3, abs=1e-5)
    assert shift_pct == pytest.approx(1.0, abs=2e-3)
    assert step_time == START


def test_shift_ignores_its_sign_and_scales():
    up = overload.overload(run(), run(step_time=START, shift=7e-3))[1]
    down = overload.overload(run(), run(step_time=START, shift=-7e-3))[1]
    assert up == pytest.approx(down)
    assert overload.overload(run(), run(step_time=START, shift=14e-3))[1] == pytest.approx(2 * up, rel=1e-3)


def test_the_cathode_is_read_after_the_step_only():
    lowest = overload.overload(run(), run(step_time=START, glitch=(10e-6, -0.9)))[0]
    assert lowest == pytest.approx(-0.27)
    lowest = overload.overload(run(), run(step_time=START, glitch=(100e-6, -0.9)))[0]
    assert lowest == pytest.approx(-0.9)


def test_a_step_away_from_the_window_start_fails():
    with pytest.raises(TraceError, match="not at the window's start"):
        overload.overload(run(), run(step_time=20e-6))


def test_a_base_run_with_a_step_fails():
    with pytest.raises(TraceError, match="without the step"):
        overload.overload(run(step_time=START), run(step_time=START))


def test_a_short_stepped_run_fails():
    with pytest.raises(TraceError, match="ends before"):
        overload.overload(run(), run(step_time=START, stop=150e-6))


def test_missing_or_garbled_traces_fail(tmp_path):
    with pytest.raises(TraceError, match="no such trace"):
        overload.measure(tmp_path)
    time, columns = run()
    np.savetxt(tmp_path / "out_base.txt", np.column_stack([value for column in columns for value in (time, column)]))
    (tmp_path / "out_step.txt").write_text("garbled\n")
    with pytest.raises(TraceError, match="not a wrdata table"):
        overload.measure(tmp_path)
