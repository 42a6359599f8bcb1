import numpy as np
import pytest

from indmux import crosstalk
from indmux.traces import TraceError


def run(shift=0.0, stop=600e-6):
    time = np.linspace(0, stop, 6001)
    out = 1.3 + np.clip(time - 20e-6, 0, None) * 2e3 + shift * np.clip(time - 20e-6, 0, None) / stop
    reset = np.where(time < 20e-6, 1.2, 0.0)
    return time, [out, reset]


def test_known_shift():
    # the window ends 375 us after release, where the extra rise is 7 mV, 1% of 0.7 V
    stepped = run(shift=7e-3 * 600 / 375)
    assert crosstalk.shift_pct(run(), stepped) == pytest.approx(1.0, rel=2e-3)


def test_shift_scales_and_ignores_sign():
    base = run()
    up = crosstalk.shift_pct(base, run(shift=0.01))
    down = crosstalk.shift_pct(base, run(shift=-0.01))
    assert up == pytest.approx(down)
    assert crosstalk.shift_pct(base, run(shift=0.02)) == pytest.approx(2 * up, rel=1e-6)


def test_a_short_stepped_run_fails():
    with pytest.raises(TraceError):
        crosstalk.shift_pct(run(), run(stop=100e-6))


def test_missing_traces_fail(tmp_path):
    with pytest.raises(TraceError, match="no such trace"):
        crosstalk.measure(tmp_path)
