import os
import sys

from funsync.measure import MeasureError

BANDS = 32
FINE_TOP = 255
TRIM_CODES = 8
TRIM_RESET = 1
WINDOW = (600e6, 800e6)      # range the band plan must cover
TARGET = 785e6               # loop preset target
GAIN_CODES = (112, 144)      # fine codes around 128 for the fine gain


def read_sweep(path):
    """Return (ends, plans) from the deck's sweep file.

    ends holds the TRIM search runs at fine 128 as {(trim, band): hertz}. plans holds one band
    plan a TRIM code in the deck's order, as {trim: ({(band, fine): hertz}, {(band, fine): watts},
    {fine: hertz})}. The last plan is the code of the fine runs and the only one with the scan,
    every code of one band read in a single run.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no sweep file, the deck did not run")
    ends, plans, scan_bands = {}, {}, set()
    current = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                if words[0] == "trim" and len(words) == 2:
                    trim = int(words[1])
                    if trim in plans or not 0 <= trim < TRIM_CODES:
                        raise MeasureError(f"{path}:{number}: TRIM {trim} out of range or swept twice")
                    current = plans[trim] = ({}, {}, {})
                    continue
                if words[0] == "end" and len(words) == 5:
                    key, value = (int(words[1]), int(words[2])), float(words[4])
                elif len(words) == 4 and words[0] in ("freq", "power", "scan"):
                    band, fine, value = int(words[1]), int(words[2]), float(words[3])
                else:
                    raise ValueError
            except ValueError:
                raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}") from None
            # A failed measure leaves a negative or infinite value
            if not 0 < value < 1e12:
                what = f"TRIM {key[0]} band {key[1]}" if words[0] == "end" else f"{words[0]} of band {band} fine {fine}"
                raise MeasureError(f"{path}:{number}: {what} was not measured")
            if words[0] == "end":
                ends[key] = value
                continue
            if current is None:
                raise MeasureError(f"{path}:{number}: a run before the first TRIM code")
            freqs, powers, scan = current
            if words[0] == "scan":
                if fine in scan:
                    raise MeasureError(f"{path}:{number}: fine code {fine} scanned twice")
                scan[fine] = value
                scan_bands.add(band)
            else:
                (freqs if words[0] == "freq" else powers)[(band, fine)] = value
    if not plans:
        raise MeasureError(f"{path}: no band plan")
    for trim, (freqs, _, scan) in plans.items():
        missing = [(b, f) for b in range(BANDS) for f in (0, FINE_TOP) if (b, f) not in freqs]
        if missing:
            raise MeasureError(f"{path}: TRIM {trim}: {len(missing)} band ends missing, "
                               f"first band {missing[0][0]} fine {missing[0][1]}")
    if any(scan for _, _, scan in list(plans.values())[:-1]):
        raise MeasureError(f"{path}: a fine scan outside the last TRIM code, where the fine runs are")
    if len(scan_bands) > 1:
        raise MeasureError(f"{path}: the fine scan ran on bands {sorted(scan_bands)}, not one band")
    scan = list(plans.values())[-1][2]
    missing = [fine for fine in range(FINE_TOP + 1) if fine not in scan]
    if missing:
        raise MeasureError(f"{path}: {len(missing)} codes of the fine scan missing, first {missing[0]}")
    return ends, plans


def trim_codes(ends):
    """The TRIM codes that a band search can leave, and the one that it leaves for TARGET.

    From TRIM_RESET the search steps down while band 31 at fine 128 stays above the channel and up
    while band 0 stays below it. Stepping for channels at the two ends of WINDOW gives the codes
    from the first to the last of the returned range, as (low, high, target code).
    """
    def reading(trim, band):
        if (trim, band) not in ends:
            raise MeasureError(f"no TRIM search run at TRIM {trim}, band {band}")
        return ends[(trim, band)]

    low = high = TRIM_RESET
    while low > 0 and reading(low, BANDS - 1) > WINDOW[0]:
        low -= 1
    while high < TRIM_CODES - 1 and reading(high, 0) < WINDOW[1]:
        high += 1
    target = TRIM_RESET
    if reading(TRIM_RESET, 0) < TARGET:
        target = next((t for t in range(TRIM_RESET + 1, high + 1) if reading(t, 0) >= TARGET), high)
    elif reading(TRIM_RESET, BANDS - 1) > TARGET:
        target = next((t for t in range(TRIM_RESET - 1, low - 1, -1) if reading(t, BANDS - 1) <= TARGET), low)
    # the end runs at the codes reached, which the loops above skip at codes 0 and 7
    reading(low, BANDS - 1)
    reading(high, 0)
    return low, high, target


def carry_steps(scan):
    """Frequency drop at each carry of the fine bank, in mean steps of the bank, as {code: steps}.

    A carry is the step from code 2k-1 to 2k, where more than one bit flips. A higher code must
    lower the frequency, so a step the right way is positive and one the wrong way negative.
    """
    mean = abs(scan[0] - scan[FINE_TOP]) / FINE_TOP
    if not mean > 0:
        raise MeasureError("the fine scan reads the same frequency at codes 0 and 255")
    return {code: (scan[code - 1] - scan[code]) / mean for code in range(2, FINE_TOP + 1, 2)}


def band_overlaps(freqs):
    """Overlap of each pair of adjacent bands n and n+1, as a share of their band step.

    Band n spans [f(n, 255), f(n, 0)]. The overlap is the width of the interval shared by bands
    n and n+1 (negative for a gap) over the band step f(n, 0) - f(n+1, 0). Bands must fall with
    the code, so a pair whose step is zero or negative counts as -1. Only pairs whose joint
    span reaches into 600 to 800 MHz are returned, as {n: share}.
    """
    shares = {}
    for band in range(BANDS - 1):
        high = (freqs[(band, FINE_TOP)], freqs[(band, 0)])
        low = (freqs[(band + 1, FINE_TOP)], freqs[(band + 1, 0)])
        if max(high[1], low[1]) < WINDOW[0] or min(high[0], low[0]) > WINDOW[1]:
            continue
        step = high[1] - low[1]
        shared = min(high[1], low[1]) - max(high[0], low[0])
        shares[band] = shared / step if step > 0 else -1.0
    if not shares:
        raise MeasureError("no pair of bands reaches into 600 to 800 MHz")
    return shares


def nearest_band(freqs, target=TARGET, fine=128):
    runs = {band: f for (band, code), f in freqs.items() if code == fine}
    if not runs:
        raise MeasureError(f"no run at fine code {fine}")
    band = min(runs, key=lambda b: abs(runs[b] - target))
    return band, runs[band]


def gain_band(freqs, near):
    """The band nearest band `near` that the deck ran at both GAIN_CODES.

    The deck picks it by the centre of its fine range, which can be a neighbour of the band
    nearest 785 MHz at fine code 128 when the bank is not linear.
    """
    low, high = GAIN_CODES
    bands = [band for (band, code) in freqs if code == low and (band, high) in freqs]
    if not bands:
        raise MeasureError(f"no band has the fine gain runs at codes {low} and {high}")
    return min(bands, key=lambda band: abs(band - near))


def fine_gain(freqs, band):
    """MHz per fine LSB at band, from the runs at the two GAIN_CODES."""
    low, high = GAIN_CODES
    if (band, low) not in freqs or (band, high) not in freqs:
        raise MeasureError(f"band {band} lacks the fine gain runs at codes {low} and {high}")
    return (freqs[(band, low)] - freqs[(band, high)]) / (high - low) / 1e6


def band_figures(freqs):
    return {
        "fmin_mhz": min(freqs[(b, FINE_TOP)] for b in range(BANDS)) / 1e6,
        "fmax_mhz": max(freqs[(b, 0)] for b in range(BANDS)) / 1e6,
        "overlap_pct": 100 * min(band_overlaps(freqs).values()),
        "ceiling_mhz": max(freqs.values()) / 1e6,
    }


def plan_figures(freqs, powers, scan):
    carries = carry_steps(scan)
    worst = min(carries, key=carries.get)
    band, f785 = nearest_band(freqs)
    if (band, 128) not in powers:
        raise MeasureError(f"no power run at band {band}")
    return {
        **band_figures(freqs),
        "kdco_fine_mhz": fine_gain(freqs, gain_band(freqs, band)),
        "power_mw": powers[(band, 128)] * 1e3,
        "band_785": band,
        "f785_mhz": f785 / 1e6,
        "fine_carry_min_lsb": carries[worst],
        "fine_carry_worst_code": worst,
        "fine_lsb_mhz": abs(scan[0] - scan[FINE_TOP]) / FINE_TOP / 1e6,
    }


def figures(ends, plans):
    """Figures over every TRIM code that a band search can leave, and the fine runs at the code
    it leaves for TARGET.

    The band range and the ceiling take the widest reading of any of those codes, and the overlap
    the narrowest.
    """
    low, high, target = trim_codes(ends)
    if sorted(plans) != list(range(low, high + 1)):
        raise MeasureError(f"band plans at TRIM {sorted(plans)}, but the search reaches {low} to {high}")
    if list(plans)[-1] != target:
        raise MeasureError(f"the fine runs are at TRIM {list(plans)[-1]}, but a search for 785 MHz leaves {target}")
    values = plan_figures(*plans[target])
    every = [band_figures(freqs) for freqs, _, _ in plans.values()]
    values["fmin_mhz"] = min(v["fmin_mhz"] for v in every)
    values["fmax_mhz"] = max(v["fmax_mhz"] for v in every)
    values["overlap_pct"] = min(v["overlap_pct"] for v in every)
    values["ceiling_mhz"] = max(max(v["ceiling_mhz"] for v in every), max(ends.values()) / 1e6)
    values["trim_low"] = low
    values["trim_high"] = high
    values["trim_785"] = target
    return values


def main(argv):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(directory, "dco_sweep.txt")
    try:
        values = figures(*read_sweep(path))
    except MeasureError as error:
        print(f"dco_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
