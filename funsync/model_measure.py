import os

import numpy as np

from funsync.measure import MeasureError, _scalar, _vector

F_REF = 50e6


# CKV EDGE FILES
def read_edges(path):
    """CKV rising edge times in seconds from a model record (ns, one a line, '#' lines skipped)."""
    if not os.path.isfile(path):
        raise MeasureError(f"edge file not found: {path}")
    times = []
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            try:
                times.append(float(text) * 1e-9)
            except ValueError:
                raise MeasureError(f"{path}: line {number} is not a time: {text[:60]}") from None
    if len(times) < 2:
        raise MeasureError(f"{path}: {len(times)} edges, too few to measure")
    return _edges(times, "edges")


def _edges(values, name):
    edges = _vector(values, name)
    if np.any(np.diff(edges) <= 0):
        bad = int(np.flatnonzero(np.diff(edges) <= 0)[0])
        raise MeasureError(f"{name} must rise strictly (index {bad})")
    return edges


# PHASE ERROR AND SPURS
def phase_error(edges, fcw, f_ref=F_REF):
    """Phase error in radians of each edge against the ideal timeline of fcw times f_ref.

    A straight line is taken out, since the start phase is arbitrary and a frequency error over the
    record is no spur.
    """
    edges = _edges(edges, "edges")
    fcw = _scalar(fcw, "fcw")
    if fcw <= 0:
        raise MeasureError(f"fcw must be positive, got {fcw:g}")
    period = 1.0 / (fcw * _scalar(f_ref, "f_ref"))
    index = np.arange(len(edges))
    measured = (edges[-1] - edges[0]) / (len(edges) - 1)
    if abs(measured / period - 1) > 1e-3:
        raise MeasureError(f"the record runs at {1e-6 / measured:.3f} MHz, not at the channel's "
                           f"{1e-6 / period:.3f} MHz")
    error = edges - edges[0] - index * period
    if np.max(np.abs(np.diff(error))) > 0.25 * period:
        raise MeasureError("an edge is missing or extra: the phase jumps by more than a quarter period")
    error -= np.polyval(np.polyfit(index, error, 1), index)
    return 2 * np.pi * error / period, index * period


def blackman_harris(count):
    n = np.arange(count) / (count - 1)
    return (0.35875 - 0.48829 * np.cos(2 * np.pi * n) + 0.14128 * np.cos(4 * np.pi * n)
            - 0.01168 * np.cos(6 * np.pi * n))


def tone_dbc(phase, times, frequency):
    """Single-sideband level in dBc of a phase tone at one frequency, windowed.

    The window's sum normalises the transform at exactly the tone's frequency, so no bin has to
    fall on it.
    """
    window = blackman_harris(len(phase))
    value = np.sum(window * phase * np.exp(-2j * np.pi * frequency * times)) / np.sum(window)
    peak = 2 * abs(value)
    return 20 * np.log10(max(peak / 2, 1e-15))


def spur_levels(edges, fcw, offset, f_ref=F_REF, limit=25e6, min_periods=8):
    """Spur levels as (frequency, dBc) at each harmonic of offset up to limit."""
    offset = _scalar(offset, "offset")
    if offset <= 0:
        raise MeasureError(f"offset must be positive, got {offset:g}")
    phase, times = phase_error(edges, fcw, f_ref)
    span = times[-1] - times[0]
    if span * offset < min_periods:
        raise MeasureError(f"the record holds {span * offset:.1f} periods of the {offset / 1e6:g} MHz offset, "
                           f"{min_periods} needed")
    harmonics = range(1, int(limit / offset + 1e-9) + 1)
    return [(k * offset, tone_dbc(phase, times, k * offset)) for k in harmonics]


# WHOLE-SPECTRUM SPUR SEARCH
RESOLVE_BINS = 5        # lowest line, in 1/T, clear of the window's main lobe at zero
LOBE_BINS = 4           # main lobe half-width of the Blackman-Harris window, in 1/T
FLOOR_BINS = 64         # either side of a bin, for the median of the local noise
LINE_MARGIN_DB = 13.0   # over the mean noise of a bin
SIDELOBE_DB = 90.0      # below the strongest peak, the window's highest sidelobe
PAD = 4


def _record_lines(edges, fcw, low, high, margin, f_ref):
    """Lines of one record above its own noise, its highest threshold, and the lowest frequency
    that it resolves."""
    phase, times = phase_error(edges, fcw, f_ref)
    step = times[1] - times[0]
    span = len(phase) * step
    resolved = max(low, RESOLVE_BINS / span)
    if resolved + (LOBE_BINS + 1) / span > high:
        raise MeasureError(f"a record of {span * 1e6:.2f} us resolves nothing below {high / 1e6:g} MHz")

    window = blackman_harris(len(phase))
    grid = 1.0 / (PAD * span)
    top = int(np.ceil(high / grid)) + PAD * (FLOOR_BINS + LOBE_BINS) + 1
    spectrum = np.abs(np.fft.rfft(window * phase, PAD * len(phase))[:top]) / np.sum(window)
    power = np.maximum(spectrum, 1e-15) ** 2

    # The noise of a bin is exponential in power, so its mean is the local median over ln 2.
    bins = power[::PAD]
    if len(bins) <= 2 * FLOOR_BINS:
        raise MeasureError(f"a record of {len(phase)} edges is too short for the noise floor")
    padded = np.pad(bins, FLOOR_BINS, mode="reflect")
    floor = np.median(np.lib.stride_tricks.sliding_window_view(padded, 2 * FLOOR_BINS + 1), axis=1) / np.log(2)
    floor = np.interp(np.arange(len(power)), np.arange(len(bins)) * PAD, floor)
    threshold = np.maximum(floor * 10 ** (margin / 10), np.max(power[PAD:]) * 10 ** (-SIDELOBE_DB / 10))

    # A line is the highest point of its own main lobe, so leakage and sidelobes never count.
    lobe = LOBE_BINS * PAD
    first = max(int(np.ceil(resolved / grid)), lobe)
    last = min(int(np.floor(high / grid)), len(power) - lobe - 1)
    if last <= first:
        raise MeasureError(f"no bins between {resolved / 1e3:.1f} kHz and {high / 1e6:g} MHz")
    neighbours = np.lib.stride_tricks.sliding_window_view(np.pad(power, lobe, mode="edge"), 2 * lobe + 1)
    peaks = np.flatnonzero((power >= neighbours.max(axis=1)) & (power > threshold))
    peaks = peaks[(peaks >= first) & (peaks <= last)]

    lines = []
    for index in peaks:
        left, middle, right = 10 * np.log10(power[index - 1:index + 2])
        curvature = left - 2 * middle + right
        shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
        frequency = (index + shift) * grid
        lines.append((frequency, tone_dbc(phase, times, frequency)))
    band = slice(first, last + 1)
    return lines, 10 * np.log10(np.max(threshold[band])), resolved, span


def spur_search(records, low=10e3, high=25e6, margin=LINE_MARGIN_DB, f_ref=F_REF):
    """Worst line of the phase spectrum between low and high that stands above the noise in every
    record, from (edges, fcw) records of one channel.

    A line is a local maximum over the window's main lobe, margin dB above the mean noise of a bin
    around it, refined to its peak and read with tone_dbc. It must be seen in every record within
    two bins, and reads the worst of its levels. The noise could hide a line up to the highest
    threshold, so the level is the worst line or that threshold, whichever is higher, and the
    frequency is None where the threshold sets it. Returns a dict of level (dBc), frequency, lines
    ((frequency, dBc), worst first), threshold (dBc) and low, the lowest frequency searched, which
    is above the given low where a record is too short to resolve it.
    """
    records = list(records)
    if not records:
        raise MeasureError("no records to search for spurs")
    found = [_record_lines(edges, fcw, low, high, margin, f_ref) for edges, fcw in records]
    tolerance = 2.0 / min(span for *_, span in found)
    threshold = max(limit for _, limit, _, _ in found)
    resolved = max(start for _, _, start, _ in found)

    lines = []
    for frequency, level in found[0][0]:
        if frequency < resolved:
            continue
        levels = [level]
        for others, *_ in found[1:]:
            near = [other for where, other in others if abs(where - frequency) <= tolerance]
            if not near:
                break
            levels.append(max(near))
        else:
            lines.append((frequency, max(levels)))
    lines.sort(key=lambda line: line[1], reverse=True)
    if lines and lines[0][1] >= threshold:
        frequency, level = lines[0]
    else:
        frequency, level = None, threshold
    return {"level": level, "frequency": frequency, "lines": lines, "threshold": threshold, "low": resolved}


# CALIBRATED DTC GAIN
def dtc_gain_errors(codes, fcw, delays, window=64, f_ref=F_REF):
    """Gain error of the DTC as the logic drives it, in % of one DCO period, for each window.

    Between two loop cycles the fraction moves by f = frac(fcw), or by f - 1 when it wraps, and the
    DTC delay by (1 - fraction) periods must move the other way. A rising code marks the wrap. The
    gain is the least-squares ratio of the delay steps that the table gives to those intended.
    """
    codes = _vector(codes, "codes")
    delays = _vector(delays, "delays")
    fcw = _scalar(fcw, "fcw")
    step = fcw % 1.0
    if step < 0.05 or step > 0.95:
        raise MeasureError(f"fcw {fcw:g} has too small a fraction to show the DTC gain")
    if np.any(codes < 0) or np.any(codes >= len(delays)) or np.any(codes != np.round(codes)):
        raise MeasureError("codes must be whole numbers inside the delay table")
    if len(codes) < window + 1:
        raise MeasureError(f"{len(codes)} codes, fewer than one window of {window}")
    period = 1.0 / (fcw * _scalar(f_ref, "f_ref"))
    moved = np.diff(delays[codes.astype(int)]) / period
    intended = np.where(np.diff(codes) > 0, 1.0 - step, -step)
    errors = []
    for end in range(window, len(moved) + 1):
        part = slice(end - window, end)
        gain = np.dot(moved[part], intended[part]) / np.dot(intended[part], intended[part])
        errors.append(100 * (gain - 1))
    return np.array(errors)


def table_k_ref(delays, fcw, f_ref=F_REF):
    """DTC codes a reference period that the delay table gives on the channel: one DCO period over
    the slope of the least-squares line through the codes from zero to one DCO period, times FCW."""
    delays = _vector(delays, "delays")
    fcw = _scalar(fcw, "fcw")
    period = 1.0 / (fcw * _scalar(f_ref, "f_ref"))
    span = delays - delays[0]
    if not np.any(span >= period):
        raise MeasureError(f"the delay table spans {np.max(span) * 1e9:.3f} ns, short of one DCO period")
    # Mismatch can make a code step back, so the span is searched for its first code past one period
    top = int(np.argmax(span >= period)) + 1
    if top < 8:
        raise MeasureError("the delay table reaches one DCO period within fewer than 8 codes")
    slope = np.polyfit(np.arange(top), delays[:top], 1)[0]
    return period / slope * fcw


def settle_time(times, errors, tolerance=1.0):
    """Time after which every error stays within tolerance, or None if the last one is outside."""
    times = _vector(times, "times")
    errors = _vector(errors, "errors")
    if len(times) != len(errors) or not len(times):
        raise MeasureError("times and errors must be equal and not empty")
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if not len(outside):
        return times[0]
    if outside[-1] == len(errors) - 1:
        return None
    return times[outside[-1] + 1]
