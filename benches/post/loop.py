import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.figures import main
from measure.loopgain import loop_margin

CURRENTS = ["0", "1", "5", "10", "12", "15", "18", "20"]


def measure(folder, figures):
    margins, unity = [], []
    for current in CURRENTS:
        frequency, margin = loop_margin(folder, f"loop_v_{current}.dat", f"loop_i_{current}.dat")
        margins.append(margin)
        unity.append(frequency / 1e6)
    figures.add_all("pm_deg", margins, "min")
    figures.add_all("ugf_mhz", unity, "min")
    figures.add("ugf_ratio", min(unity) / max(unity))


if __name__ == "__main__":
    sys.exit(main(measure, "loop"))
