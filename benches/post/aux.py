import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.figures import main
from measure.loopgain import loop_margin
from measure.waves import params_words, read_params

LOOPS = ["booster", "auxp", "auxn", "vrefl"]


def measure(folder, figures):
    currents = params_words(read_params(folder / "params.txt"), "currents")
    margins, unity = [], []
    for loop in LOOPS:
        for current in currents:
            frequency, margin = loop_margin(folder, f"aux_v_{loop}_{current}.dat", f"aux_i_{loop}_{current}.dat")
            margins.append(margin)
            unity.append(frequency / 1e6)
    figures.add_all("pm_deg", margins, "min")
    figures.add_all("ugf_mhz", unity, "min")


if __name__ == "__main__":
    sys.exit(main(measure, "aux"))
