import os
import sys

import numpy as np

from funsync.measure import MeasureError, average_power, crossings, inl_and_range, read_wrdata

# BENCH SCHEDULE
PERIOD = 20e-9
FULL_EDGE = 40e-9  # reference edge that carries the full code
FULL_CODE = 511
BITS = 9
SPAN = 1.25e-9  # one 800 MHz period
SEGMENT = 32  # codes of one coarse unit
PROFILE_CODES = 2 * SEGMENT  # read one by one, with coarse cell 1 off and then on
MIDDLE = 16  # fine code of the check reading in each later segment
GROSS_MISS = 0.75  # of the mean step, a check reading missed by segments that share no profile
WAVE_FILE = "dtc_wave.txt"
TABLE_FILE = "dtc_delays.csv"
CODE_COLUMNS = tuple(f"v(code{bit})" for bit in range(BITS))
COLUMNS = ("time", "v(ref_src)", "v(fref_dly)") + CODE_COLUMNS + ("v(vdd_dtc)", "i(vdut)")


def reference_edges(t, ref_src, vdd, least=4):
    # The kit inverter turns the falling source edge into the FREF rising edge. The bench sizes the
    # sweep to the corner, so every edge with a whole period after it counts.
    edges = crossings(t, ref_src, vdd / 2, "fall")
    edges = edges[(edges > FULL_EDGE - PERIOD / 4) & (edges + PERIOD <= t[-1])]
    if len(edges) < least:
        raise MeasureError(f"found {len(edges)} whole reference periods from {FULL_EDGE:g} s, the bench needs "
                           f"the full code and at least {least - 1} codes from zero")
    if np.any(np.abs(np.diff(edges) - PERIOD) > PERIOD / 100):
        raise MeasureError("reference edges are not one period apart")
    return edges


def schedule(count, first=0):
    return np.concatenate(([FULL_CODE], first + np.arange(count - 1)))


def segment_schedule(last):
    """Codes 0 to 63 one by one, then the first, middle and last code of each later segment up to the
    one that holds last, in rising order so that each segment starts just after the one before ends."""
    codes = list(range(PROFILE_CODES))
    for base in range(PROFILE_CODES, last + 1, SEGMENT):
        codes += [base, base + MIDDLE, base + SEGMENT - 1]
    return codes


def applied_codes(t, bits, vdd, edges):
    codes = np.zeros(len(edges), dtype=int)
    for bit, wave in enumerate(bits):
        codes |= (np.interp(edges, t, wave) > vdd / 2).astype(int) << bit
    return codes


def check_schedule(codes, first=0, expected=None):
    expected = schedule(len(codes), first) if expected is None else np.asarray(expected)
    if len(codes) != len(expected):
        raise MeasureError(f"found {len(codes)} reference edges, the bench schedule applies {len(expected)} codes")
    wrong = np.flatnonzero(codes != expected)
    if len(wrong):
        edge = int(wrong[0])
        raise MeasureError(f"CODE at reference edge {edge} reads {codes[edge]}, the bench schedule applies "
                           f"{expected[edge]}")


def code_delays(t, fref_dly, vdd, edges):
    rises = crossings(t, fref_dly, vdd / 2, "rise")
    slot = np.searchsorted(rises, edges)
    delays = np.full(len(edges), np.nan)
    inside = slot < len(rises)
    delays[inside] = rises[slot[inside]] - edges[inside]
    missing = np.flatnonzero(~(delays < PERIOD / 2))
    if len(missing):
        raise MeasureError(f"no FREF_DLY rising edge within half a period of reference edge {missing[0]}")
    return delays


def spurious_edges(t, fref_dly, vdd, edges):
    # Every period must hold exactly one rise and one fall, at each of three levels
    worst = 0
    bounds = np.append(edges, edges[-1] + PERIOD)
    for fraction in (0.2, 0.5, 0.8):
        counts = []
        for edge in ("rise", "fall"):
            times = crossings(t, fref_dly, fraction * vdd, edge)
            counts.append(np.histogram(times, bins=bounds)[0])
        extra = sum(int(np.sum(np.abs(count - 1))) for count in counts)
        worst = max(worst, extra)
    return worst


def inl_fundamental(codes, delays, span=SPAN):
    reach = np.flatnonzero(delays - delays[0] >= span)
    if not len(reach):
        raise MeasureError(f"codes never span {span:g} s")
    count = int(reach[0]) + 1
    x, y = codes[:count], delays[:count]
    residual = y - np.polyval(np.polyfit(x, y, 1), x)
    phase = np.exp(-2j * np.pi * np.arange(count) / count)
    return 2 * abs(np.sum(residual * phase)) / count


def measure_part(data, first=0, expected=None):
    """Delays of one run, whose codes count up from first after the full code unless the run applies
    the listed codes after it."""
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise MeasureError(f"wave file lacks {', '.join(missing)}")
    t = data["time"]
    vdd = float(np.median(data["v(vdd_dtc)"]))
    if not 1.5 < vdd < 2.1:
        raise MeasureError(f"supply reads {vdd:g} V")

    edges = reference_edges(t, data["v(ref_src)"], vdd)
    codes = applied_codes(t, [data[name] for name in CODE_COLUMNS], vdd, edges)
    check_schedule(codes, first, None if expected is None else [FULL_CODE] + list(expected))
    measured = code_delays(t, data["v(fref_dly)"], vdd, edges)
    return {
        "codes": codes[1:],
        "delays": measured[1:],
        "full": measured[0],
        "glitches": spurious_edges(t, data["v(fref_dly)"], vdd, edges),
        "power": average_power(t, data["i(vdut)"], data["v(vdd_dtc)"], edges[1], edges[-1] + PERIOD),
        "seconds": edges[-1] + PERIOD - edges[1],
    }


def combine(parts):
    """Figures of sweep runs that cover the codes from zero, each run after the first repeating the
    last code of the run before it, whose two delays give the step at the junction."""
    codes, delays, junctions = [parts[0]["codes"]], [parts[0]["delays"]], []
    for before, after in zip(parts, parts[1:]):
        if not len(after["codes"]) or after["codes"][0] != before["codes"][-1]:
            raise MeasureError("a sweep run does not start on the last code of the run before it")
        junctions.append(after["delays"][0] - before["delays"][-1])
        codes.append(after["codes"][1:])
        delays.append(after["delays"][1:])
    codes, delays = np.concatenate(codes), np.concatenate(delays)
    if codes[0] != 0 or np.any(np.diff(codes) != 1):
        raise MeasureError("the sweep runs do not cover the codes from zero one by one")
    full = parts[0]["full"]
    figures = code_figures(codes, delays, full, parts)
    if junctions:
        # every run repeats the full code, so its spread is the bench's own repeatability
        fulls = [part["full"] for part in parts]
        figures["junction_ps"] = max(junctions, key=abs) * 1e12
        figures["full_spread_ps"] = (max(fulls) - min(fulls)) * 1e12
    return figures, np.append(delays, full)


def code_figures(codes, delays, full, parts):
    inl, _, lsb = inl_and_range(codes, delays, SPAN)
    seconds = sum(part["seconds"] for part in parts)
    power = sum(part["power"] * part["seconds"] for part in parts) / seconds
    return {
        "range_ns": (full - delays[0]) * 1e9,
        "inl_ps": inl * 1e12,
        "inl_fund_ps": inl_fundamental(codes, delays) * 1e12,
        "lsb_ps": lsb * 1e12,
        "d0_ns": delays[0] * 1e9,
        "step_min_ps": np.min(np.diff(delays)) * 1e12,
        "glitches": sum(part["glitches"] for part in parts),
        "power_mw": power * 1e3,
    }


# SEGMENT RUN

def reconstruct(codes, delays):
    """Delay of every code up to the end of the last segment read. Segments from code 64 on take the
    fine profile of segment 1 (codes 32 to 63), stretched to meet their own first and last readings."""
    measured = {}
    for code, delay in zip(codes, delays):
        if int(code) in measured:
            raise MeasureError(f"code {int(code)} is read twice")
        measured[int(code)] = float(delay)
    missing = [code for code in range(PROFILE_CODES) if code not in measured]
    if missing:
        raise MeasureError(f"no reading of code {missing[0]}, the profile needs every code below {PROFILE_CODES}")

    profile = np.array([measured[SEGMENT + fine] - measured[SEGMENT] for fine in range(SEGMENT)])
    if profile[-1] <= 0:
        raise MeasureError(f"the fine bank adds {profile[-1] * 1e12:.2f} ps over segment 1")
    table = [measured[code] for code in range(PROFILE_CODES)]
    misses = {}
    base = PROFILE_CODES
    while base in measured:
        ends = [base + SEGMENT - 1, base + MIDDLE]
        absent = [code for code in ends if code not in measured]
        if absent:
            raise MeasureError(f"segment from code {base} has no reading of code {absent[0]}")
        segment = measured[base] + profile * (measured[ends[0]] - measured[base]) / profile[-1]
        misses[ends[1]] = segment[MIDDLE] - measured[ends[1]]
        table += list(segment)
        base += SEGMENT
    extra = sorted(set(measured) - set(range(base)))
    if extra:
        raise MeasureError(f"code {extra[0]} lies outside every segment read from its first code")
    return np.arange(len(table)), np.array(table), misses


def analyse_segments(data, last, ordered=False):
    """Figures of the segment run, with the delay of every code up to the end of its last segment and of
    the full code. An ordered run applies all those codes in turn, but only the readings of the segment
    schedule count, because the other edges ran on loose tolerances."""
    timed = segment_schedule(last)
    part = measure_part(data, expected=range(timed[-1] + 1) if ordered else timed)
    readings = np.isin(part["codes"], timed)
    codes, delays, misses = reconstruct(part["codes"][readings], part["delays"][readings])
    if not misses:
        raise MeasureError(f"no segment read past code {PROFILE_CODES - 1}")
    figures = code_figures(codes, delays, part["full"], [part])
    code, miss = max(misses.items(), key=lambda item: abs(item[1]))
    if abs(miss) * 1e12 > GROSS_MISS * figures["lsb_ps"]:
        raise MeasureError(f"the segment profile misses code {code} by {miss * 1e12:.2f} ps, more than "
                           f"{GROSS_MISS:g} of the {figures['lsb_ps']:.2f} ps mean step")
    figures["segment_miss_ps"] = miss * 1e12
    figures["segment_miss_code"] = code
    return figures, np.append(delays, part["full"])


def analyse(data):
    return combine([measure_part(data)])


def write_table(path, delays):
    codes = np.append(np.arange(len(delays) - 1), FULL_CODE)
    np.savetxt(path, np.column_stack((codes, delays)), fmt=("%d", "%.6e"),
               delimiter=",", header="code,delay_s", comments="")


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], WAVE_FILE)
    else:
        print("dtc_post: give the wave file, or run under signoff (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures, delays = analyse(read_wrdata(path))
    except MeasureError as error:
        print(f"dtc_post: {error}", file=sys.stderr)
        return 1

    write_table(os.path.join(os.path.dirname(os.path.abspath(path)), TABLE_FILE), delays)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
