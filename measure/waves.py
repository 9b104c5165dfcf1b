import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.I)


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"{text!r} is not a finite number")
    return value


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].lower().split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    # complex vectors: the name twice, real then imaginary
    columns, index = [], 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns.append((name, index, index + 1))
            index += 2
        else:
            columns.append((name, index, None))
            index += 1
    seen = [name for name, _, _ in columns]
    repeated = sorted({name for name in seen if seen.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: vector {', '.join(repeated)} written more than once (set wr_singlescale, write each vector once)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header names {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds text where a number belongs: {line.strip()[:80]!r}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}: line {number} holds nan or inf: {line.strip()[:80]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, too few to measure")
    table = np.array(rows)
    data = {}
    for name, real, imaginary in columns:
        data[name] = table[:, real] if imaginary is None else table[:, real] + 1j * table[:, imaginary]
    data["_path"] = str(path)
    data["_scale"] = columns[0][0]
    return data


def column(data, name):
    if name not in data or name.startswith("_"):
        have = ", ".join(key for key in data if not key.startswith("_"))
        raise MeasureError(f"{data.get('_path', 'data')}: missing column {name} (has {have})")
    return data[name]


def real_column(data, name):
    values = column(data, name)
    if np.iscomplexobj(values):
        raise MeasureError(f"{data.get('_path', 'data')}: column {name} is complex where a real vector belongs")
    return values


def complex_column(data, name):
    values = column(data, name)
    if not np.iscomplexobj(values):
        raise MeasureError(f"{data.get('_path', 'data')}: column {name} is real where a complex (ac) vector belongs")
    return values


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    params = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        key = key.strip().lower()
        if not equals or not re.fullmatch(r"[a-z_][a-z0-9_]*", key) or not value.split():
            raise MeasureError(f"{path}: line {number} is not 'key = value': {line.strip()[:80]!r}")
        if key in params:
            raise MeasureError(f"{path}: key {key} given twice")
        params[key] = value.split()
    params["_path"] = str(path)
    return params


def param(params, key):
    values = params_list(params, key)
    if len(values) != 1:
        raise MeasureError(f"{params['_path']}: {key} holds {len(values)} values, not one")
    return values[0]


def whole_param(params, key, minimum):
    value = param(params, key)
    if value != int(value) or value < minimum:
        raise MeasureError(f"{params['_path']}: {key} {value!r} is not a whole number of at least {minimum}")
    return int(value)


def params_list(params, key):
    if key not in params or key.startswith("_"):
        raise MeasureError(f"{params['_path']}: missing key {key}")
    try:
        return [spice_number(text) for text in params[key]]
    except MeasureError as error:
        raise MeasureError(f"{params['_path']}: {key}: {error}") from None


def params_words(params, key):
    if key not in params or key.startswith("_"):
        raise MeasureError(f"{params['_path']}: missing key {key}")
    for word in params[key]:
        if not re.fullmatch(r"[A-Za-z0-9_.]+", word):
            raise MeasureError(f"{params['_path']}: {key}: {word!r} is not a plain name")
    return list(params[key])


def check_time(t, y=None):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("time needs at least two points")
    if y is not None and np.shape(y) != t.shape:
        raise MeasureError(f"time has {len(t)} points and the waveform {np.size(y)}")
    if not np.all(np.isfinite(t)) or (y is not None and not np.all(np.isfinite(y))):
        raise MeasureError("nan or inf in the waveform")
    step = np.diff(t)
    if np.any(step < 0):
        at = int(np.argmax(step < 0))
        raise MeasureError(f"time runs backwards at {t[at + 1]:.6g} s")
    if y is None:
        return t
    # a repeated time point keeps its later value
    keep = np.append(step > 0, True)
    t, y = t[keep], np.asarray(y)[keep]
    if len(t) < 2:
        raise MeasureError("time needs at least two distinct points")
    return t, y


def sample(t, y, times):
    t, y = check_time(t, y)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    outside = (times < t[0]) | (times > t[-1])
    if np.any(outside):
        raise MeasureError(f"sample time {times[outside][0]:.6g} s lies outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    return np.interp(times, t, y)


def integral_at(t, y, times):
    t, y = check_time(t, y)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if np.any((times < t[0]) | (times > t[-1])):
        raise MeasureError(f"integration bound outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    index = np.clip(np.searchsorted(t, times, side="right") - 1, 0, len(t) - 2)
    at = np.interp(times, t, y)
    return cumulative[index] + (times - t[index]) * (y[index] + at) / 2


def mean_over(t, y, start, stop, minimum_points=4):
    t, y = check_time(t, y)
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    inside = np.count_nonzero((t >= start) & (t <= stop))
    if inside < minimum_points:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s holds {inside} samples, fewer than {minimum_points}")
    first, last = integral_at(t, y, [start, stop])
    return (last - first) / (stop - start)


def window(t, y, start, stop):
    t, y = check_time(t, y)
    if start < t[0] or stop > t[-1] or not stop > start:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is not inside the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > start) & (t < stop)
    ends = np.interp([start, stop], t, y)
    return np.concatenate(([start], t[inside], [stop])), np.concatenate(([ends[0]], y[inside], [ends[1]]))


def write_wrdata(path, columns):
    # as ngspice writes it: complex vectors as two columns under one name
    names, fields = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*fields)]
    Path(path).write_text("\n".join(lines) + "\n")


def largest_difference(first, second, start, stop):
    # two records of one node, each on its own time steps
    (t1, y1), (t2, y2) = first, second
    t1, y1 = check_time(t1, y1)
    t2, y2 = check_time(t2, y2)
    times = np.union1d(window(t1, y1, start, stop)[0], window(t2, y2, start, stop)[0])
    return float(np.max(np.abs(np.interp(times, t1, y1) - np.interp(times, t2, y2))))
