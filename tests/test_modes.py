import numpy as np
import pytest

from indmux import modes, scan
from indmux.traces import TraceError

RELEASE = 20e-6
LEVEL = 1.3


def write(path, volts_per_nc, current, dark=20e-15, stop=None):
    total = current + dark
    stop = stop or RELEASE + 1.2 * 0.8 / (volts_per_nc * 1e9 * max(total, 1e-13))
    time = np.linspace(0, stop, 4001)
    out = LEVEL + volts_per_nc * 1e9 * total * np.clip(time - RELEASE, 0, None)
    reset = np.where(time < RELEASE, 1.2, 0.0)
    np.savetxt(path, np.column_stack([time, out, time, reset]))


def write_modes(folder, values):
    for index, value in enumerate(values):
        write(folder / f"out_1n_m{index}.txt", value, 1e-9)
        write(folder / f"out_dark_m{index}.txt", value, 0.0, stop=720e-6)


def test_ratios_of_like_modes_are_nominal(tmp_path):
    write_modes(tmp_path, (1600.0, 3200.0, 6400.0))
    values = modes.measure(tmp_path)
    assert values["mid"] == pytest.approx(3200.0, rel=1e-3)
    found = modes.ratios(values)
    assert found["mid_low"][0] == pytest.approx(2.0, rel=1e-3)
    assert max(abs(error) for _, error in found.values()) < 0.1


def test_a_mode_off_by_a_tenth_is_found_in_both_orders():
    low_high = modes.ratios({"low": 1600.0, "mid": 3200.0, "high": 7040.0})
    assert low_high["high_mid"][1] == pytest.approx(10.0, rel=1e-6)
    assert low_high["mid_low"][1] == pytest.approx(0.0, abs=1e-9)
    high_low = modes.ratios({"low": 1760.0, "mid": 3200.0, "high": 6400.0})
    assert high_low["mid_low"][1] == pytest.approx(100 * (3200 / 1760 / 2 - 1), rel=1e-6)
    assert high_low["mid_low"][1] < 0


def test_a_missing_mode_fails(tmp_path):
    write_modes(tmp_path, (1600.0, 3200.0, 6400.0))
    (tmp_path / "out_dark_m2.txt").unlink()
    with pytest.raises(TraceError, match="no such trace"):
        modes.measure(tmp_path)


def write_edge(folder, volts_per_nc, edge, found=None, stop=6.2e-3):
    write(folder / "out_dark.txt", volts_per_nc, 0.0, stop=stop)
    write(folder / "out_1n.txt", volts_per_nc, 1e-9)
    write(folder / "out_edge.txt", volts_per_nc, found if found is not None else edge)


def test_edge_currents_come_back(tmp_path):
    write_edge(tmp_path, 6400.0, 25e-12)
    recovered, error = modes.edge_error(tmp_path, 2)
    assert recovered == pytest.approx(25e-12, rel=2e-3)
    assert error < 0.2
    write_edge(tmp_path, 1600.0, 40e-9, stop=720e-6)
    assert modes.edge_error(tmp_path, 0)[1] < 0.2


def test_an_edge_current_off_by_half_is_a_fifty_percent_error(tmp_path):
    write_edge(tmp_path, 1600.0, 40e-9, found=60e-9, stop=720e-6)
    assert modes.edge_error(tmp_path, 0)[1] == pytest.approx(50, abs=0.5)


def test_the_default_mode_has_no_edge_run(tmp_path):
    write_edge(tmp_path, 3200.0, 1e-9)
    with pytest.raises(TraceError, match="no edge current"):
        modes.edge_error(tmp_path, 1)


def test_edge_bench_without_a_mode_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    monkeypatch.setattr("sys.argv", ["modes", "edge"])
    assert modes.main() == 1
    assert "names no gain mode" in capsys.readouterr().err


def test_scan_scale_follows_the_mode():
    assert scan.scale("") == 1.0
    assert scan.scale("0") == 2.0 and scan.scale("2.0") == 0.5
    with pytest.raises(TraceError):
        scan.scale("3")
    with pytest.raises(TraceError):
        scan.scale("low")


def test_a_release_transient_in_both_runs_drops_out(tmp_path):
    def bumped(path, value, current, stop):
        write(path, value, current, stop=stop)
        table = np.loadtxt(path)
        since = np.clip(table[:, 0] - RELEASE, 0, None)
        table[:, 1] += np.where(table[:, 0] > RELEASE, 5e-3 * (1 - np.exp(-since / 3e-6)), 0.0)
        np.savetxt(path, table)
    bumped(tmp_path / "out_1n_m0.txt", 6400.0, 1e-9, None)
    bumped(tmp_path / "out_dark_m0.txt", 6400.0, 0.0, 720e-6)
    lit = modes.read(tmp_path / "out_1n_m0.txt", 2)
    dark = modes.read(tmp_path / "out_dark_m0.txt", 2)
    assert modes.volts_per_nc(lit, dark) == pytest.approx(6400.0, rel=1e-3)


def test_a_short_dark_run_fails(tmp_path):
    write(tmp_path / "lit.txt", 1600.0, 1e-9)
    write(tmp_path / "dark.txt", 1600.0, 0.0, stop=100e-6)
    with pytest.raises(TraceError, match="does not span"):
        modes.volts_per_nc(modes.read(tmp_path / "lit.txt", 2), modes.read(tmp_path / "dark.txt", 2))
