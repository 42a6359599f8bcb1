import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import klayout.db as db  # noqa: E402
import rules  # noqa: E402

METAL1 = rules.METALS["Metal1"]
METAL2 = rules.METALS["Metal2"]
METAL3 = rules.METALS["Metal3"]
TOPMETAL2 = rules.METALS["TopMetal2"]


def draw(folder, shapes, name="indmux_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def layout(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def tie(*box):
    return {rules.ACTIV: [box], rules.PSD: [box]}


def nplus(*box):
    return {rules.ACTIV: [box]}


def nwell(*box):
    return {rules.NWELL: [box]}


def metal(layer, *boxes):
    return {layer: list(boxes)}


# a passing tie and a plain Metal1 line, so that each check has something to measure
SUBSTRATE = layout(tie(-60, -60, -58, -58), nplus(-57, -60, -55, -58))
WIRE = metal(METAL1, (-60, -50, -50, -49.8))


def rules_on(folder, *groups):
    return rules.check(draw(folder, layout(*groups)))


def names(result):
    return sorted(violation[0] for violation in result.violations)


# latch-up tie distance

@pytest.mark.parametrize("far_edge, failures", [(21, 0), (23, 1)])
def test_tie_distance_across(tmp_path, far_edge, failures):
    result = rules_on(tmp_path, WIRE, tie(0, 0, 2, 2), nplus(far_edge - 9, 0.5, far_edge, 1.5))
    assert result.farthest[0] == pytest.approx(far_edge, abs=0.002)
    assert result.farthest[2] == pytest.approx(far_edge - 2, abs=0.002)
    assert names(result) == ["LU.b"] * failures
    if failures:
        assert result.violations[0][3] == pytest.approx(21.0, abs=0.002)


def test_tie_in_nwell_does_not_count(tmp_path):
    result = rules_on(tmp_path, WIRE, tie(0, 0, 2, 2), nplus(14, 0.5, 23, 1.5),
                      tie(28, 0, 30, 2), nwell(27, -1, 31, 3))
    assert names(result) == ["LU.b"]
    assert result.farthest[2] == pytest.approx(21.0, abs=0.002)


def test_nplus_in_nwell_is_not_flagged(tmp_path):
    result = rules_on(tmp_path, WIRE, tie(0, 0, 2, 2), nplus(12, 0.5, 21, 1.5),
                      nplus(100, 0, 102, 2), nwell(99, -1, 103, 3))
    assert names(result) == []
    assert result.farthest[2] == pytest.approx(19.0, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_area_in_either_order(tmp_path, order):
    areas = [nplus(12, 0.5, 17, 1.5), nplus(-20, 0.5, -16, 1.5)][::order]
    result = rules_on(tmp_path, WIRE, tie(0, 0, 2, 2), *areas)
    assert result.farthest[0] == pytest.approx(-20, abs=0.002)
    assert result.farthest[2] == pytest.approx(20.0, abs=0.002)
    assert names(result) == []


@pytest.mark.parametrize("corner, distance", [(15, 18.385), (17, 21.213)])
def test_tie_distance_diagonal(tmp_path, corner, distance):
    result = rules_on(tmp_path, WIRE, tie(0, 0, 2, 2), nplus(corner - 1, corner - 1, corner, corner))
    assert result.farthest[2] == pytest.approx(distance, abs=0.002)
    assert len(result.violations) == (distance > 20)


@pytest.mark.parametrize("gap, failures", [(38, 0), (42, 1)])
def test_tie_distance_between_ties(tmp_path, gap, failures):
    result = rules_on(tmp_path, WIRE, tie(-2, 0, 0, 2), tie(gap, 0, gap + 2, 2), nplus(0, 0.5, gap, 1.5))
    assert result.farthest[0] == pytest.approx(gap / 2, abs=0.01)
    assert result.farthest[2] == pytest.approx(gap / 2, abs=0.002)
    assert names(result) == ["LU.b"] * failures


def test_tie_distance_inside_a_strip(tmp_path):
    result = rules_on(tmp_path, WIRE, tie(0, -2, 10, 0), tie(0, 40.1, 10, 42.1), nplus(2, 19.95, 8, 20.15))
    assert result.farthest[1:] == pytest.approx((20.05, 20.05), abs=0.002)
    assert names(result) == ["LU.b"]


def test_tie_ring(tmp_path):
    ring = layout(tie(-23, -23, 23, -20.5), tie(-23, 20.5, 23, 23),
                  tie(-23, -20.5, -20.5, 20.5), tie(20.5, -20.5, 23, 20.5))
    result = rules_on(tmp_path, WIRE, ring, nplus(-1, -1, 1, 1))
    assert result.farthest[:2] == pytest.approx((0, 0), abs=0.01)
    assert result.farthest[2] == pytest.approx(20.5, abs=0.002)
    assert names(result) == ["LU.b"]


# wide-metal spacing, a wide line at y = 0 and its neighbour above

def pair(layer, wide, narrow, space, run, length=20.0):
    return metal(layer, (0, -wide, length, 0), (1, space, 1 + run, space + narrow))


@pytest.mark.parametrize("space, failures", [(0.225, []), (0.215, ["M1.e"])])
def test_metal1_space(tmp_path, space, failures):
    result = rules_on(tmp_path, SUBSTRATE, pair(METAL1, 0.5, 0.2, space, 3))
    assert names(result) == failures
    for violation in result.violations:
        assert violation[1:] == pytest.approx((2.5, space / 2, space), abs=0.001)


@pytest.mark.parametrize("run, failures", [(1.0, []), (1.05, ["M1.e"])])
def test_metal1_short_run(tmp_path, run, failures):
    result = rules_on(tmp_path, SUBSTRATE, pair(METAL1, 0.5, 0.2, 0.2, run))
    assert names(result) == failures


@pytest.mark.parametrize("width, failures", [(0.30, []), (0.31, ["M1.e"])])
def test_metal1_narrow_lines(tmp_path, width, failures):
    result = rules_on(tmp_path, SUBSTRATE, pair(METAL1, width, width, 0.2, 5))
    assert names(result) == failures


@pytest.mark.parametrize("space, width, failures", [
    (0.245, 0.5, []), (0.235, 0.5, ["M3.e"]), (0.22, 0.39, []), (0.22, 0.40, ["M3.e"]),
])
def test_metal3_space(tmp_path, space, width, failures):
    result = rules_on(tmp_path, SUBSTRATE, pair(METAL3, width, 0.2, space, 3))
    assert names(result) == failures


@pytest.mark.parametrize("space, width, run, failures", [
    (0.605, 10.5, 12, []), (0.595, 10.5, 12, ["M2.f"]), (0.5, 10.0, 12, []),
    (0.5, 10.5, 10.0, []), (0.5, 10.5, 10.05, ["M2.f"]),
])
def test_metal2_wide_space(tmp_path, space, width, run, failures):
    result = rules_on(tmp_path, SUBSTRATE, pair(METAL2, width, 0.2, space, run))
    assert names(result) == failures


@pytest.mark.parametrize("space, width, run, failures", [
    (5.01, 5.5, 55, []), (4.99, 5.5, 55, ["TM2.bR"]), (4.0, 5.0, 55, []), (4.0, 5.5, 50, []),
])
def test_topmetal2_space(tmp_path, space, width, run, failures):
    result = rules_on(tmp_path, SUBSTRATE, pair(TOPMETAL2, width, 2.0, space, run, length=60))
    assert names(result) == failures


def test_topmetal2_inside_ind(tmp_path):
    result = rules_on(tmp_path, SUBSTRATE, pair(TOPMETAL2, 5.5, 2.0, 4.0, 55, length=60),
                      {rules.IND: [(-1, -10, 61, 10)]})
    assert names(result) == []


@pytest.mark.parametrize("spaces", [(0.2, 0.21), (0.21, 0.2)])
def test_closest_space_of_a_jog(tmp_path, spaces):
    jog = metal(METAL1, (0, -0.5, 20, 0), (1, spaces[0], 3, spaces[0] + 0.2),
                (3, spaces[1], 5, spaces[1] + 0.2))
    result = rules_on(tmp_path, SUBSTRATE, jog)
    assert names(result) == ["M1.e"]
    assert result.violations[0][3] == pytest.approx(0.2, abs=0.001)


def test_wide_pair_is_one_place(tmp_path):
    result = rules_on(tmp_path, SUBSTRATE, pair(METAL1, 0.5, 0.5, 0.2, 3))
    assert names(result) == ["M1.e"]


# inputs that cannot be checked

def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "rules.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_cli_pass_and_fail(tmp_path):
    good = draw(tmp_path, layout(SUBSTRATE, WIRE))
    done = run_cli(good, "--cell", "indmux_core")
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == "RULES PASS"

    bad = draw(tmp_path, layout(SUBSTRATE, pair(METAL1, 0.5, 0.2, 0.2, 3)), name="bad")
    done = run_cli(bad)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "RULES FAIL (1 violation)"


def test_missing_file(tmp_path):
    done = run_cli(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert done.stdout.splitlines()[-1] == "RULES ERROR"


@pytest.mark.parametrize("kind", ["empty", "text", "truncated"])
def test_unreadable_file(tmp_path, kind):
    whole = draw(tmp_path, layout(SUBSTRATE, WIRE)).read_bytes()
    content = {"empty": b"", "text": b"not a stream file\n" * 20, "truncated": whole[:len(whole) // 2]}
    path = tmp_path / "broken.gds"
    path.write_bytes(content[kind])
    with pytest.raises(rules.CheckError):
        rules.check(path)


def test_missing_cell(tmp_path):
    path = draw(tmp_path, layout(SUBSTRATE, WIRE))
    with pytest.raises(rules.CheckError, match="no cell"):
        rules.check(path, "other")


def test_two_top_cells_need_a_name(tmp_path):
    path = draw(tmp_path, layout(SUBSTRATE, WIRE))
    both = db.Layout()
    both.read(str(path))
    both.create_cell("spare")
    both.write(str(path))
    with pytest.raises(rules.CheckError, match="several top cells"):
        rules.check(path)
    assert rules.check(path, "indmux_core").violations == []


@pytest.mark.parametrize("shapes, message", [
    (layout(WIRE, tie(0, 0, 2, 2)), "no N\\+"),
    (layout(WIRE, nplus(0, 0, 2, 2), nwell(-1, -1, 3, 3)), "no N\\+"),
    (layout(SUBSTRATE, {(8, 2): [(0, 0, 1, 1)]}), "no Metal1"),
])
def test_nothing_to_measure(tmp_path, shapes, message):
    with pytest.raises(rules.CheckError, match=message):
        rules.check(draw(tmp_path, shapes))
