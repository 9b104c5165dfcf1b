import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.figures import main
from measure.readout import held_against_vrefl, held_shifts
from measure.waves import largest_difference, param, read_params, read_wrdata, real_column, whole_param


def measure(folder, figures):
    params = read_params(folder / "params.txt")
    count = whole_param(params, "count", 1)
    first, period = param(params, "t_sample"), param(params, "period")
    record, quiet_record = read_wrdata(folder / "disturb.dat"), read_wrdata(folder / "disturb_quiet.dat")
    disturbed = held_against_vrefl(record, first, period, count)
    quiet = held_against_vrefl(quiet_record, first, period, count)
    figures.add_all("shift_mv", held_shifts(disturbed, quiet) * 1e3, "max")
    # what reaches vbus and the vrefl target during the disturbed track window
    start, stop = param(params, "track_start"), param(params, "track_stop")
    moves = [largest_difference((real_column(record, "time"), real_column(record, name)),
                                (real_column(quiet_record, "time"), real_column(quiet_record, name)), start, stop) * 1e3
             for name in ("vbus", "vtarget")]
    figures.add_all("reference_shift_mv", moves, "max")


if __name__ == "__main__":
    sys.exit(main(measure, "disturb"))
