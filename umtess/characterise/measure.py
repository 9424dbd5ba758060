"""Reading ngspice wrdata files and measuring edges, charge and energy on them."""

import numpy as np


class MeasureError(Exception):
    """A waveform that can't be read, or a measurement that is not in it."""


def read_wrdata(path, names):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames.

    Returns a dict with "time" and each of `names`, as numpy arrays.
    """
    try:
        with open(path) as file:
            header = file.readline().split()
            expected = ["time", *names]
            if [name.lower() for name in header] != [name.lower() for name in expected]:
                raise MeasureError(f"{path}: columns are '{' '.join(header)}', "
                                   f"not '{' '.join(expected)}'")
            data = np.loadtxt(file, ndmin=2, comments=None)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None

    if data.shape[1] != len(expected):
        raise MeasureError(f"{path}: {data.shape[1]} columns, not {len(expected)}")
    if data.shape[0] < 3:
        raise MeasureError(f"{path}: only {data.shape[0]} time points")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(expected)}


def crossing(time, values, level, edge, after=None):
    """First time, not before `after`, that values cross level going up (rise) or down (fall)."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    sign = 1.0 if edge == "rise" else -1.0
    above = sign * (values - level) >= 0
    start = 1 if after is None else max(1, int(np.searchsorted(time, after, side="left")))
    for index in range(start, len(time)):
        if above[index] and not above[index - 1]:
            v0, v1 = values[index - 1], values[index]
            t0, t1 = time[index - 1], time[index]
            crossed = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if after is not None and crossed < after:
                continue
            return crossed
    where = "" if after is None else f" after {after:.4g} s"
    raise MeasureError(f"no {edge} through {level:.4g}{where}")


def delay(time, source, target, swing, source_edge, target_edge,
          source_share=0.5, target_share=0.5):
    """Time from the source's crossing to the target's first crossing once the source moves."""
    start = crossing(time, source, source_share * swing, source_edge)
    moved = edge_start(time, source, swing, source_edge)
    end = crossing(time, target, target_share * swing, target_edge, after=moved)
    return end - start


def edge_start(time, values, swing, edge):
    """Time at which an input edge first leaves its rail (1% of the swing)."""
    share = 0.01 if edge == "rise" else 0.99
    return crossing(time, values, share * swing, edge)


def transition(time, values, swing, edge, low=0.2, high=0.8, after=None):
    """Time between the low and high thresholds of one edge, in s."""
    first, second = (low, high) if edge == "rise" else (high, low)
    start = crossing(time, values, first * swing, edge, after=after)
    end = crossing(time, values, second * swing, edge, after=start)
    return end - start


def integral(time, values):
    """Trapezoidal integral over the whole record."""
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)
