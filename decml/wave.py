"""Waveforms written by ngspice's wrdata (with wr_singlescale and wr_vecnames), and the few
measurements the benches take on them. A missing file, a missing signal, an unparsed line or a
crossing that never happens raises; nothing here returns a silent zero."""

import numpy as np


class MeasureError(Exception):
    """The waveform cannot give the figure asked for."""


def load(path):
    """{name: array} with 'time' for the scale. Names are lower case, as ngspice prints them."""
    try:
        with open(path) as stream:
            head = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error}") from None
    if not head or head[0].lower() != "time":
        raise MeasureError(f"{path}: the first line must name the columns, starting with time")
    if not rows:
        raise MeasureError(f"{path}: no samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a line is not {len(head)} numbers") from None
    if data.ndim != 2 or data.shape[1] != len(head):
        raise MeasureError(f"{path}: rows do not have {len(head)} columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return {name.lower(): data[:, i] for i, name in enumerate(head)}


def signal(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"no signal {name} (have: {', '.join(sorted(waves))})")
    return waves[key]


def cross(t, y, level, rising, start=None, stop=None):
    """First time in [start, stop] at which y crosses level in the given direction (linear)."""
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if stop > t[-1] + 1e-15:
        raise MeasureError(f"window ends at {stop:g} s, after the run ({t[-1]:g} s)")
    above = y > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    for i in edges:
        if above[i + 1] != rising:
            continue
        t0, t1, y0, y1 = t[i], t[i + 1], y[i], y[i + 1]
        when = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
        if start <= when <= stop:
            return when
    return None


def must_cross(t, y, level, rising, start=None, stop=None, what="signal"):
    when = cross(t, y, level, rising, start, stop)
    if when is None:
        raise MeasureError(f"{what} never {'rises' if rising else 'falls'} through {level:g} in [{start}, {stop}]")
    return when


def window(t, y, start, stop):
    if stop > t[-1] + 1e-15 or start < t[0] - 1e-15 or stop <= start:
        raise MeasureError(f"window [{start:g}, {stop:g}] is not inside the run [{t[0]:g}, {t[-1]:g}]")
    inside = (t >= start) & (t <= stop)
    # take the interpolated ends too, so a short window is never empty
    ends = np.interp([start, stop], t, y)
    return np.concatenate([ends, y[inside]])


def at(t, y, when):
    if not t[0] - 1e-15 <= when <= t[-1] + 1e-15:
        raise MeasureError(f"time {when:g} s is outside the run")
    return float(np.interp(when, t, y))


def integral(t, y, start, stop):
    """Trapezoidal integral of y over [start, stop]."""
    if stop > t[-1] + 1e-15 or start < t[0] - 1e-15 or stop <= start:
        raise MeasureError(f"window [{start:g}, {stop:g}] is not inside the run")
    inside = (t > start) & (t < stop)
    ts = np.concatenate([[start], t[inside], [stop]])
    ys = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]])
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2)
