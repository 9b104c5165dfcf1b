import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError
from measure.figures import main
from measure.linearity import fit_line, worst_residual
from measure.waves import read_wrdata, real_column

FULL_SCALE = 20e-6
# plausibility: a transfer beyond these is broken, not mismatched
GAIN_LIMIT = 0.5
OFFSET_LIMIT = 0.1 * FULL_SCALE
RESIDUAL_LIMIT = 0.01 * FULL_SCALE


def measure(folder, figures):
    data = read_wrdata(folder / "match.dat")
    current_in, current_out = real_column(data, "iin"), real_column(data, "iout")
    margin = 0.01 * FULL_SCALE
    chosen = current_in[(current_in >= -margin) & (current_in <= FULL_SCALE + margin)]
    if len(chosen) == 0 or chosen.min() > margin or chosen.max() < FULL_SCALE - margin:
        raise MeasureError(f"iin must sweep from 0 to {FULL_SCALE:.3g} A")
    gain, offset = fit_line(current_in, current_out, -margin, FULL_SCALE + margin)
    if abs(gain - 1) > GAIN_LIMIT:
        raise MeasureError(f"gain {gain:.4g} is no unity-gain transfer: check the signs of iin and iout")
    if abs(offset) > OFFSET_LIMIT:
        raise MeasureError(f"offset {offset:.4g} A is beyond {OFFSET_LIMIT:.3g} A: the transfer is broken")
    residual = worst_residual(current_in, current_out, gain, offset, -margin, FULL_SCALE + margin)
    if residual > RESIDUAL_LIMIT:
        raise MeasureError(f"the transfer leaves its line by {residual:.4g} A: not linear, no gain to fit")
    figures.add("offset_na", offset * 1e9)
    figures.add("gain_error_pct", (gain - 1) * 100)


if __name__ == "__main__":
    sys.exit(main(measure, "match"))
