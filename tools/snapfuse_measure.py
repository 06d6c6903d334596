import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names=None):
    """Time and value columns of an ngspice wrdata file written with wr_singlescale.

    A header line of vector names (wr_vecnames) is skipped. With names given, the
    file must hold exactly that many value columns, and a dict name -> column is
    returned in place of the array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if rows or number > 1:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            continue
        if len(rows[-1]) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(rows[-1])} columns, the first row has {len(rows[0])}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if data.shape[1] < 2:
        raise MeasureError(f"{path}: no value column beside time")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    time, values = data[:, 0], data[:, 1:]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    if names is None:
        return time, values
    if len(names) != values.shape[1]:
        raise MeasureError(f"{path}: {values.shape[1]} value columns, expected {len(names)} ({', '.join(names)})")
    return time, dict(zip(names, values.T))


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time goes backwards")
    return time, value


def first_crossing(time, value, threshold, edge, after=None):
    """Time at which value first crosses threshold on the given edge ("rise" or "fall")
    at or after the time after, interpolated linearly between samples."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    start = time[0] if after is None else float(after)
    sign = 1.0 if edge == "rise" else -1.0
    level = sign * (value - threshold)

    # a crossing lies in segment i when the level goes from below zero to zero or above
    for i in np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0)):
        if time[i + 1] < start:
            continue
        fraction = -level[i] / (level[i + 1] - level[i])
        crossing = time[i] + fraction * (time[i + 1] - time[i])
        if crossing >= start:
            return float(crossing)
    raise MeasureError(f"no {edge} through {threshold:g} after {start:g}")


def settling_time(time, value, band, final=None, start=None, relative=False):
    """Time from start until value last enters, and then stays within, final +- band.

    final defaults to the last sample. With relative, band is a fraction of |final|.
    A waveform that is outside the band at its end never settled, and raises.
    """
    time, value = _checked(time, value)
    start = time[0] if start is None else float(start)
    final = float(value[-1]) if final is None else float(final)
    half = band * abs(final) if relative else float(band)
    if not half > 0:
        raise MeasureError(f"the band must be positive, not {half:g}")
    keep = time >= start
    if not keep.any():
        raise MeasureError(f"start {start:g} lies after the waveform's end")
    time, value = time[keep], value[keep]
    error = value - final
    outside = np.flatnonzero(np.abs(error) > half)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(value) - 1:
        raise MeasureError(f"not within {half:g} of {final:g} at the end")

    # the edge of the band that the last excursion leaves through
    edge = math.copysign(half, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def worst(results, kind):
    """The (name, value) pair that is lowest (kind "min") or highest ("max") over named runs."""
    if kind not in ("min", "max"):
        raise MeasureError(f"kind must be min or max, not {kind!r}")
    if not results:
        raise MeasureError("no runs to pick from")
    checked = {}
    for name, value in results.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"run {name}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise MeasureError(f"run {name}: {number}")
        checked[name] = number
    pick = min if kind == "min" else max
    name = pick(checked, key=checked.get)
    return name, checked[name]
