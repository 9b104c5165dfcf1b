import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waves import write_wrdata
from postrun import figures, post

PIXEL = np.linspace(0.06e-6, 20.06e-6, 41)


def cascode_case(folder, floor_fb=1.4e-6, floor_out=1.6e-6, dip_at=None, pixel=PIXEL, nfet_dark=4e-6, pfet_dark=6.25e-6,
                 t_step=300e-9):
    # the cascode current falls with the nfet output device to the bleed at full scale
    share = np.clip(1 - (pixel - PIXEL[0]) / 20e-6, 0, 1)
    fb, out = floor_fb + 4e-6 * share, floor_out + 4e-6 * share
    if dip_at is not None:
        fb[dip_at] = out[dip_at] = 0.5e-6
    nfet = nfet_dark * share ** 2
    pfet = pfet_dark + 15e-6 * (1 - share)
    write_wrdata(folder / "cascode_dc.dat", {"i-sweep": pixel, "pixel": pixel, "cascode_fb": fb, "cascode_out": out,
                                             "nfet_quiescent": nfet, "pfet_quiescent": pfet})
    t = np.linspace(0, 1.35e-6, 1351)
    # dark from t_step, nfet recovering with 200 ns
    recovery = np.where(t < t_step, 0.0, 1 - np.exp(-(t - t_step) / 200e-9))
    write_wrdata(folder / "cascode_tran.dat", {"time": t, "nfet_quiescent": 1e-9 + (nfet_dark - 1e-9) * recovery,
                                               "pfet_quiescent": np.where(t < t_step, 21e-6, pfet_dark)})
    (folder / "params.txt").write_text(f"t_step = {t_step:.9g}\n")


@pytest.mark.parametrize("floors", [(1.4e-6, 1.6e-6), (1.6e-6, 1.4e-6)])
def test_floor_either_cascode(tmp_path, floors):
    cascode_case(tmp_path, *floors)
    done = post(tmp_path, "cascode")
    assert done.returncode == 0, done.stderr
    assert figures(done, "floor_fb_ua") == [pytest.approx(floors[0] * 1e6, abs=1e-4)]
    assert figures(done, "floor_out_ua") == [pytest.approx(floors[1] * 1e6, abs=1e-4)]
    assert figures(done, "floor_ua") == [pytest.approx(1.4, abs=1e-4)]


@pytest.mark.parametrize("where", [5, 30])
def test_floor_inside_the_sweep(tmp_path, where):
    cascode_case(tmp_path, dip_at=where)
    done = post(tmp_path, "cascode")
    assert done.returncode == 0, done.stderr
    assert figures(done, "floor_ua") == [pytest.approx(0.5, abs=1e-4)]


def test_quiescent_known_answer(tmp_path):
    # square law: (sqrt 4 + sqrt 6.25) / 2 = 2.25, squared 5.0625
    cascode_case(tmp_path)
    done = post(tmp_path, "cascode")
    assert done.returncode == 0, done.stderr
    assert figures(done, "in_dark_ua") == [pytest.approx(4.0, abs=1e-4)]
    assert figures(done, "ip_dark_ua") == [pytest.approx(6.25, abs=1e-4)]
    assert figures(done, "iq_dark_ua") == [pytest.approx(5.0625, abs=1e-4)]
    expected = [((np.sqrt(4 * (1 - np.exp(-d / 200e-9))) + 2.5) / 2) ** 2 for d in (100e-9, 300e-9, 1e-6)]
    assert figures(done, "iq_after_ua") == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("damage", ["no_sweep", "no_record", "no_params", "no_column", "garbled", "short_sweep",
                                    "falling_sweep", "negative", "step_outside"])
def test_bad_inputs(tmp_path, damage):
    if damage == "short_sweep":
        cascode_case(tmp_path, pixel=np.linspace(0.06e-6, 15e-6, 31))
    elif damage == "falling_sweep":
        cascode_case(tmp_path, pixel=PIXEL[::-1])
    elif damage == "negative":
        cascode_case(tmp_path, nfet_dark=-4e-6)
    elif damage == "step_outside":
        cascode_case(tmp_path, t_step=2e-6)
    else:
        cascode_case(tmp_path)
    if damage == "no_sweep":
        (tmp_path / "cascode_dc.dat").unlink()
    elif damage == "no_record":
        (tmp_path / "cascode_tran.dat").unlink()
    elif damage == "no_params":
        (tmp_path / "params.txt").unlink()
    elif damage == "no_column":
        text = (tmp_path / "cascode_dc.dat").read_text().replace("cascode_out", "cascode_o", 1)
        (tmp_path / "cascode_dc.dat").write_text(text)
    elif damage == "garbled":
        lines = (tmp_path / "cascode_dc.dat").read_text().splitlines()
        lines[7] = lines[7].replace("e", "x", 1)
        (tmp_path / "cascode_dc.dat").write_text("\n".join(lines) + "\n")
    done = post(tmp_path, "cascode")
    assert done.returncode != 0 and done.stdout == "" and done.stderr.startswith("error: cascode")
