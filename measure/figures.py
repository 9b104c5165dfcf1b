import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError


def worst(values, direction):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick the worst from")
    if not all(map(math.isfinite, values)):
        raise MeasureError("nan or inf among the values")
    if direction == "min":
        return min(values)
    if direction == "max":
        return max(values)
    raise MeasureError(f"direction {direction!r} is neither min nor max")


class Figures:
    def __init__(self):
        self.lines = []

    def add(self, name, value):
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        self.lines.append((name, value))
        return value

    def add_all(self, name, values, direction):
        # every value under one name, the worst beside it
        found = worst(values, direction)
        for value in values:
            self.add(name, value)
        self.add(f"{name}_worst", found)
        return found

    def text(self):
        return "".join(f"{name} = {value:.6g}\n" for name, value in self.lines)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def main(measure, bench):
    # nothing is printed unless every figure was measured
    try:
        with np.errstate(all="raise", under="ignore"):
            figures = Figures()
            measure(run_folder(), figures)
            if not figures.lines:
                raise MeasureError("no figure measured")
            text = figures.text()
    except MeasureError as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"error: {bench}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0
