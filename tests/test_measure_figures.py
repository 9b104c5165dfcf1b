import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.figures import Figures, main, worst


@pytest.mark.parametrize("values", [[61.5, 58.2, 66.0, 63.1], [63.1, 66.0, 58.2, 61.5]])
def test_worst_both_orders(values):
    assert worst(values, "min") == 58.2
    assert worst(values, "max") == 66.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_worst_rejects(values):
    with pytest.raises(MeasureError):
        worst(values, "min")


def test_worst_direction():
    with pytest.raises(MeasureError):
        worst([1.0], "largest")


@pytest.mark.parametrize("values", [[34.5, 62.2], [62.2, 34.5]])
def test_every_value_under_one_name(values):
    figures = Figures()
    assert figures.add_all("settling_ns", values, "max") == 62.2
    assert figures.text() == f"settling_ns = {values[0]}\nsettling_ns = {values[1]}\nsettling_ns_worst = 62.2\n"


def test_nan_never_printed():
    with pytest.raises(MeasureError):
        Figures().add("pm_deg", np.nan)


def test_main_prints_all_or_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def half(folder, figures):
        figures.add("pm_deg", 60.0)
        raise MeasureError("second figure cannot be decided")

    assert main(half, "loop") == 1
    out, err = capsys.readouterr()
    assert out == "" and err == "error: loop: second figure cannot be decided\n"

    def whole(folder, figures):
        figures.add("pm_deg", 60.0)
        figures.add("pm_deg", 58.0)

    assert main(whole, "loop") == 0
    assert capsys.readouterr().out == "pm_deg = 60\npm_deg = 58\n"


def test_main_unexpected_error_and_floats(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def divide(folder, figures):
        figures.add("thd_db", np.log10(np.float64(0.0)))

    assert main(divide, "thd") == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("error: thd: FloatingPointError")

    assert main(lambda folder, figures: None, "thd") == 1
    assert "no figure" in capsys.readouterr().err


def test_main_needs_folder(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(lambda folder, figures: figures.add("x", 1), "settle") == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert main(lambda folder, figures: figures.add("x", 1), "settle") == 1
