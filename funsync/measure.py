import os

import numpy as np


class MeasureError(Exception):
    pass


# INPUT CHECKS

def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasureError(f"{name} holds a NaN or infinite value at index {bad}")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} must be finite, got {number}")
    return number


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        listing = ", ".join(f"{name} has {count}" for name, count in lengths.items())
        raise MeasureError(f"arrays differ in length: {listing}")


def _waveform(t, v, level):
    t = _vector(t, "t")
    v = _vector(v, "v")
    _same_length(t=t, v=v)
    level = _scalar(level, "level")
    if np.any(np.diff(t) < 0):
        bad = int(np.flatnonzero(np.diff(t) < 0)[0])
        raise MeasureError(f"t decreases after index {bad} ({t[bad]:g} s to {t[bad + 1]:g} s)")
    return t, v, level


# WRDATA FILES

def read_wrdata(path):
    if not os.path.isfile(path):
        raise MeasureError(f"wrdata file not found: {path}")
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header_line, names = lines[0]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: line {header_line} is numeric, expected a header of vector names "
                           "(set wr_vecnames before wrdata)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header {names}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, header has {len(names)} "
                               "(a file without wr_singlescale repeats the scale per vector)")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {' '.join(fields)[:80]}") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}: line {number} holds a NaN or infinite value")
        rows.append(row)

    table = np.array(rows)
    data = {name: table[:, column] for column, name in enumerate(names)}

    # Bare node names as aliases
    for name in names:
        lower = name.lower()
        if lower.startswith("v(") and lower.endswith(")"):
            data.setdefault(name[2:-1], data[name])
    return data


# EDGES AND PERIODS

def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v, level = _waveform(t, v, level)

    # One state for both edges, so rises and falls always alternate
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def _rising_edges(t, v, level, skip):
    if int(skip) != skip or skip < 0:
        raise MeasureError(f"skip must be a whole number of edges >= 0, got {skip!r}")
    edges = crossings(t, v, level, "rise")[int(skip):]
    if len(edges) < 2:
        raise MeasureError(f"need two rising edges through {level:g} after skipping {skip}, found {len(edges)}")
    return edges


def periods(t, v, level, skip=0):
    return np.diff(_rising_edges(t, v, level, skip))


def frequency(t, v, level, skip=0):
    edges = _rising_edges(t, v, level, skip)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def pulse_widths(t, v, level):
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if len(rises) and len(falls) and rises[0] < falls[0]:
        highs = falls[:len(rises)] - rises[:len(falls)]
        lows = rises[1:len(falls) + 1] - falls[:len(rises) - 1]
    else:
        lows = rises[:len(falls)] - falls[:len(rises)]
        highs = falls[1:len(rises) + 1] - rises[:len(falls) - 1]
    return highs, lows


def min_pulse_fraction(t, v, level, period):
    period = _scalar(period, "period")
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period:g}")
    highs, lows = pulse_widths(t, v, level)
    if not len(highs) or not len(lows):
        raise MeasureError(f"need one whole high and one whole low pulse through {level:g}, "
                           f"found {len(highs)} high and {len(lows)} low")
    return min(highs.min(), lows.min()) / period


# SUPPLY POWER

def average_power(t, current, vdd, t0, t1):
    t = _vector(t, "t")
    current = _vector(current, "current")
    _same_length(t=t, current=current)
    if np.ndim(vdd) == 0:
        vdd = np.full_like(t, _scalar(vdd, "vdd"))
    else:
        vdd = _vector(vdd, "vdd")
        _same_length(t=t, vdd=vdd)
    t0 = _scalar(t0, "t0")
    t1 = _scalar(t1, "t1")
    if t0 >= t1:
        raise MeasureError(f"empty power window: t0 = {t0:g} s is not before t1 = {t1:g} s")
    if len(t) < 2 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"power window {t0:g} to {t1:g} s lies outside the data "
                           f"({t[0] if len(t) else float('nan'):g} to {t[-1] if len(t) else float('nan'):g} s)")
    if np.any(np.diff(t) < 0):
        raise MeasureError("t decreases, cannot integrate")

    # The branch current of a source that delivers power is negative
    power = -vdd * current
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    energy = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    mean = energy / (t1 - t0)
    if mean < 0:
        raise MeasureError(f"supply absorbs {-mean:g} W on average; pass the branch current of the "
                           "supply source itself, i(vdd), which is negative while it delivers power")
    return mean


# DTC LINEARITY

def inl_and_range(codes, delays, span=None):
    codes = _vector(codes, "codes")
    delays = _vector(delays, "delays")
    _same_length(codes=codes, delays=delays)
    if len(codes) < 3:
        raise MeasureError(f"need at least 3 codes for a line fit, got {len(codes)}")
    order = np.argsort(codes, kind="stable")
    codes, delays = codes[order], delays[order]
    if np.any(np.diff(codes) == 0):
        repeated = codes[np.flatnonzero(np.diff(codes) == 0)[0]]
        raise MeasureError(f"code {repeated:g} appears more than once")
    full_range = delays[-1] - delays[0]

    # Fit window: up to the first code that reaches span
    count = len(codes)
    if span is not None:
        span = _scalar(span, "span")
        if span <= 0:
            raise MeasureError(f"span must be positive, got {span:g}")
        reached = np.flatnonzero(np.abs(delays - delays[0]) >= span)
        if not len(reached):
            raise MeasureError(f"codes never span {span:g} s, full range is {full_range:g} s")
        count = int(reached[0]) + 1
        if count < 3:
            raise MeasureError(f"only {count} codes cover the span of {span:g} s, need at least 3 for a line fit")

    x, y = codes[:count], delays[:count]
    slope, offset = np.polyfit(x, y, 1)
    inl = np.max(np.abs(y - (slope * x + offset)))
    return float(inl), float(full_range), float(slope)


# LOOP PHASE AND LOCK

def reference_phase(edge_times, t_ref0, t_ref, fcw):
    edges = _vector(edge_times, "edge_times")
    t_ref0 = _scalar(t_ref0, "t_ref0")
    t_ref = _scalar(t_ref, "t_ref")
    fcw = _scalar(fcw, "fcw")
    if t_ref <= 0 or fcw <= 0:
        raise MeasureError(f"t_ref and fcw must be positive, got {t_ref:g} s and {fcw:g}")
    if not len(edges):
        raise MeasureError("no CKV edges given")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge_times must rise strictly")
    if edges[-1] < t_ref0:
        raise MeasureError(f"every edge comes before the first reference edge at {t_ref0:g} s")

    cycles = int(np.floor((edges[-1] - t_ref0) / t_ref)) + 1
    starts = t_ref0 + np.arange(cycles) * t_ref
    found = np.searchsorted(edges, starts, side="left")
    missing = np.flatnonzero((found >= len(edges)) | (edges[np.minimum(found, len(edges) - 1)] >= starts + t_ref))
    if len(missing):
        k = int(missing[0])
        raise MeasureError(f"no CKV edge in reference cycle {k} ({starts[k]:g} to {starts[k] + t_ref:g} s)")
    return np.mod((edges[found] - t_ref0) / (t_ref / fcw), 1.0)


def phase_errors(phases, settle_cycles=10):
    phases = _vector(phases, "phases")
    if int(settle_cycles) != settle_cycles or settle_cycles < 1:
        raise MeasureError(f"settle_cycles must be a whole number >= 1, got {settle_cycles!r}")
    if settle_cycles > len(phases):
        raise MeasureError(f"settle_cycles {settle_cycles} exceeds the {len(phases)} phases given")

    # Circular mean, because the settled phase may sit across the 0/1 wrap
    vector = np.mean(np.exp(2j * np.pi * phases[-int(settle_cycles):]))
    if abs(vector) < 0.1:
        raise MeasureError(f"the last {settle_cycles} phases are spread over the whole cycle "
                           f"(resultant length {abs(vector):.3f}); the loop has not settled")
    settled = np.angle(vector) / (2 * np.pi)
    return np.mod(phases - settled + 0.5, 1.0) - 0.5


def lock_cycles(errors, tolerance=0.05):
    errors = _vector(errors, "errors")
    tolerance = _scalar(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance:g}")
    if not len(errors):
        raise MeasureError("no phase errors given")
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if not len(outside):
        return len(errors)
    return len(errors) - 1 - int(outside[-1])
