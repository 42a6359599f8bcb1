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


def test_stress_takes_held_levels_and_reports_the_peak(tmp_path):
    time = np.linspace(0, 1e-6, 1001)
    gate = np.where((time > 0.2e-6) & (time < 0.6e-6), 3.6, 0.0)
    source = np.where((time > 0.3e-6) & (time < 0.4e-6), -0.4, 0.0)
    source[700] = -1.0
    drain = np.full_like(time, 1.0)
    raw_file(tmp_path / "run.raw", ["time", "v(g)", "v(s)", "v(d)"], np.column_stack([time, gate, source, drain]))
    names, table = oxide.read_raw(tmp_path / "run.raw")
    devices = [("m1", "nmos", "d", "g", "s", "0", 1.0, 0.6), ("m2", "nmos", "d", "g", "0", "0", 1.0, 0.6)]
    rows = oxide.stress(devices, names, table)
    assert rows[0][4] == pytest.approx(4.0, abs=1e-9)
    assert rows[0][6] == pytest.approx(1.4, abs=1e-3)
    assert rows[0][7] == pytest.approx(4.0, abs=1e-9)
    assert rows[1][4] == pytest.approx(3.6, abs=1e-9)
    assert rows[1][5] == pytest.approx(2.6, abs=1e-9)
    # the one-sample spike of 2 V from drain to source is shorter than the hold time
    assert rows[0][6] < 1.5


def test_judge_flags_short_channels_and_oxide_above_avdd():
    assert oxide.judge(("m", "nmos", 1.0, 0.6, 3.5, 3.4, 3.0, 3.6), 3.6) == []
    assert "l 0.5 um" in oxide.judge(("m", "nmos", 1.0, 0.5, 3.5, 3.4, 3.0, 3.6), 3.6)[0]
    assert oxide.judge(("m", "pmos", 1.0, 0.5, 3.5, 3.4, 3.0, 3.6), 3.6) == []
    assert "above avdd" in oxide.judge(("m", "pmos", 1.0, 0.5, 3.0, 3.7, 3.0, 3.7), 3.6)[0]
    assert "above avdd" in oxide.judge(("m", "pmos", 1.0, 0.5, 3.7, 3.0, 3.0, 3.7), 3.6)[0]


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
