import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plot_psrr  # noqa: E402
from indmux.traces import TraceError  # noqa: E402


def write(run, low=1.0, high=10e6, points=141):
    folder = run / "spec" / "psrr_ac" / "tt"
    folder.mkdir(parents=True)
    frequency = np.geomspace(low, high, points)
    np.savetxt(folder / "psrr_ac.txt", np.column_stack([frequency, -24.3 + 10 * np.log10(1 + (frequency / 1e5) ** 2)]))
    return folder / "psrr_ac.txt"


def test_known_sweep_is_read_and_drawn(tmp_path):
    write(tmp_path / "run")
    frequency, gain = plot_psrr.supply_gain(tmp_path / "run")
    assert frequency[0] == pytest.approx(1.0) and frequency[-1] == pytest.approx(10e6)
    assert gain[0] == pytest.approx(-24.3, abs=1e-6)
    assert np.interp(5, np.log10(frequency), gain) == pytest.approx(-24.3 + 10 * np.log10(2), abs=0.05)
    plot_psrr.plot(tmp_path / "run", tmp_path / "psrr.png")
    assert (tmp_path / "psrr.png").stat().st_size > 1000


def test_a_short_sweep_fails(tmp_path):
    write(tmp_path / "run", high=1e6)
    with pytest.raises(TraceError, match="not 1 Hz to 1e"):
        plot_psrr.supply_gain(tmp_path / "run")


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(TraceError, match="no such trace"):
        plot_psrr.supply_gain(tmp_path / "run")
    write(tmp_path / "run").write_text("1 -24\n10 nan\n")
    with pytest.raises(TraceError, match="finite"):
        plot_psrr.supply_gain(tmp_path / "run")
