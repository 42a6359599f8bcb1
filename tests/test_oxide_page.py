import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("oxide_tool", ROOT / "tools" / "oxide.py")
oxide_tool = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(oxide_tool)

ABSOLUTE = re.compile(r"(?:^|[\s`'\"(=])/\w")


def generated_page():
    commands = [" ".join(oxide_tool.sim_command(*run)[1:]) for run in oxide_tool.RUNS]
    rows = [("xdut.xbias.xmn3", "nmos", "36", "2", oxide_tool.RUNS[0][0], "1.000", "3.600", "1.000", "3.300",
             "3.600", "0.700", "3.700", "met")]
    highest = [f"- {oxide_tool.RUNS[0][0]}: 3.600 V gate-drain on xdut.xbias.xmn3"]
    return oxide_tool.page(214, commands, rows, 0, highest)


def stressed(name, **given):
    levels = {pair: given.get(pair.replace("-", "_"), 0.0) for pair, *_ in oxide_tool.oxide.PAIRS}
    return (name, "nmos", 0.5, 4.0, levels, max(levels.values()) + 0.1)


def test_a_generated_page_holds_no_absolute_path():
    text = generated_page()
    assert "--out build/oxide/" in text
    assert str(ROOT) not in text
    assert not ABSOLUTE.search(text)


def test_the_check_finds_an_absolute_path():
    assert ABSOLUTE.search(generated_page().replace("--out build/", f"--out {ROOT}/build/"))


def test_the_committed_page_holds_no_absolute_path():
    text = (ROOT / "doc" / "oxide.rst").read_text()
    assert "--out build/oxide/" in text
    assert not ABSOLUTE.search(text)


def test_the_page_names_every_judged_pair():
    text = " ".join(generated_page().split())
    for pair, *_ in oxide_tool.oxide.PAIRS:
        assert pair in text
    for column in ("Vgs", "Vgd", "Vgb", "Vds", "Vdb", "Vsb"):
        assert f"{column} (V)" in text


def test_rows_list_devices_above_the_rating_and_count_the_broken():
    stresses = [stressed("xlow", gate_source=3.2, drain_bulk=3.3), stressed("xclamp", drain_source=4.07),
                stressed("xbulk", source_bulk=3.5), stressed("xwell", drain_bulk=3.62)]
    rows, broken = oxide_tool.listed("overload", stresses, 3.6)
    assert [row[0] for row in rows] == ["xclamp", "xbulk", "xwell"]
    assert broken == 2
    assert rows[0][5:12] == ("0.000", "0.000", "0.000", "4.070", "0.000", "0.000", "4.170")
    assert rows[0][-1] == "drain-source 4.070 V above avdd 3.6 V"
    assert rows[1][-1] == "met"
    assert rows[2][-1] == "drain-bulk 3.620 V above avdd 3.6 V"
    assert len(oxide_tool.table(rows)[0].split()) == len(rows[0]) == 13
