import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plot_datasheet  # noqa: E402
import plot_function  # noqa: E402
from plot_datasheet import RunError  # noqa: E402
from indmux.traces import TraceError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"
LIMITS = CASES / "limits.toml"


# gain

def test_gain_reads_every_temperature_of_one_corner():
    corner, gains = plot_datasheet.read_gain(CASES / "gain_tt" / "spec" / "values.csv")
    assert corner == "tt"
    assert list(gains) == [-40, 0, 27, 85, 125]
    assert gains[-40] == pytest.approx(33.13119, abs=1e-4)
    assert gains[125] == pytest.approx(30.64896, abs=1e-4)


def test_a_missing_temperature_fails():
    with pytest.raises(RunError, match="no gain at 85"):
        plot_datasheet.read_gain(CASES / "gain_missing.csv")


@pytest.mark.parametrize("name", ["gain_garbled.csv", "gain_short.csv", "no_such_values.csv"])
def test_a_garbled_or_missing_table_fails(name):
    with pytest.raises(RunError):
        plot_datasheet.read_gain(CASES / name)


def test_a_temperature_not_asked_for_fails():
    with pytest.raises(RunError, match="not asked for"):
        plot_datasheet.read_gain(CASES / "gain_tt" / "spec" / "values.csv", temperatures=(-40, 0, 27, 85))


def test_gain_band_is_the_specification_row():
    assert plot_datasheet.gain_band(LIMITS) == (24, 40)


@pytest.mark.parametrize("name", ["none.toml", "reversed.toml", "no_max.toml"])
def test_a_missing_or_garbled_gain_row_fails(name):
    with pytest.raises(RunError):
        plot_datasheet.gain_band(CASES / "gain_rows" / name)


def test_the_gain_plot_shades_the_band(tmp_path):
    plot_datasheet.plot_gain([CASES / "gain_tt"], tmp_path / "gain.png", LIMITS)
    import matplotlib.pyplot as plt

    axis = plt.gcf().axes[0]
    band = [patch for patch in axis.patches if patch.get_label().startswith("specification")]
    assert len(band) == 1
    corners = band[0].get_path().transformed(band[0].get_patch_transform()).vertices
    low, high = corners[:, 1].min(), corners[:, 1].max()
    assert (low, high) == pytest.approx((24, 40))
    plt.close("all")


def test_corner_label_gives_process_and_supply():
    assert plot_datasheet.corner_label("slow_cold", LIMITS) == "ss, 3.0 V"
    assert plot_datasheet.corner_label("tt", LIMITS) == "tt, 3.3 V"
    with pytest.raises(RunError):
        plot_datasheet.corner_label("fast_hot", LIMITS)


# recovery

def test_recovery_times_start_at_the_release_of_reset():
    traces = plot_datasheet.recovery_traces(CASES / "recovery_tt" / "spec" / "recovery" / "tt")
    assert list(traces) == ["100p", "1n", "10n"]
    after, out, level, (start, stop) = traces["1n"]
    assert level == pytest.approx(1.3, abs=1e-6)
    assert after[0] == pytest.approx(-10.001e-6, rel=1e-6)
    # 3200 V/s crosses 0.05 V and 0.75 V at 15.625 us and 234.375 us after 10 us
    assert start == pytest.approx(15.624e-6, rel=1e-4)
    assert stop == pytest.approx(234.374e-6, rel=1e-4)
    assert traces["10n"][3][1] == pytest.approx(23.4365e-6, rel=1e-4)


def test_recovery_fails_on_a_missing_or_garbled_trace():
    with pytest.raises(TraceError, match="no such trace"):
        plot_datasheet.recovery_traces(CASES)
    with pytest.raises(TraceError, match="not a wrdata table"):
        plot_datasheet.recovery_traces(CASES / "recovery_garbled" / "spec" / "recovery" / "tt")


# wake

def test_wake_reads_the_printed_settle_time_and_level():
    log = CASES / "wake_tt" / "spec" / "wake" / "tt" / "run.log"
    assert plot_datasheet.printed(log, "settle_us") == pytest.approx(9.0411, abs=1e-4)
    assert plot_datasheet.printed(log, "final_v") == pytest.approx(1.297071, abs=1e-6)


@pytest.mark.parametrize("name", ["wake_garbled.log", "wake_twice.log", "no_such_run.log"])
def test_a_garbled_missing_or_doubled_settle_time_fails(name):
    with pytest.raises(RunError):
        plot_datasheet.printed(CASES / name, "settle_us")


def test_a_figure_the_log_never_prints_fails():
    with pytest.raises(RunError, match="prints no wake_ms"):
        plot_datasheet.printed(CASES / "wake_garbled.log", "wake_ms")


def test_wake_times_start_at_the_release_of_pd():
    after, out, node = plot_datasheet.wake_traces(CASES / "wake_tt" / "spec" / "wake" / "tt")
    assert after[-1] == pytest.approx(9.999e-6, rel=1e-6)
    assert out[-1] == pytest.approx(1.297)
    assert node[-1] == pytest.approx(0.64)


# function

def test_function_puts_out_and_busy_on_their_own_axes(tmp_path):
    figure = plot_function.plot_function(CASES / "function_tt", tmp_path / "function.png")
    top, bottom = figure.axes
    assert top.get_ylabel() == "OUT (V)"
    assert bottom.get_ylabel() == "busy (V)"
    assert list(top.lines[0].get_ydata()) == pytest.approx([3.3, 1.3, 1.3, 1.3, 1.9, 2.5, 3.2])
    assert max(bottom.lines[0].get_ydata()) == pytest.approx(1.2)
    assert bottom.lines[0].get_xdata()[-1] == pytest.approx(700)
    assert "--out " + str(CASES / "function_tt") in top.get_title()
    assert (tmp_path / "function.png").stat().st_size > 1000


@pytest.mark.parametrize("run", ["function_garbled", "no_such_run"])
def test_function_fails_on_a_missing_or_garbled_trace(tmp_path, run):
    with pytest.raises(TraceError):
        plot_function.plot_function(CASES / run, tmp_path / "function.png")


# whole plots from the cases

def test_every_plot_is_written(tmp_path):
    plot_datasheet.plot_recovery(CASES / "recovery_tt", tmp_path / "recovery.png")
    plot_datasheet.plot_gain([CASES / "gain_tt"], tmp_path / "gain.png", LIMITS)
    plot_datasheet.plot_wake(CASES / "wake_tt", tmp_path / "wake.png")
    for name in ("recovery", "gain", "wake"):
        assert (tmp_path / f"{name}.png").stat().st_size > 1000


def test_gain_of_each_mode_is_read_by_its_row():
    corner, low = plot_datasheet.read_gain(CASES / "gain_tt" / "spec" / "values.csv", name="gain_low")
    _, default = plot_datasheet.read_gain(CASES / "gain_tt" / "spec" / "values.csv")
    assert corner == "tt"
    assert default[27] - low[27] == pytest.approx(6.02, abs=1e-6)
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.read_gain(CASES / "gain_tt" / "spec" / "values.csv", name="gain_mid")
