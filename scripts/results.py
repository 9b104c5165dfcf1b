import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.figures import worst

CORNERS = ["tt", "ss_hot_rhigh_clow", "ss_hot_rlow_chigh", "ss_cold", "ff_cold"]


class ResultsError(Exception):
    pass


def limits(config):
    # every [[spec]] row of a configuration and the files that it includes
    rows, seen, queue = {}, set(), [Path(config)]
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise ResultsError(f"{path}: missing file")
        data = tomllib.loads(path.read_text())
        for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            queue.append(Path(include))
        for row in data.get("spec", []):
            if ("min" in row) == ("max" in row):
                raise ResultsError(f"{path}: row {row.get('name')} needs exactly one of min and max")
            rows[row["name"]] = ("min", row["min"]) if "min" in row else ("max", row["max"])
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: missing file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise ResultsError(f"{path}: no header row,where,value")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) < 3:
            raise ResultsError(f"{path}: line {number} has {len(row)} fields")
        try:
            value = float(row[2])
        except ValueError:
            raise ResultsError(f"{path}: line {number}: {row[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}: line {number}: {row[2]!r} is not finite")
        values.append((row[0], row[1].split(",")[0].strip(), value))
    return values


def worst_per_corner(values, rows):
    table = {}
    for name, corner, value in values:
        if name not in rows:
            raise ResultsError(f"row {name} has no limit in the configuration")
        direction, _ = rows[name]
        key = (name, corner)
        table[key] = worst([table[key], value] if key in table else [value], direction)
    return table


def markdown(table, rows, corners):
    names = [name for name in rows if any((name, corner) in table for corner in corners)]
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---" * (len(corners) + 2) + "|"]
    for name in names:
        direction, limit = rows[name]
        cells = []
        for corner in corners:
            if (name, corner) not in table:
                cells.append("")
                continue
            value = table[(name, corner)]
            missed = value < limit if direction == "min" else value > limit
            cells.append(f"**{value:.4g}**" if missed else f"{value:.4g}")
        bound = "at least" if direction == "min" else "at most"
        lines.append(f"| {name} | {bound} {limit:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="worst figure of each row at each corner, from a signoff run's values.csv")
    parser.add_argument("config")
    parser.add_argument("values")
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args()
    try:
        rows = limits(options.config)
        print(markdown(worst_per_corner(read_values(options.values), rows), rows, options.corners.split(",")))
    except (ResultsError, MeasureError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"error: results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
