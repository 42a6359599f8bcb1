import numpy as np
import pytest

from indmux import oxide

NETLIST = """\
.subckt pair a b gate vdd vss
xn a gate mid vss sg13_hv_nmos w=1u l=0.6u ng=1
xp mid gate b vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; comment
.ends pair
.subckt top x y g vdd vss
xone x y g vdd vss pair
xlv x g vdd vss sg13g2_inv_1
xtwo y
+ x g vdd vss pair
.ends top
"""


def raw_file(path, names, table):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def test_flatten_names_nets_as_ngspice_does(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    subcircuits = oxide.read_subcircuits([tmp_path / "cells.spice"])
    devices = oxide.flatten(subcircuits, "top", "xdut", ["in", "out", "xdut.g", "vdd", "0"])
    assert [device[0] for device in devices] == ["xdut.xone.xn", "xdut.xone.xp", "xdut.xtwo.xn", "xdut.xtwo.xp"]
    assert devices[0] == ("xdut.xone.xn", "nmos", "in", "xdut.g", "xdut.xone.mid", "0", 1.0, 0.6)
    assert devices[3] == ("xdut.xtwo.xp", "pmos", "xdut.xtwo.mid", "xdut.g", "in", "vdd", 2.0, 0.5)


def test_a_wrong_port_count_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    subcircuits = oxide.read_subcircuits([tmp_path / "cells.spice"])
    with pytest.raises(oxide.OxideError):
        oxide.flatten(subcircuits, "top", "xdut", ["in", "out"])


def stress_of(tmp_path, devices, waves, length=1001):
    time = np.linspace(0, 1e-6, length)
    names = ["time"] + [f"v({node})" for node in waves]
    columns = [time] + [np.broadcast_to(np.asarray(wave, float), time.shape) for wave in waves.values()]
    raw_file(tmp_path / "run.raw", names, np.column_stack(columns))
    return oxide.stress(devices, *oxide.read_raw(tmp_path / "run.raw"))


def levels(**given):
    return {pair: given.get(pair.replace("-", "_"), 0.0) for pair, *_ in oxide.PAIRS}


def test_stress_takes_held_levels_and_reports_the_peak(tmp_path):
    time = np.linspace(0, 1e-6, 1001)
    gate = np.where((time > 0.2e-6) & (time < 0.6e-6), 3.6, 0.0)
    source = np.where((time > 0.3e-6) & (time < 0.4e-6), -0.4, 0.0)
    source[700] = -1.0
    drain = np.full_like(time, 1.0)
    devices = [("m1", "nmos", "d", "g", "s", "0", 1.0, 0.6), ("m2", "nmos", "d", "g", "0", "gnd", 1.0, 0.6)]
    rows = stress_of(tmp_path, devices, {"g": gate, "s": source, "d": drain})
    first, second = rows[0][4], rows[1][4]
    assert list(first) == [pair for pair, *_ in oxide.PAIRS]
    assert first["gate-source"] == pytest.approx(4.0, abs=1e-9)
    assert first["drain-source"] == pytest.approx(1.4, abs=1e-3)
    assert first["gate-bulk"] == pytest.approx(3.6, abs=1e-9)
    assert first["drain-bulk"] == pytest.approx(1.0, abs=1e-9)
    assert first["source-bulk"] == pytest.approx(0.4, abs=1e-9)
    assert rows[0][5] == pytest.approx(4.0, abs=1e-9)
    assert second["gate-source"] == pytest.approx(3.6, abs=1e-9)
    assert second["gate-drain"] == pytest.approx(2.6, abs=1e-9)
    assert second["source-bulk"] == 0.0
    # the one-sample spike of 2 V from drain to source is shorter than the hold time
    assert first["drain-source"] < 1.5


def test_drain_to_bulk_alone_above_avdd_fails(tmp_path):
    devices = [("m1", "nmos", "d", "g", "s", "xdut.well", 1.0, 0.6)]
    rows = stress_of(tmp_path, devices, {"d": 3.2, "g": 1.5, "s": 0.4, "xdut.well": -0.6})
    assert rows[0][4] == pytest.approx(levels(gate_source=1.1, gate_drain=1.7, gate_bulk=2.1, drain_source=2.8,
                                              drain_bulk=3.8, source_bulk=1.0), abs=1e-9)
    assert oxide.judge(rows[0], 3.6) == ["drain-bulk 3.800 V above avdd 3.6 V"]


def test_drain_to_source_alone_above_avdd_fails(tmp_path):
    devices = [("xmclamp", "nmos", "avdd", "g", "in3", "0", 0.5, 4.0)]
    rows = stress_of(tmp_path, devices, {"avdd": 3.6, "g": 1.0, "in3": -0.47})
    assert rows[0][4] == pytest.approx(levels(gate_source=1.47, gate_drain=2.6, gate_bulk=1.0, drain_source=4.07,
                                              drain_bulk=3.6, source_bulk=0.47), abs=1e-9)
    assert oxide.judge(rows[0], 3.6) == ["drain-source 4.070 V above avdd 3.6 V"]


def test_a_device_within_avdd_passes(tmp_path):
    devices = [("xmp", "pmos", "0", "0", "avdd", "avdd", 1.0, 0.5)]
    rows = stress_of(tmp_path, devices, {"avdd": 3.6})
    assert max(rows[0][4].values()) == pytest.approx(3.6, abs=1e-9)
    assert oxide.judge(rows[0], 3.6) == []


def test_judge_flags_short_channels_and_every_pair_above_avdd():
    assert oxide.judge(("m", "nmos", 1.0, 0.6, levels(gate_source=3.5, drain_bulk=3.604), 3.6), 3.6) == []
    assert "l 0.5 um" in oxide.judge(("m", "nmos", 1.0, 0.5, levels(source_bulk=3.4), 3.6), 3.6)[0]
    assert oxide.judge(("m", "nmos", 1.0, 0.5, levels(source_bulk=3.3), 3.3), 3.6) == []
    assert oxide.judge(("m", "pmos", 1.0, 0.5, levels(gate_drain=3.5), 3.6), 3.6) == []
    for pair, *_ in oxide.PAIRS:
        row = ("m", "pmos", 1.0, 0.5, levels(**{pair.replace("-", "_"): 3.606}), 3.606)
        assert oxide.judge(row, 3.6) == [f"{pair} 3.606 V above avdd 3.6 V"]
    both = oxide.judge(("m", "nmos", 1.0, 0.5, levels(gate_bulk=3.7, drain_source=4.0), 4.0), 3.6)
    assert both == ["l 0.5 um under 0.6 um", "gate-bulk 3.700 V above avdd 3.6 V", "drain-source 4.000 V above avdd 3.6 V"]
    assert oxide.judge(("m", "nmos", 1.0, 0.6, levels(drain_source=3.7), 3.7), 3.3) == ["drain-source 3.700 V above avdd 3.3 V"]


def test_worst_picks_the_highest_pair_in_either_order():
    low = ("m1", "nmos", 1.0, 0.6, levels(gate_source=3.2, drain_bulk=3.9), 3.9)
    high = ("m2", "nmos", 1.0, 0.6, levels(gate_drain=4.1, source_bulk=3.0), 4.1)
    assert oxide.worst([low, high]) == ("m2", "gate-drain", 4.1)
    assert oxide.worst([high, low]) == ("m2", "gate-drain", 4.1)
    swapped = ("m3", "nmos", 1.0, 0.6, levels(gate_source=3.9, drain_bulk=3.2), 3.9)
    assert oxide.worst([low])[1:] == ("drain-bulk", 3.9)
    assert oxide.worst([swapped])[1:] == ("gate-source", 3.9)
    with pytest.raises(oxide.OxideError):
        oxide.worst([])


def test_a_bulk_missing_from_the_waveform_fails(tmp_path):
    devices = [("m1", "nmos", "d", "g", "s", "xdut.well", 1.0, 0.6)]
    with pytest.raises(oxide.OxideError, match="xdut.well"):
        stress_of(tmp_path, devices, {"d": 1.0, "g": 1.0, "s": 0.0})


def test_missing_nodes_and_files_fail(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    raw_file(tmp_path / "run.raw", ["time", "v(g)"], np.column_stack([time, time]))
    names, table = oxide.read_raw(tmp_path / "run.raw")
    with pytest.raises(oxide.OxideError):
        oxide.stress([("m1", "nmos", "d", "g", "s", "0", 1.0, 0.6)], names, table)
    with pytest.raises(oxide.OxideError):
        oxide.read_raw(tmp_path / "absent.raw")
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\n")
    with pytest.raises(oxide.OxideError):
        oxide.read_raw(tmp_path / "garbled.raw")
    with pytest.raises(oxide.OxideError):
        oxide.read_subcircuits([tmp_path / "absent.spice"])
