import os
import re
import sys

import numpy as np

from funsync.measure import MeasureError, crossings, read_wrdata

BITS = 5
MODULUS = 2 ** BITS
BAND = 0.1         # settled within this share of VDD of the rail
MIN_WORDS = 33     # one whole count and its wrap
CLOCKS_MHZ = (600, 800, 1500)
CLOCK_TOLERANCE = 0.01


def _at(t, v, time):
    return float(np.interp(time, t, v))


def _settle_time(t, v, target, band, start, end):
    # Last exit from the band around target inside [start, end), or end if never settled
    inside = (t > start) & (t < end)
    index = np.flatnonzero(inside)
    times = np.concatenate(([start], t[index], [end]))
    values = np.concatenate(([_at(t, v, start)], v[index], [_at(t, v, end)]))
    outside = np.abs(values - target) > band
    if not outside.any():
        return start
    last = int(np.flatnonzero(outside)[-1])
    if last == len(times) - 1:
        return end
    bound = target + band if values[last] > target else target - band
    v0, v1 = values[last], values[last + 1]
    return times[last] + (bound - v0) / (v1 - v0) * (times[last + 1] - times[last])


def check_counter(t, vdd, ckv, rst_n, bits, div32, hertz=None):
    """Check every CKV cycle of one counter. bits holds Q0 first, hertz is the nominal clock."""
    if len(bits) != BITS:
        raise MeasureError(f"expected {BITS} count bits, got {len(bits)}")
    level = vdd / 2
    band = BAND * vdd
    t = np.asarray(t, dtype=float)

    rises = crossings(t, ckv, level, "rise")
    falls = crossings(t, ckv, level, "fall")
    if len(rises) < 2:
        raise MeasureError(f"CKV has {len(rises)} rising edges, need at least 2")
    if hertz is not None:
        clock = (len(rises) - 1) / (rises[-1] - rises[0])
        if abs(clock / hertz - 1) > CLOCK_TOLERANCE:
            raise MeasureError(f"CKV runs at {clock / 1e6:.1f} MHz, expected {hertz / 1e6:.1f} MHz")
    releases = crossings(t, rst_n, level, "rise")
    if len(releases) != 1 or rst_n[0] > level:
        raise MeasureError(f"RST_N must start low and rise once, it rises {len(releases)} times")
    release = releases[0]

    words = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"CKV cycle at {start * 1e9:.3f} ns has {len(inside)} falling edges")
        fall = inside[0]

        # Count of rising edges since reset release, this one included
        count = int(np.sum((rises > release) & (rises <= start))) % MODULUS
        targets = [((count >> bit) & 1) * vdd for bit in range(BITS)]

        # Settling is timed to the rail each bit ends on, right or wrong
        rails = [vdd * float(_at(t, v, end) > level) for v in bits]
        settle = max(_settle_time(t, v, rail, band, start, end) for v, rail in zip(bits, rails)) - start
        sampled = all(abs(_at(t, v, fall) - target) <= band for v, target in zip(bits, targets))
        counted = all(abs(_at(t, v, end) - target) <= band for v, target in zip(bits, targets))
        divided = abs(_at(t, div32, end) - targets[BITS - 1]) <= band
        words.append((start > release, sampled and counted and divided, settle))

    counting = [word for word in words if word[0]]
    if len(counting) < MIN_WORDS:
        raise MeasureError(f"{len(counting)} whole CKV cycles after reset release, need {MIN_WORDS}")
    if len(counting) == len(words):
        raise MeasureError("no whole CKV cycle while RST_N is low, so the reset is not checked")
    errors = sum(1 for word in words if not word[1])
    settle = max(word[2] for word in words)
    return {"words": len(words), "errors": errors, "settle": settle}


def counters(data, hertz=None):
    tags = sorted(name[:-len(".ckv")] for name in data if name.endswith(".ckv") and not name.startswith("v("))
    if not tags:
        raise MeasureError("no counter found: expected vectors named v(TAG.ckv)")
    if "vdd" not in data:
        raise MeasureError("supply vector v(vdd) missing")
    vdd = float(np.median(data["vdd"]))
    if vdd < 0.5:
        raise MeasureError(f"supply reads {vdd:g} V")

    results = {}
    for tag in tags:
        names = [f"{tag}.rst_n", f"{tag}.div32"] + [f"{tag}.q{bit}" for bit in range(BITS)]
        missing = [name for name in names if name not in data]
        if missing:
            raise MeasureError(f"counter {tag}: vectors missing: {', '.join(missing)}")
        bits = [data[f"{tag}.q{bit}"] for bit in range(BITS)]
        try:
            results[tag] = check_counter(data["time"], vdd, data[f"{tag}.ckv"], data[f"{tag}.rst_n"],
                                         bits, data[f"{tag}.div32"], hertz)
        except MeasureError as error:
            raise MeasureError(f"counter {tag}: {error}") from None
    return results


def clock_of(path):
    """Nominal clock of a run file named vpa_MHZ.dat, or None for any other name."""
    match = re.fullmatch(r"vpa_(\d+)\.dat", os.path.basename(path))
    return int(match.group(1)) * 1e6 if match else None


def check_files(paths):
    """Counters of every run file, each tagged with its clock where the file name gives one."""
    results = {}
    for path in paths:
        data = read_wrdata(path)
        if "time" not in data:
            raise MeasureError(f"{path}: no time vector")
        hertz = clock_of(path)
        try:
            found = counters(data, hertz)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        for tag, result in found.items():
            name = f"{hertz / 1e6:g} MHz" if hertz and len(found) == 1 else tag
            if name in results:
                raise MeasureError(f"{path}: counter {name} appears twice")
            results[name] = result
    return results


def main(argv):
    if len(argv) > 1:
        paths = argv[1:]
    elif os.environ.get("SIGNOFF_DIR"):
        paths = [os.path.join(os.environ["SIGNOFF_DIR"], f"vpa_{mhz}.dat") for mhz in CLOCKS_MHZ]
    else:
        print("vpa_post: give the wrdata files or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = check_files(paths)
    except MeasureError as error:
        print(f"vpa_post: {error}", file=sys.stderr)
        return 1

    for tag, result in results.items():
        print(f"# {tag}: {result['words']} words, {result['errors']} errors, "
              f"settled {result['settle'] * 1e12:.1f} ps")
    print(f"errors = {sum(result['errors'] for result in results.values())}")
    print(f"settle_ps = {max(result['settle'] for result in results.values()) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
