"""Waveform measurements for the Ormsel benches"""

import numpy as np


class MeasureError(ValueError):
    pass


def _signal(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v passes level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    t, v = _signal(t, v)
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(times):
    """Intervals between successive event times."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise MeasureError("a period needs at least two edges")
    return np.diff(times)


def frequency(t, v, level, skip=0):
    """Mean frequency from rising crossings, after the first skip periods."""
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 2:
        raise MeasureError(f"too few rising edges for a frequency ({edges.size})")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, skip=0):
    """Mean share of each whole period that v spends above level, after the first skip periods."""
    rises = crossings(t, v, level, "rise")[skip:]
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError("too few rising edges for a duty cycle")
    lengths = np.diff(rises)
    if np.any(np.abs(lengths - np.median(lengths)) > 0.25 * np.median(lengths)):
        raise MeasureError("the periods differ by more than 25 %, so the signal is no clock")
    shares = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"period at {start:.4g} s has {inside.size} falling edges")
        shares.append((inside[0] - start) / (end - start))
    return float(np.mean(shares))


def cycle_counts(input_edges, output_edges):
    """Input edges in each output period: for every pair of successive output edges, how many input edges
    lie in [first, second)."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if output_edges.size < 2:
        raise MeasureError("a count needs at least two output edges")
    if input_edges.size == 0 or input_edges[0] > output_edges[0] or input_edges[-1] < output_edges[-1]:
        raise MeasureError("the input edges do not span the output periods")
    counts = np.searchsorted(input_edges, output_edges[1:]) - np.searchsorted(input_edges, output_edges[:-1])
    return counts.astype(int)


def count_errors(counts, expected):
    """Periods whose count is not the expected one; expected is one count for all or one for each period."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.size == 0:
        raise MeasureError("no counts to check")
    if counts.ndim != 1 or (expected.ndim != 0 and expected.shape != counts.shape):
        raise MeasureError(f"{counts.shape} counts against {expected.shape} expected")
    return int(np.count_nonzero(counts != expected))


def events_per_period(times, edges):
    """Events in each period between successive edges: how many of times lie in [first, second)."""
    times = np.sort(np.asarray(times, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("a period needs at least two edges")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(times))):
        raise MeasureError("an event time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the period edges are not in time order")
    return (np.searchsorted(times, edges[1:]) - np.searchsorted(times, edges[:-1])).astype(int)


def high(t, v, level):
    """Where v is at or above level, after the checks that every waveform gets."""
    t, v = _signal(t, v)
    return v >= level


def average(t, y):
    """Time average of y over the whole record, by the trapezoidal rule."""
    t, y = _signal(t, y)
    if t[-1] <= t[0]:
        raise MeasureError("the record has no length in time")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def vce_max(table, devices):
    """Largest collector-emitter voltage over time and devices, with the device that has it.

    devices holds (name, collector node, emitter node); table maps lower-case vector names such as v(xdut.n1)
    to arrays, and a node named 0 is ground.
    """
    if not devices:
        raise MeasureError("no HBT to measure")
    worst, where = -np.inf, None
    for name, collector, emitter in devices:
        vc, ve = _node(table, collector), _node(table, emitter)
        value = float(np.max(vc - ve))
        if value > worst:
            worst, where = value, name
    return worst, where


def _node(table, node):
    if node == "0":
        return 0.0
    key = f"v({node.lower()})"
    if key not in table:
        raise MeasureError(f"the table has no vector {key}")
    values = np.asarray(table[key], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{key} holds a value that is not finite")
    return values
