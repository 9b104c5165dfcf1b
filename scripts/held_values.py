import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.readout import held_values, settled_for_rows
from measure.waves import param, params_words, read_params, read_wrdata


def held(folder, name, start, period, count):
    return held_values(read_wrdata(folder / name), start, period, count)


def main(folder):
    folder = Path(folder)
    params = read_params(folder / "params.txt")
    rows, reference_rows = params_words(params, "rows"), params_words(params, "ref_rows")
    values = held(folder, "readout.dat", param(params, "t_sample"), param(params, "period"), len(rows))
    settled = held(folder, "readout_ref.dat", param(params, "ref_t_sample"), param(params, "ref_period"), len(reference_rows))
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
