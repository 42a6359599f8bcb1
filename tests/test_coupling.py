import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import coupling  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "coupling.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def table(path):
    return {(a, b): farads for pairs in coupling.groups(path).values() for a, b, farads in pairs}


def test_known_answer():
    found = table(CASES / "coupling_core.spice")
    assert found[("node0", "node1")] == pytest.approx(2.0)
    assert found[("node0", "xch2_node")] == pytest.approx(0.25)
    assert found[("node1", "node3")] == pytest.approx(3.2)
    assert found[("xch2_node", "node3")] == 0.0
    assert found[("node0", "drain")] == pytest.approx(0.9)
    assert found[("node3", "drain")] == pytest.approx(4.5)


def test_input_pairs_keep_their_direction():
    found = table(CASES / "coupling_core.spice")
    assert found[("in0", "node1")] == pytest.approx(0.3)
    assert found[("in1", "node0")] == pytest.approx(0.7)
    assert ("in0", "node0") not in found


def test_worst_against_budget():
    result = run(CASES / "coupling_core.spice")
    assert result.returncode == 1
    assert "worst node1-node3: 3.200 fF, within the 4 fF budget" in result.stdout
    assert "worst node3-drain: 4.500 fF, over the 4 fF budget" in result.stdout
    assert "worst in1-node0: 0.700 fF, within" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_missing_node_fails():
    result = run(CASES / "coupling_no_node.spice")
    assert result.returncode == 2
    assert "no net node3 or xch3_node" in result.stderr


def test_garbled_line_fails():
    with pytest.raises(coupling.NetlistError, match=r"coupling_garbled.spice:4: cannot read the value 'l.5f'"):
        coupling.capacitances(CASES / "coupling_garbled.spice")
    assert run(CASES / "coupling_garbled.spice").returncode == 2
