"""Waveform measurements for the idac8 benches."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


# READING

def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested column names.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if not header:
        raise MeasureError(f"{path}: empty file")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    table = {}
    lowered = [name.lower() for name in header]
    for column in columns:
        if column.lower() not in lowered:
            raise MeasureError(f"{path}: no column {column} (has {' '.join(header)})")
        table[column] = data[:, lowered.index(column.lower())]
    time = table[columns[0]]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return table


# SAMPLING

def window_mean(time, value, start, stop):
    """Time-weighted mean of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    points_t = np.concatenate(([start], time[inside], [stop]))
    points_v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(points_v, points_t) / (stop - start))


def sample_codes(time, value, ends, window):
    """Mean of the waveform over `window` seconds ending at each time of `ends`."""
    return np.array([window_mean(time, value, end - window, end) for end in ends])


# STATIC LINEARITY

def endpoint_linearity(levels):
    """Endpoint INL and DNL, in LSB, of output levels ordered by code."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 3:
        raise MeasureError("need at least three codes")
    span = levels[-1] - levels[0]
    if span == 0 or not np.isfinite(span):
        raise MeasureError("zero or undefined full-scale span")
    lsb = span / (levels.size - 1)
    codes = np.arange(levels.size)
    inl = (levels - levels[0] - codes * lsb) / lsb
    dnl = np.diff(levels) / lsb - 1.0
    return inl, dnl, lsb


def code_errors(levels, codes, full_code=255):
    """Deviation in LSB of each level from the line through the code-0 and full-scale levels.

    Codes 0 and full_code may each appear several times; their levels are averaged.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes)
    if levels.shape != codes.shape:
        raise MeasureError("levels and codes differ in length")
    if not np.any(codes == 0) or not np.any(codes == full_code):
        raise MeasureError("code sequence lacks code 0 or the full-scale code")
    zero = levels[codes == 0].mean()
    full = levels[codes == full_code].mean()
    if full == zero:
        raise MeasureError("full-scale level equals the zero-code level")
    lsb = (full - zero) / full_code
    return (levels - zero) / lsb - codes, zero, full, lsb


def worst(values):
    """Value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


# SETTLING

def settling_time(time, value, edge, stop, final, band):
    """Time from `edge` to the last exit from final +- band within [edge, stop].

    Returns 0 when the waveform never leaves the band after the edge.
    """
    if band <= 0:
        raise MeasureError("settling band must be positive")
    if not time[0] <= edge < stop <= time[-1]:
        raise MeasureError(f"settling window {edge:.4g}..{stop:.4g} s outside the run")
    inside = (time >= edge) & (time <= stop)
    t = time[inside]
    error = np.abs(value[inside] - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise MeasureError("waveform still outside the band at the end of the window")
    # linear interpolation of the band crossing after the last outside sample
    e0, e1 = error[last], error[last + 1]
    t0, t1 = t[last], t[last + 1]
    crossing = t0 + (e0 - band) / (e0 - e1) * (t1 - t0) if e0 != e1 else t1
    return float(crossing - edge)


def edge_times(time, value, level, falling):
    """Times where the waveform crosses `level` in one direction, interpolated."""
    above = value > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


# RIPPLE

def peak_deviation(time, value, start, stop):
    """Largest |value - mean| over [start, stop], the mean taken over the same window."""
    mean = window_mean(time, value, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few samples in the ripple window")
    return float(np.max(np.abs(value[inside] - mean))), mean


def peak_to_peak(time, value, start, stop):
    """Largest minus smallest sample over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few samples in the window")
    return float(np.max(value[inside]) - np.min(value[inside]))


def lsb_of(full_scale, codes=255):
    """The corner's own LSB from its full-scale current."""
    if not math.isfinite(full_scale) or full_scale <= 0:
        raise MeasureError(f"full-scale current {full_scale} is not positive")
    return full_scale / codes


# SCRIPT ENTRY

def run(main, *arguments):
    """Run a post script, printing its figures; a failed measurement prints none and exits 1."""
    try:
        figures = main(*arguments)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
