import shutil
from pathlib import Path

import numpy as np
import pytest

from indmux import drift
from indmux.traces import TraceError

CASES = Path(__file__).resolve().parent / "cases" / "drift"
RELEASE = 20e-6
LEVEL = 1.3


def write(path, volts_per_coulomb, current, stop):
    time = np.linspace(0, stop, 4001)
    out = LEVEL + volts_per_coulomb * current * np.clip(time - RELEASE, 0, None)
    reset = np.where(time < RELEASE, 1.2, 0.0)
    np.savetxt(path, np.column_stack([time, out, time, reset]))


def write_run(folder, gains, dark_currents, log="run.log"):
    """Traces of a channel whose 1 nA run carries 1 nA plus the dark current, at each temperature."""
    shutil.copy(CASES / log, folder / "run.log")
    for temperature, gain in gains.items():
        dark = dark_currents.get(temperature, 20e-15)
        write(folder / f"out_1n_{temperature}c.txt", gain, 1e-9 + dark, 600e-6)
        write(folder / f"out_dark_{temperature}c.txt", gain, dark, 11e-3)


GAINS = {-40: 3.48e12, 27: 3.2e12, 85: 2.88e12, 125: 2.64e12}


def test_known_volts_per_charge_and_drift(tmp_path):
    write_run(tmp_path, GAINS, {125: 97e-12})
    found = drift.measure(tmp_path)
    for temperature, gain in GAINS.items():
        assert found[temperature][0] == pytest.approx(gain, rel=1e-3)
    assert found[125][2] == "window"
    assert found[27][2] == "fit"
    worst, shift = drift.drift_pct({temperature: values[0] for temperature, values in found.items()})
    assert worst == 125
    assert shift == pytest.approx(17.5, abs=0.05)


def test_dark_current_is_subtracted(tmp_path):
    # without the subtraction 97 pA would raise volts per charge at 125 C by 9.7%
    gains = dict.fromkeys(GAINS, 3.2e12)
    write_run(tmp_path, gains, {85: 10e-12, 125: 97e-12})
    found = drift.measure(tmp_path)
    assert drift.drift_pct({temperature: values[0] for temperature, values in found.items()})[1] < 0.05


def test_worst_temperature_in_either_order():
    assert drift.drift_pct({27: 1.0, -40: 1.1, 125: 0.95}) == (-40, pytest.approx(10.0))
    assert drift.drift_pct({27: 1.0, -40: 0.95, 125: 1.1}) == (125, pytest.approx(10.0))
    with pytest.raises(TraceError, match="reference"):
        drift.drift_pct({-40: 1.0, 125: 1.1})


def test_a_lit_run_slower_than_its_dark_run_fails(tmp_path):
    write_run(tmp_path, GAINS, {})
    write(tmp_path / "out_dark_85c.txt", 2.88e12, 2e-9, 11e-3)
    with pytest.raises(TraceError, match="not positive"):
        drift.measure(tmp_path)


@pytest.mark.parametrize("log", ["run_without_85.log", "run_at_corner.log", "run_garbled.log"])
def test_a_missing_or_wrong_analysis_temperature_fails(tmp_path, log):
    write_run(tmp_path, GAINS, {}, log=log)
    with pytest.raises(TraceError):
        drift.measure(tmp_path)


def test_missing_log_or_trace_fails(tmp_path):
    with pytest.raises(TraceError, match="no such log"):
        drift.measure(tmp_path)
    write_run(tmp_path, GAINS, {})
    (tmp_path / "out_dark_-40c.txt").unlink()
    with pytest.raises(TraceError, match="no such trace"):
        drift.measure(tmp_path)


def test_a_garbled_trace_fails(tmp_path):
    write_run(tmp_path, GAINS, {})
    (tmp_path / "out_1n_27c.txt").write_text("0 1.3 0 1.2\n1e-6 nope 1e-6 1.2\n")
    with pytest.raises(TraceError):
        drift.measure(tmp_path)
