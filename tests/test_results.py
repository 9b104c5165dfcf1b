import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from results import ResultsError, limits, markdown, read_values, worst_per_corner

ROWS = {"settling": ("max", 80), "loop_pm": ("min", 55)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(tmp_path, order):
    lines = ["settling,tt,60.5,ns,layout", "settling,tt,81.25,ns,layout", "loop_pm,tt,70,deg,layout",
             "loop_pm,tt,54.5,deg,layout", "settling,ff_cold,40,ns,layout"][::order]
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    table = worst_per_corner(read_values(path), ROWS)
    assert table == {("settling", "tt"): 81.25, ("loop_pm", "tt"): 54.5, ("settling", "ff_cold"): 40}
    text = markdown(table, ROWS, ["tt", "ff_cold"])
    assert "| settling | at most 80 | **81.25** | 40 |" in text
    assert "| loop_pm | at least 55 | **54.5** |  |" in text


def test_sample_rows_keep_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nsettling,"ss_cold, sigma of 30 samples",70,ns,schematic\n')
    assert read_values(path) == [("settling", "ss_cold", 70.0)]


def test_limits_follow_includes(tmp_path):
    (tmp_path / "a.toml").write_text(f'include = "{tmp_path / "b.toml"}"\n[[spec]]\nname = "x"\nmin = 1\n')
    (tmp_path / "b.toml").write_text('[[spec]]\nname = "y"\nmax = -50\n')
    assert limits(tmp_path / "a.toml") == {"x": ("min", 1), "y": ("max", -50)}


@pytest.mark.parametrize("text", ["", "name,value\n", "row,where,value\nsettling,tt,x\n", "row,where,value\nsettling,tt\n",
                                  "row,where,value\nsettling,tt,nan\n", "row,where,value\nunknown,tt,3\n"])
def test_bad_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ResultsError):
        worst_per_corner(read_values(path), ROWS)


def test_missing_files_fail(tmp_path):
    with pytest.raises(ResultsError):
        read_values(tmp_path / "none.csv")
    with pytest.raises(ResultsError):
        limits(tmp_path / "none.toml")
