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
    rows = [("xdut.xbias.xmn3", "nmos", "36", "2", oxide_tool.RUNS[0][0], "1.000", "3.634", "3.300", "3.700", "met")]
    highest = [f"- {oxide_tool.RUNS[0][0]}: 3.634 V on xdut.xbias.xmn3"]
    return oxide_tool.page(214, commands, rows, 0, highest)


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
