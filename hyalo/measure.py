"""Waveform measurements on what ngspice writes with wrdata."""

import math
import re
from pathlib import Path

import numpy as np

MIN_PERIODS = 4

# windows may overrun the data by this fraction of its span, for times printed to nine digits
WINDOW_SLACK = 1e-6

FIGURE_NAME = re.compile(r"[A-Za-z_]\w*")


class MeasurementError(Exception):
    """A waveform or figure that cannot be measured or reported."""


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """Read a wrdata file into {"time": scale, name: values}.

    Both layouts are accepted, an x-y pair per vector or one scale column
    (wr_singlescale), with or without the name line (wr_vecnames). Without
    the name line the caller must pass names. The scale is keyed "time"
    whatever the analysis.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)]
    lines = [(number, words) for number, words in lines if words]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = None
    if not _number(lines[0][1][0]):
        header = lines[0][1]
        lines = lines[1:]
    if not lines:
        raise MeasurementError(f"{path}: no data rows")

    # rows
    width = len(lines[0][1])
    rows = []
    for number, words in lines:
        if len(words) != width:
            raise MeasurementError(f"{path}: line {number} has {len(words)} columns, expected {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric: {' '.join(words)[:80]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        number = lines[int(np.argmax(~np.all(np.isfinite(data), axis=1)))][0]
        raise MeasurementError(f"{path}: line {number} holds NaN or inf")
    if header is not None and len(header) != width:
        raise MeasurementError(f"{path}: name line has {len(header)} names for {width} columns")

    # layout
    if names is not None:
        names = list(names)
        if not names:
            raise MeasurementError(f"{path}: no column names asked for")
        if width == len(names) + 1:
            paired = len(names) == 1
        elif width == 2 * len(names):
            paired = True
        else:
            raise MeasurementError(f"{path}: {width} columns do not fit the {len(names)} names {names}")
    elif header is not None:
        paired = width % 2 == 0 and header[::2] == header[:1] * (width // 2)
    else:
        raise MeasurementError(f"{path}: no name line, so the caller must name the columns")
    columns = list(range(1, width, 2)) if paired else list(range(1, width))

    if paired:
        for column in range(2, width, 2):
            if not np.array_equal(data[:, column], data[:, 0]):
                raise MeasurementError(f"{path}: scale column {column + 1} differs from the first")

    # names
    if header is not None:
        found = [header[column] for column in columns]
        if names is not None and [name.lower() for name in names] != [name.lower() for name in found]:
            raise MeasurementError(f"{path}: columns are {found}, expected {names}")
        names = names or found

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        number = lines[int(np.argmax(np.diff(time) < 0)) + 1][0]
        raise MeasurementError(f"{path}: time goes backwards at line {number}")
    result = {"time": time}
    for name, column in zip(names, columns):
        result[name] = data[:, column]
    return result


def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasurementError(f"time and value need the same length of at least 2, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("time or value holds a number that is not finite")
    return t, v


def _check_window(t, start, stop):
    slack = WINDOW_SLACK * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack or start > t[-1]:
        raise MeasurementError(f"window [{start:.6g}, {stop:.6g}] lies outside the data [{t[0]:.6g}, {t[-1]:.6g}]")
    if not start < stop:
        raise MeasurementError(f"window [{start:.6g}, {stop:.6g}] is empty")


def crossings(t, v, level=0.0, edge="rising"):
    """Times at which v crosses level on the given edge, linearly interpolated."""
    t, v = _arrays(t, v)
    below = v < level
    if edge == "rising":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif edge == "falling":
        index = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _inside(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def frequency(t, v, start, stop, level=0.0):
    """Mean frequency over the rising crossings of level within [start, stop]."""
    t, v = _arrays(t, v)
    _check_window(t, start, stop)
    edges = _inside(crossings(t, v, level), start, stop)
    if len(edges) - 1 < MIN_PERIODS:
        raise MeasurementError(
            f"{max(len(edges) - 1, 0)} periods in [{start:.6g}, {stop:.6g}] at level {level:.6g}, need {MIN_PERIODS}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def _cycles(t, v, start, stop, level):
    """Midpoint times and half peak-to-peak of each cycle between rising crossings."""
    edges = _inside(crossings(t, v, level), start, stop)
    bounds = np.searchsorted(t, edges)
    middles, halves = [], []
    for first, last, low, high in zip(edges[:-1], edges[1:], bounds[:-1], bounds[1:]):
        if high > low:
            cycle = v[low:high]
            middles.append(0.5 * (first + last))
            halves.append(0.5 * (cycle.max() - cycle.min()))
    return np.array(middles), np.array(halves)


def _midline(t, v, start, stop):
    inside = v[(t >= start) & (t <= stop)]
    return float(np.mean(inside)) if len(inside) else float(np.interp(start, t, v))


def amplitude(t, v, start, stop, level=None):
    """Peak amplitude in [start, stop]: half of peak-to-peak, averaged per cycle.

    Cycles run between rising crossings of level, by default the mean of v
    over the window.
    """
    t, v = _arrays(t, v)
    _check_window(t, start, stop)
    if level is None:
        level = _midline(t, v, start, stop)
    _, halves = _cycles(t, v, start, stop, level)
    if len(halves) < MIN_PERIODS:
        raise MeasurementError(f"{len(halves)} cycles in [{start:.6g}, {stop:.6g}], need {MIN_PERIODS}")
    return float(np.mean(halves))


def phasor(t, v, f, start, stop):
    """Complex amplitude X of v at f, v ~ Re(X exp(j 2 pi f t)), over the whole periods from start.

    v is resampled linearly on 256 points a period, since ngspice's steps are not uniform.
    """
    t, v = _arrays(t, v)
    _check_window(t, start, stop)
    periods = int(math.floor((stop - start) * f * (1 + 1e-9)))
    if periods < MIN_PERIODS:
        raise MeasurementError(f"{periods} periods of {f:.6g} Hz in [{start:.6g}, {stop:.6g}], need {MIN_PERIODS}")
    grid = start + np.arange(periods * 256) / (256 * f)
    return complex(2 * np.mean(np.interp(grid, t, v) * np.exp(-2j * math.pi * f * grid)))


def count_edges(t, v, windows, level):
    """Rising crossings of level in each window, counted over [start, stop)."""
    t, v = _arrays(t, v)
    edges = crossings(t, v, level)
    counts = []
    for start, stop in windows:
        _check_window(t, start, stop)
        counts.append(int(np.count_nonzero((edges >= start) & (edges < stop))))
    return counts


def first_time_above(t, v, threshold, start, level=None):
    """First time after start at which the per-cycle peak amplitude reaches threshold.

    Each cycle runs between successive rising crossings of level (by default
    the mean of v after start), and its half peak-to-peak is placed at its
    midpoint; the time is interpolated between the midpoints of the last
    cycle below and the first cycle at or above threshold.
    """
    t, v = _arrays(t, v)
    _check_window(t, start, t[-1])
    if level is None:
        level = _midline(t, v, start, t[-1])
    middles, halves = _cycles(t, v, start, t[-1], level)
    reached = np.flatnonzero(halves >= threshold)
    if not len(reached):
        peak = halves.max() if len(halves) else 0.0
        raise MeasurementError(f"amplitude never reaches {threshold:.6g} after {start:.6g} (largest {peak:.6g})")
    index = reached[0]
    if index == 0:
        return float(middles[0])
    fraction = (threshold - halves[index - 1]) / (halves[index] - halves[index - 1])
    return float(middles[index - 1] + fraction * (middles[index] - middles[index - 1]))


def worst(values, kind):
    """The (label, value) with the lowest value for kind "min", the highest for "max"."""
    if kind not in ("min", "max"):
        raise ValueError(f"kind must be 'min' or 'max', not {kind!r}")
    if not values:
        raise MeasurementError("no values to choose the worst from")
    for label, value in values.items():
        if math.isnan(value):
            raise MeasurementError(f"value for {label} is NaN")
    pick = min if kind == "min" else max
    return pick(values.items(), key=lambda item: item[1])


def print_worst(name, values, kind, where):
    """Print where the worst of values lies, as "where label", then the figure."""
    label, value = worst(values, kind)
    print(f"{where} {label}")
    print_figure(name, value)
    return label, value


def print_figure(name, value):
    """Print "name = value" for the sign-off tool."""
    if not FIGURE_NAME.fullmatch(name):
        raise MeasurementError(f"figure name {name!r} is not a plain identifier")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"figure {name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)
