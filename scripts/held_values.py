import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.readout import held_at_periods, held_values, settled_for_rows
from measure.waves import param, params_list, params_words, read_params, read_wrdata


def main(folder):
    folder = Path(folder)
    params = read_params(folder / "params.txt")
    rows, reference_rows = params_words(params, "rows"), params_words(params, "ref_rows")
    data, first, period = read_wrdata(folder / "readout.dat"), param(params, "t_sample"), param(params, "period")
    values = held_values(data, first, period, len(rows))
    settled = held_at_periods(data, first, period, params_list(params, "ref_periods"))
    references = settled_for_rows(rows, reference_rows, settled)
    print("period  row  held (V)   settled (V)  error (mV)")
    for index, (row, value, reference) in enumerate(zip(rows, values, references)):
        print(f"{index:6d}  {row:>3}  {value:.6f}   {reference:.6f}     {(value - reference) * 1e3:+.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (MeasureError, IndexError) as error:
        print(f"error: held values: {error}", file=sys.stderr)
        sys.exit(1)
