"""Edge, pulse-width and delay measurements on ngspice wrdata output."""
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform file or a measurement that cannot be trusted."""


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors, each written with its own time column.

    Returns (time, {name: values}). Every row must hold 2 * len(names) numbers and the time
    columns must agree and rise, so a truncated or garbled file fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, too short to measure")
    data = np.array(rows)
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.allclose(data[:, column], time, rtol=0, atol=1e-15):
            raise MeasureError(f"{path}: time columns disagree")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), interpolated linearly."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = values > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_widths(time, values, level):
    """Width of every complete high pulse: each rising crossing to the next falling one."""
    rises = crossings(time, values, level, 1)
    falls = crossings(time, values, level, -1)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def edge_delays(reference, response, window):
    """Delay from each reference edge to the first response edge after it, within window.

    A reference edge with no response edge in its window raises MeasureError.
    """
    reference = np.asarray(reference)
    response = np.asarray(response)
    delays = []
    for edge in reference:
        later = response[(response >= edge) & (response < edge + window)]
        if not later.size:
            raise MeasureError(f"no response edge within {window:g} s of the edge at {edge:g} s")
        delays.append(later[0] - edge)
    return np.array(delays)


def worst(values, low, high):
    """The value farthest outside, or nearest to leaving, the window [low, high]."""
    values = np.asarray(values, dtype=float)
    if not values.size:
        raise MeasureError("no values")
    margins = np.minimum(values - low, high - values)
    return float(values[int(np.argmin(margins))])


def nearest_distance(edges, at):
    """Distance from at to the nearest of edges, on either side."""
    edges = np.asarray(edges)
    if not edges.size:
        raise MeasureError(f"no edge to compare with {at:g} s")
    return float(np.min(np.abs(edges - at)))


def edges_in(edges, start, stop):
    edges = np.asarray(edges)
    return edges[(edges >= start) & (edges < stop)]
