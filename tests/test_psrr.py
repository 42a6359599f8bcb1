import numpy as np
import pytest

from indmux import psrr
from indmux.traces import TraceError

RELEASE = 20e-6
LEVEL = 1.3
SLOPE = 4e3
# the window runs from 32.5 us to 207.5 us, so its middle is at 120 us
MIDDLE = 120e-6


def run(supply=3.3, step=0.0, step_time=MIDDLE, settled=0.0, jump=0.0, decay=2e-6, stop=570e-6):
    time = np.linspace(0, stop, 11401)
    after = np.clip(time - step_time, 0, None)
    edge = np.clip(after / 1e-6, 0, 1)
    out = LEVEL + SLOPE * np.clip(time - RELEASE, 0, None)
    out += edge * (settled + jump * np.exp(-after / decay))
    reset = np.where(time < RELEASE, 1.2, 0.0)
    return time, [out, reset, supply + step * edge]


def bumps(first, second):
    """A stepped run whose OUT carries two 1 us gaussian bumps, 5 us and 15 us after the step."""
    time, (out, reset, supply) = run(step=0.1)
    for amplitude, delay in ((first, 5e-6), (second, 15e-6)):
        out = out + amplitude * np.exp(-(((time - MIDDLE - delay) / 1e-6) ** 2))
    return time, [out, reset, supply]


def settle_after_bump(amplitude, delay):
    # the bump falls to 1 mV at delay + sqrt(ln(amplitude / 1 mV)) us, and the step is read mid-edge
    return delay + 1e-6 * np.sqrt(np.log(abs(amplitude) / 1e-3)) - 0.5e-6


def test_known_shift_and_jump():
    settled, jump, _, step_time, size = psrr.shift(run(), run(step=0.1, settled=7e-3, jump=50e-3))
    assert settled == pytest.approx(7e-3, abs=1e-5)
    assert 100 * abs(settled) / psrr.SWING == pytest.approx(1.0, abs=2e-3)
    # the excursion peaks where the 1 us edge ends
    assert jump == pytest.approx(7e-3 + 50e-3 * np.exp(-0.5), abs=5e-4)
    assert step_time == pytest.approx(MIDDLE + 0.5e-6, abs=0.1e-6)
    assert size == pytest.approx(0.1)


def test_a_downward_step_at_high_supply():
    settled, jump, _, _, size = psrr.shift(run(supply=3.6), run(supply=3.6, step=-0.1, settled=-3.5e-3, jump=-20e-3))
    assert size == pytest.approx(-0.1)
    assert settled == pytest.approx(-3.5e-3, abs=1e-5)
    assert jump == pytest.approx(-3.5e-3 - 20e-3 * np.exp(-0.5), abs=5e-4)


def test_the_jump_is_the_larger_excursion_in_either_order():
    assert psrr.shift(run(), bumps(40e-3, -60e-3))[1] == pytest.approx(-60e-3, rel=1e-3)
    assert psrr.shift(run(), bumps(-40e-3, 60e-3))[1] == pytest.approx(60e-3, rel=1e-3)
    assert psrr.shift(run(), bumps(60e-3, -40e-3))[1] == pytest.approx(60e-3, rel=1e-3)


def test_known_settling_time_of_an_exponential():
    # 50 mV decaying with 5 us falls to 1 mV at 5 ln(50) us after the edge starts
    expected = 5e-6 * np.log(50) - 0.5e-6
    for sign in (1, -1):
        stepped = run(step=0.1, settled=sign * 7e-3, jump=sign * 50e-3, decay=5e-6)
        settle = psrr.shift(run(), stepped)[2]
        assert settle == pytest.approx(expected, abs=0.05e-6)
    assert psrr.shift(run(), run(step=0.1, jump=50e-3, decay=2e-6))[2] == pytest.approx(
        2e-6 * np.log(50) - 0.5e-6, abs=0.05e-6)


def test_settling_waits_for_the_last_excursion_in_either_order():
    assert psrr.shift(run(), bumps(40e-3, 3e-3))[2] == pytest.approx(settle_after_bump(3e-3, 15e-6), abs=0.05e-6)
    assert psrr.shift(run(), bumps(3e-3, -40e-3))[2] == pytest.approx(settle_after_bump(40e-3, 15e-6), abs=0.05e-6)


def test_a_difference_inside_the_band_settles_at_once():
    assert psrr.shift(run(), run(step=0.1, settled=0.5e-3, jump=0.4e-3))[2] == 0.0


def test_a_difference_that_never_settles_fails():
    time, (out, reset, supply) = run(step=0.1)
    drifting = out + 200 * np.clip(time - MIDDLE, 0, None)
    with pytest.raises(TraceError, match="settled shift"):
        psrr.shift(run(), (time, [drifting, reset, supply]))
    with pytest.raises(TraceError, match="settled shift"):
        psrr.shift(run(), run(step=0.1, jump=50e-3, decay=200e-6))


def test_a_step_outside_the_middle_of_the_window_fails():
    with pytest.raises(TraceError, match="outside the middle"):
        psrr.shift(run(), run(step=0.1, step_time=40e-6))
    with pytest.raises(TraceError, match="outside the middle"):
        psrr.shift(run(), run(step=0.1, step_time=300e-6))


def test_a_flat_run_with_a_step_or_a_stepped_run_without_one_fails():
    with pytest.raises(TraceError, match="without the step"):
        psrr.shift(run(step=0.1), run(step=0.1))
    with pytest.raises(TraceError, match="holds no step"):
        psrr.shift(run(), run())


def test_missing_or_garbled_traces_fail(tmp_path):
    with pytest.raises(TraceError, match="no such trace"):
        psrr.measure(tmp_path)
    time, columns = run()
    np.savetxt(tmp_path / "out_flat.txt", np.column_stack([time, columns[0], time, columns[1], time, columns[2]]))
    np.savetxt(tmp_path / "out_step.txt", np.column_stack([time, columns[0], time, columns[1]]))
    with pytest.raises(TraceError, match="expected 6 columns"):
        psrr.measure(tmp_path)
