import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases/figures"


def make(tmp_path, monkeypatch):
    shutil.copytree(CASES, tmp_path / "case")
    case = tmp_path / "case"
    monkeypatch.setattr(sys, "argv", ["figures", "--run", str(case / "run"), "--limits", str(case / "limits.toml"),
                                      "--config", str(case / "config.toml"),
                                      "--out", str(case / "figures.rst"), "--readme", str(case / "README.md")])
    return case


def test_known_answer(tmp_path, monkeypatch):
    case = make(tmp_path, monkeypatch)
    assert figures.main() == 0
    readme = (case / "README.md").read_text()
    assert "| gain, node to OUT (dB) | 24 to 40 | 32.38 | 33.9 | 29.35 | not measured |" in readme
    assert "| avdd current, active (uA) | at most 40 at tt | 21.46 |  |  |  |" in readme
    assert "| channel-to-channel gain sigma, 20 seeds (dB, stretch) | at most 0.3 | 0.005982 |  |  |  |" in readme
    assert ("| volts per charge, worst change from 27 C over -40 to 125 C (%, project) | at most 5 | 1.995 "
            "| not measured | 2.14 | not measured |") in readme
    assert readme.index("(dB, stretch)") < readme.index("(%, project)")
    assert "old table" not in readme and readme.endswith("after\n")
    page = (case / "figures.rst").read_text()
    assert "     - 0.3622" in page and "     - 41.54" in page
    # the Miller part is c_gd (1 + gain_drain)
    assert f"     - {5.19e-15 * 42.74 * 1e12:.3f}" in page
    assert "     - 3221" in page and "     - 2035.76" in page


def test_missing_values_fail(tmp_path, monkeypatch, capsys):
    case = make(tmp_path, monkeypatch)
    (case / "run/spec/values.csv").unlink()
    assert figures.main() == 1
    assert "no values" in capsys.readouterr().err


def test_missing_flow_figure_fails(tmp_path, monkeypatch, capsys):
    case = make(tmp_path, monkeypatch)
    log = case / "run/spec/flow/tt/command.log"
    log.write_text(log.read_text().replace("cells = 128\n", ""))
    assert figures.main() == 1
    assert "no cells" in capsys.readouterr().err


def test_readme_without_markers_fails():
    with pytest.raises(figures.FigureError):
        figures.readme("no markers here\n", "| table |")


def test_project_row_without_label_fails(tmp_path, monkeypatch, capsys):
    case = make(tmp_path, monkeypatch)
    config = case / "config.toml"
    config.write_text(config.read_text() + '\n[[spec]]\nname = "unlabelled"\nfigure = "x.y"\nmax = 1\n')
    assert figures.main() == 1
    assert "unlabelled has no label" in capsys.readouterr().err


def test_worst_of_a_row_is_nearest_its_bound_in_either_order():
    assert figures.worst({"max": 5}, ["1.0", "3.0"]) == "3.0"
    assert figures.worst({"max": 5}, ["3.0", "1.0"]) == "3.0"
    assert figures.worst({"min": -0.05}, ["-0.01", "-0.04"]) == "-0.04"
    assert figures.worst({"min": 24, "max": 40}, ["26.0", "38.5"]) == "38.5"
    assert figures.worst({"min": 24, "max": 40}, ["38.5", "25.0"]) == "25.0"
    assert figures.worst({"max": 5}, ["1.0", ""]) == ""
    assert figures.worst({"max": 5}, []) == ""


def test_mode_table_comes_from_bench_modes(tmp_path, monkeypatch):
    case = make(tmp_path, monkeypatch)
    assert figures.main() == 0
    page = (case / "figures.rst").read_text()
    assert "Gain modes" in page and "high gain: volts per charge (V/nC)" in page
    assert "     - 6338" in page and "     - 2.007" in page
    (case / "run/spec/modes/fast_hot/post.log").unlink()
    assert figures.main() == 1


def test_model_parameters_of_each_mode(tmp_path, monkeypatch):
    case = make(tmp_path, monkeypatch)
    assert figures.main() == 0
    page = (case / "figures.rst").read_text()
    assert "Model parameters in each gain mode at tt" in page
    (case / "run/spec/model/tt_mode_2/model.json").unlink()
    assert figures.main() == 1
