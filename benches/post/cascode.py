import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError
from measure.figures import main, worst
from measure.waves import check_time, param, read_params, read_wrdata, real_column, sample

FULL_SCALE = 20e-6
# the sweep must reach both ends within this
REACH = 0.02 * FULL_SCALE
# informative: quiescent current after the step to dark
AFTER = [100e-9, 300e-9, 1e-6]


def quiescent(nfet, pfet):
    # the square law splits the quiescent point as sqrt(I_p) + sqrt(I_n) = 2 sqrt(I_Q)
    if np.any(nfet < 0) or np.any(pfet < 0):
        raise MeasureError("an output device carries a negative current: check the probe signs")
    return ((np.sqrt(nfet) + np.sqrt(pfet)) / 2) ** 2


def measure(folder, figures):
    sweep = read_wrdata(folder / "cascode_dc.dat")
    pixel = real_column(sweep, "pixel")
    if np.any(np.diff(pixel) <= 0):
        raise MeasureError("the pixel current must rise through the sweep")
    if pixel[0] > REACH or pixel[-1] < FULL_SCALE - REACH:
        raise MeasureError(f"the sweep runs from {pixel[0]:.4g} to {pixel[-1]:.4g} A, not 0 to {FULL_SCALE:.3g} A")
    inside = pixel <= FULL_SCALE + REACH
    floors = [real_column(sweep, name)[inside].min() * 1e6 for name in ("cascode_fb", "cascode_out")]
    figures.add("floor_fb_ua", floors[0])
    figures.add("floor_out_ua", floors[1])
    figures.add("floor_ua", worst(floors, "min"))

    nfet, pfet = real_column(sweep, "nfet_quiescent"), real_column(sweep, "pfet_quiescent")
    figures.add("in_dark_ua", nfet[0] * 1e6)
    figures.add("ip_dark_ua", pfet[0] * 1e6)
    figures.add("iq_dark_ua", quiescent(nfet[:1], pfet[:1])[0] * 1e6)

    record = read_wrdata(folder / "cascode_tran.dat")
    t = check_time(real_column(record, "time"))
    t_step = param(read_params(folder / "params.txt"), "t_step")
    if not t[0] < t_step < t[-1]:
        raise MeasureError(f"t_step {t_step:.6g} s lies outside the record")
    times = [t_step + delay for delay in AFTER]
    nfet_after = sample(t, real_column(record, "nfet_quiescent"), times)
    pfet_after = sample(t, real_column(record, "pfet_quiescent"), times)
    for value in quiescent(nfet_after, pfet_after):
        figures.add("iq_after_ua", value * 1e6)


if __name__ == "__main__":
    sys.exit(main(measure, "cascode"))
