import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from indmux import model  # noqa: E402
import model_records  # noqa: E402


def sweep(out_az=1.3, gain=40.0, out_max=3.0, sharpness=4.0, v_az=0.64, gain_rise=0.0, gain_rise2=0.0):
    node = np.arange(v_az - 0.15, v_az + 0.005, 0.5e-3)
    rise = model.expanded(v_az - node, gain, gain_rise, gain_rise2, -0.005, (0.75 + model.DEPTH_MARGIN) / gain)
    out = out_az + model.limited(rise, out_max - out_az, sharpness)
    return node, out


def test_static_fit_known_answer():
    node, out = sweep()
    fitted = model.fit_static(node, out, 0.64)
    assert fitted["out_az"] == pytest.approx(1.3, abs=2e-3)
    assert fitted["gain"] == pytest.approx(40.0, rel=0.01)
    assert fitted["out_max"] == pytest.approx(3.0, abs=0.02)
    assert fitted["sharpness"] == pytest.approx(4.0, rel=0.1)
    assert abs(fitted["gain_rise"]) < 0.3


def test_static_fit_follows_a_gain_that_rises_with_depth():
    # a gain that rises 3% over the 21 mV that the window spans at 40, with a gentle bend beyond
    node, out = sweep(gain_rise=1.0, gain_rise2=-8.0, sharpness=8.0)
    fitted = model.fit_static(node, out, 0.64)
    assert fitted["gain"] == pytest.approx(40.0, rel=0.01)
    depth = np.linspace(0.0, 0.75 / 40.0, 50)
    truth = model.expanded(depth, 40.0, 1.0, -8.0, -0.005, fitted["depth_high"])
    found = model.expanded(depth, fitted["gain"], fitted["gain_rise"], fitted["gain_rise2"],
                           fitted["depth_low"], fitted["depth_high"])
    assert np.abs(found - truth).max() < 1e-3


def test_expansion_continues_straight_beyond_its_span():
    rise = model.expanded([0.05, 0.06, 0.07], 40.0, 2.0, 5.0, -0.005, 0.04)
    assert rise[2] - rise[1] == pytest.approx(rise[1] - rise[0], rel=1e-9)
    edge = 40.0 * (1 + 2 * 2.0 * 0.04 + 3 * 5.0 * 0.04 ** 2)
    assert (rise[1] - rise[0]) / 0.01 == pytest.approx(edge, rel=1e-9)


def test_static_fit_of_a_short_sweep_fails():
    node, out = sweep()
    keep = node > 0.64 - 0.015
    node = np.concatenate([node[keep], [0.5]])
    out = np.concatenate([out[keep], [3.0]])
    with pytest.raises(model.ModelError, match="does not reach"):
        model.fit_static(node, out, 0.64)


def test_limit_keeps_the_gain_at_the_auto_zeroed_level():
    rise = model.limited([-1e-4, 0.0, 1e-4, 100.0], 2.0, 4.0)
    assert (rise[2] - rise[0]) / 2e-4 == pytest.approx(1.0, rel=1e-6)
    assert rise[1] == 0.0 and rise[3] == pytest.approx(2.0, rel=1e-6)


def test_static_fit_without_a_limit_fails():
    node = np.arange(0.63, 0.645, 0.5e-3)
    with pytest.raises(model.ModelError, match="no limit"):
        model.fit_static(node, 1.3 - 40 * (node - 0.64), 0.64)


def test_capacitance_split_known_answer(tmp_path):
    node, out = sweep()
    np.savetxt(tmp_path / "sweep.txt", np.column_stack([node, node, node, out]))
    op = {"v_az": 0.64, "out_az": 1.3, "drain_az": 0.7, "v_floor": 0.1, "z_reset": 12.5e3}
    ac = {"gain": 40.0, "gain_drain": 40.0, "c_open": 10e-12 + 5e-15 * 41, "c_held": 10e-12 + 5e-15}
    fitted = model.fit(op, ac, tmp_path / "sweep.txt", 3.3)
    assert fitted["c_gd"] == pytest.approx(5e-15, rel=1e-6)
    assert fitted["c_node"] == pytest.approx(10e-12, rel=1e-6)
    assert fitted["g_reset"] == pytest.approx(80e-6, rel=1e-6)
    assert fitted["v_on"] == pytest.approx(1.65)


def test_held_drain_with_more_capacitance_fails(tmp_path):
    node, out = sweep()
    np.savetxt(tmp_path / "sweep.txt", np.column_stack([node, node, node, out]))
    op = {"v_az": 0.64, "out_az": 1.3, "drain_az": 0.7, "v_floor": 0.1, "z_reset": 12.5e3}
    ac = {"gain": 40.0, "gain_drain": 40.0, "c_open": 10e-12, "c_held": 11e-12}
    with pytest.raises(model.ModelError, match="holding drain"):
        model.fit(op, ac, tmp_path / "sweep.txt", 3.3)


def test_printed_values_read_and_missing_fails():
    text = "v_az = 6.401700e-01\nz_reset = 1.281e+04,0.0\nother line\n"
    assert model.printed(text, ["v_az", "z_reset"]) == {"v_az": 0.64017, "z_reset": 12810.0}
    with pytest.raises(model.ModelError, match="no gain"):
        model.printed(text, ["v_az", "gain"])


def test_garbled_value_fails():
    with pytest.raises(model.ModelError, match="unreadable"):
        model.printed("gain = nan-ish\n", ["gain"])


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_card_holds_every_parameter():
    text = model.card({"gain": 41.5, "c_gd": 5.2e-15})
    assert text == ".model channel indmux_channel gain=41.5 c_gd=5.2e-15"


def test_records_need_fitted_parameters(tmp_path):
    with pytest.raises(model.ModelError, match="no fitted parameters"):
        model_records.parameters(tmp_path, "tt")
    folder = tmp_path / "tt/spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps({"gain": 40}))
    with pytest.raises(model.ModelError, match="no v_az"):
        model_records.parameters(tmp_path, "tt")


def test_scan_sequence_covers_every_channel_and_round():
    _, starts, expected, length = model_records.scan_sources(3.3)
    assert len(starts) == 4 * model_records.SCAN_ROUNDS
    assert starts == sorted(starts) and starts[-1] < length
    # the currents rotate, so channel 0 sees every level over four rounds
    assert sorted(expected[0:16:4]) == sorted(model_records.SCAN_LEVELS)


def test_recovery_known_answer(tmp_path):
    # a clean 3200 V/nC channel with a 1 pA dark slope: every current comes back within 0.1 %
    for name, current in list(model_records.CURRENTS.items()):
        for run, amps in ((name, current), (f"dark_{name}", 0.0)):
            time = np.linspace(0, model_records.span(current), 4001)
            slope = 3200e9 * (amps + 1e-12)
            out = 1.3 + np.where(time > model_records.RELEASE, slope * (time - model_records.RELEASE), 0)
            reset = np.where(time < model_records.RELEASE, 3.3, 0.0)
            np.savetxt(tmp_path / f"out_{run}.txt", np.column_stack([time, out, time, reset]))
    errors, _ = model_records.recovery(tmp_path)
    assert max(errors.values()) < 0.1
    (tmp_path / "out_dark_3n.txt").write_text("0 1 0\n")
    with pytest.raises(model.TraceError):
        model_records.recovery(tmp_path)
