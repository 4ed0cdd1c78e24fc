import os
import sys
from pathlib import Path

import numpy as np

from funsync.measure import MeasureError, average_power, crossings, read_wrdata

SWEEPS = {800: "snapshot_800.txt", 600: "snapshot_600.txt"}
SETTLE_CYCLES = 2
STAGES = 8
PARK_CODE = 4

# The gate may decide anywhere in this range after FREF_DLY, around its nominal 150 ps
SETUP_RANGE = (100e-12, 250e-12)

# Largest hole in the swept CKV phase, anywhere in the period and near the gate threshold. An edge
# can only move to another CKV edge near that threshold, and the VPA sample moves against the
# counter only where CKVS comes late, which is there too.
MAX_COARSE_GAP = 110e-12
MAX_PHASE_GAP = 15e-12
FINE_WINDOW = 30e-12

# Edges this close to the gate threshold may meet a slow latch decision: either edge may pass,
# and CKVS may come late, but it must still be one clean pulse that CKR and VPA agree with.
DECISION_WINDOW = 10e-12

# The loop runs from a 50 MHz reference, the bench from a faster one
LOOP_REFERENCE = 50e6

# A CKVS edge later than the usual CKV-to-CKVS delay by more than this did not come from CKV
EDGE_SPREAD = 20e-12

# CKVS narrower than the CKV high phase by more than this share of a period is a runt
WIDTH_SHARE = 0.2

CKR_FALL_MAX = 0.5e-9

# The comparators decide on their inputs one aperture after CKVS, the same for every bit and cycle.
# A tap crossing that lies within the guard of that instant may read either way.
APERTURE_RANGE = (0.0, 100e-12)
TAP_GUARD = 10e-12

# The VPA latches close as their enable falls and hold the counter bits
COUNT_BITS = [f"q{k}" for k in range(5)]
SAMPLE_ENABLE = "xsnap.vck_b"

COLUMNS = ["time", "v(vsnap)", "i(vsnap)", "i(vtdc)", "fref_dly", "ckv", "ckvs", "ckr", "tdc_start", SAMPLE_ENABLE,
           "tword", "vword", "qword"] + COUNT_BITS + [f"xtdc.l{k}" for k in range(STAGES)] + [f"xtdc.lb{k}" for k in range(STAGES)]


def require_columns(data, source):
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise MeasureError(f"{source}: missing vectors {', '.join(missing)}")


def value_at(t, v, when):
    index = np.searchsorted(t, when, side="right") - 1
    return int(round(v[max(index, 0)]))


def inside(times, start, stop):
    return times[(times >= start) & (times < stop)]


def phase_gap(offsets, period):
    phases = np.sort(np.mod(offsets, period))
    gaps = np.diff(np.concatenate((phases, [phases[0] + period])))
    return float(gaps.max())


def window_gap(offsets, period, center, half):
    """Largest step between swept phases that reaches into center ± half, the ends included."""
    shifted = np.sort(np.mod(np.asarray(offsets) - center + period / 2, period) - period / 2)
    if not len(shifted) or shifted[0] > -half or shifted[-1] < half:
        return period
    reaching = (shifted[1:] > -half) & (shifted[:-1] < half)
    return float(np.diff(shifted)[reaching].max())


def counter_edges(t, data, half):
    edges = [crossings(t, data[bit], half, direction) for bit in COUNT_BITS for direction in ("rise", "fall")]
    return np.sort(np.concatenate(edges))


def sample_margin(edges, close):
    """Time from a VPA latch closing to the nearest transition of any counter bit."""
    if not len(edges):
        raise MeasureError("the counter bits never switch")
    return float(np.min(np.abs(edges - close)))


def thermometer(word):
    bits = [(word >> k) & 1 for k in range(STAGES)]
    code = sum(bits)
    return code, bits == [1] * code + [0] * (STAGES - code)


def tap_thresholds(t, data, start, stop):
    """Times at which the true and complement taps cross, for the start edge in [start, stop)."""
    thresholds = []
    for k in range(STAGES):
        sign = 1.0 if k % 2 == 0 else -1.0
        difference = sign * (data[f"xtdc.l{k}"] - data[f"xtdc.lb{k}"])
        found = inside(crossings(t, difference, 0.0, "rise"), start, stop)
        if not len(found):
            return None
        thresholds.append(found[0])
    return np.array(thresholds)


def line_delay(t, data, level, start, stop):
    first = inside(crossings(t, data["xtdc.l0"], level, "rise"), start, stop)
    last = inside(crossings(t, data[f"xtdc.l{STAGES - 1}"], level, "fall"), start, stop)
    if not len(first) or not len(last):
        return None
    return (last[0] - first[0]) / (STAGES - 1)


# ONE SWEEP

def analyse(data, source="sweep", settle=SETTLE_CYCLES, max_gap=None, fine_gap=None):
    max_gap = MAX_COARSE_GAP if max_gap is None else max_gap
    fine_gap = MAX_PHASE_GAP if fine_gap is None else fine_gap
    require_columns(data, source)
    t = data["time"]
    vdd = float(np.mean(data["v(vsnap)"]))
    half = vdd / 2

    fref_rise = crossings(t, data["fref_dly"], half, "rise")
    fref_fall = crossings(t, data["fref_dly"], half, "fall")
    ckv_rise = crossings(t, data["ckv"], half, "rise")
    ckv_fall = crossings(t, data["ckv"], half, "fall")
    ckvs_rise = crossings(t, data["ckvs"], half, "rise")
    ckvs_fall = crossings(t, data["ckvs"], half, "fall")
    ckvs_low = crossings(t, data["ckvs"], 0.1 * vdd, "rise")
    ckvs_high = crossings(t, data["ckvs"], 0.9 * vdd, "rise")
    ckr_rise = crossings(t, data["ckr"], half, "rise")
    ckr_fall = crossings(t, data["ckr"], half, "fall")
    start_rise = crossings(t, data["tdc_start"], half, "rise")
    sample_close = crossings(t, data[SAMPLE_ENABLE], half, "fall")
    count_edges = counter_edges(t, data, half)

    if len(fref_rise) < settle + 2:
        raise MeasureError(f"{source}: {len(fref_rise)} FREF_DLY rising edges, need at least {settle + 2}")
    if len(ckv_rise) < 4:
        raise MeasureError(f"{source}: CKV does not run ({len(ckv_rise)} rising edges)")
    period = float(np.median(np.diff(ckv_rise)))

    cycles = []
    for k in range(settle, len(fref_rise) - 1):
        begin, end = fref_rise[k], fref_rise[k + 1]
        cycle = {"index": k, "begin": begin, "problems": [], "tdc_problem": None}
        cycles.append(cycle)
        following = inside(ckv_rise, begin, end)
        if not len(following):
            raise MeasureError(f"{source}: no CKV edge in reference cycle {k}")
        cycle["phase"] = following[0] - begin

        # CKVS pulse
        rises = inside(ckvs_rise, begin, end)
        falls = inside(ckvs_fall, begin, end)
        if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
            cycle["problems"].append(f"{len(rises)} CKVS pulses")
            continue
        if len(inside(ckvs_low, begin, end)) != 1 or len(inside(ckvs_high, begin, end)) != 1:
            cycle["problems"].append("CKVS runt pulse")
        edge = int(np.searchsorted(ckv_rise, rises[0], side="right")) - 1
        if edge < 1 or edge + 3 >= len(ckv_rise):
            raise MeasureError(f"{source}: cycle {k} lies too close to the end of the CKV record")
        cycle["edge"] = edge
        cycle["passed"] = ckv_rise[edge] - begin
        cycle["refused"] = ckv_rise[edge - 1] - begin
        cycle["ckvs_delay"] = rises[0] - ckv_rise[edge]
        high = inside(ckv_fall, ckv_rise[edge], ckv_rise[edge + 1])
        if not len(high):
            raise MeasureError(f"{source}: no CKV falling edge after {ckv_rise[edge]:g} s")
        if (falls[0] - rises[0]) < (high[0] - ckv_rise[edge]) - WIDTH_SHARE * period:
            cycle["problems"].append("CKVS narrower than the CKV high phase")
        cycle["ckvs_rise"] = rises[0]
        closes = inside(sample_close, rises[0], end)
        if not len(closes):
            raise MeasureError(f"{source}: the VPA latches do not close after the CKVS edge of cycle {k}")
        cycle["count_margin"] = sample_margin(count_edges, closes[0])

        # CKR rises two CKV cycles after CKVS and falls with FREF_DLY
        rises = inside(ckr_rise, begin, end)
        falls = inside(ckr_fall, begin, end)
        if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
            cycle["problems"].append(f"{len(rises)} CKR pulses")
        else:
            retimed = int(np.searchsorted(ckv_rise, rises[0], side="right")) - 1
            if retimed != edge + 2 or rises[0] - ckv_rise[retimed] > period / 2:
                cycle["problems"].append(f"CKR on CKV edge {retimed - edge} after CKVS")
            cycle["ckr_delay"] = rises[0] - cycle["ckvs_rise"]
            release = inside(fref_fall, begin, end)
            if not len(release) or not 0 <= falls[0] - release[0] <= CKR_FALL_MAX:
                cycle["problems"].append("CKR does not fall with FREF_DLY")
            cycle["capture"] = rises[0]

        # Count: edges up to and including the CKVS edge, as the counter shows them a quarter cycle before the next
        cycle["count"] = value_at(t, data["qword"], ckv_rise[edge] + 0.75 * period)
        if "capture" in cycle:
            sampled = value_at(t, data["vword"], cycle["capture"])
            if sampled != value_at(t, data["vword"], cycle["capture"] - period / 2):
                cycle["problems"].append("VPA changes at CKR")
            cycle["sampled"] = sampled

        # TDC
        started = inside(start_rise, begin, end)
        if not len(started):
            cycle["problems"].append("no TDC_START edge")
            continue
        cycle["comp_delay"] = started[0] - begin
        thresholds = tap_thresholds(t, data, started[0], end)
        stage = line_delay(t, data, half, started[0], end)
        if thresholds is None or stage is None:
            raise MeasureError(f"{source}: the delay line does not switch in cycle {k}")
        cycle["stage"] = stage
        if "capture" not in cycle:
            continue
        word = value_at(t, data["tword"], cycle["capture"])
        cycle["code"], clean = thermometer(word)
        cycle["taps"] = thresholds - cycle["ckvs_rise"]
        if not clean:
            cycle["tdc_problem"] = f"bubble in code {word:08b}"

    if not cycles:
        raise MeasureError(f"{source}: no reference cycle after the {settle} settling cycles")

    # count continuity from the first checked edge
    anchored = [c for c in cycles if "edge" in c]
    if anchored:
        first = anchored[0]
        for cycle in anchored:
            expected = (first["count"] + cycle["edge"] - first["edge"]) % 32
            if cycle["count"] != expected:
                cycle["problems"].append(f"counter shows {cycle['count']}, {expected} edges counted")
            elif "sampled" in cycle and cycle["sampled"] != expected:
                cycle["problems"].append(f"VPA {cycle['sampled']}, count {expected}")

    threshold = judge_gate(cycles)
    decided = [c for c in cycles if "ckvs_delay" in c]
    usual = float(np.median([c["ckvs_delay"] for c in decided])) if decided else 0.0
    for cycle in decided:
        cycle["window"] = threshold is not None and (abs(cycle["passed"] - threshold) <= DECISION_WINDOW
                                                     or abs(cycle["refused"] - threshold) <= DECISION_WINDOW)
        cycle["late"] = cycle["ckvs_delay"] - usual
        if abs(cycle["late"]) > EDGE_SPREAD and not cycle["window"]:
            cycle["problems"].append(f"CKVS {1e12 * cycle['late']:.0f} ps off its usual delay")
    aperture = judge_tdc([c for c in cycles if not c.get("window")])
    for cycle in cycles:
        if cycle.get("window") and "taps" in cycle and cycle["tdc_problem"] is None and aperture is not None:
            passed = int(np.sum(cycle["taps"] < aperture))
            if abs(cycle["code"] - passed) > 1:
                cycle["window_tdc_problem"] = f"code {cycle['code']}, TDC_START had passed {passed} taps"

    phases = np.array([c["phase"] for c in cycles])
    gap = phase_gap(phases, period)
    if len(cycles) < 2 or gap > max_gap:
        raise MeasureError(f"{source}: the sweep leaves a {gap * 1e12:.0f} ps hole in the CKV phase")
    if threshold is None:
        raise MeasureError(f"{source}: no gate threshold to sweep finely around")
    gap = window_gap(phases, period, threshold, FINE_WINDOW)
    if gap > fine_gap:
        raise MeasureError(f"{source}: the sweep leaves a {gap * 1e12:.0f} ps hole within "
                           f"{FINE_WINDOW * 1e12:.0f} ps of the gate threshold at {threshold * 1e12:.0f} ps")

    reference = float(np.median(np.diff(fref_rise)))
    return {"cycles": cycles, "period": period, "reference": reference, "vdd": vdd, "t": t, "data": data,
            "aperture": aperture, "threshold": threshold}


def judge_gate(cycles, setup_range=SETUP_RANGE):
    """Mark cycles whose CKVS edge does not follow one gate threshold inside the setup range."""
    decided = [c for c in cycles if "passed" in c]
    if not decided:
        return None
    low, high = setup_range
    candidates = sorted({low, high} | {c["passed"] for c in decided if low <= c["passed"] <= high}
                        | {c["refused"] + 1e-15 for c in decided if low <= c["refused"] + 1e-15 <= high})

    def wrong(threshold):
        return [c for c in decided if not (c["refused"] < threshold <= c["passed"])]

    best = min(candidates, key=lambda threshold: len(wrong(threshold)))
    for cycle in wrong(best):
        cycle["problems"].append(f"CKVS took the CKV edge {cycle['passed'] * 1e12:.0f} ps after FREF_DLY")

    # middle of the gap between the latest refused and the earliest passed edge
    right = [c for c in decided if c not in wrong(best)]
    if not right:
        return None
    return (max(c["refused"] for c in right) + min(c["passed"] for c in right)) / 2


def judge_tdc(cycles, aperture_range=APERTURE_RANGE, guard=TAP_GUARD):
    """Mark codes that differ from the taps passed at one comparator aperture after CKVS; return it."""
    coded = [c for c in cycles if "taps" in c and c["tdc_problem"] is None]
    if not coded:
        return None
    low, high = aperture_range
    candidates = sorted({low, high} | {float(x) for c in coded for x in c["taps"] if low <= x <= high})

    def wrong(aperture):
        out = []
        for cycle in coded:
            passed = int(np.sum(cycle["taps"] < aperture))
            allowed = {passed}
            for tap in cycle["taps"][np.abs(cycle["taps"] - aperture) < guard]:
                allowed.add(passed + (1 if tap >= aperture else -1))
            if cycle["code"] not in allowed:
                out.append((cycle, passed))
        return out

    best = min(candidates, key=lambda aperture: len(wrong(aperture)))
    for cycle, passed in wrong(best):
        cycle["tdc_problem"] = f"code {cycle['code']}, TDC_START had passed {passed} taps"
    return best


# FIGURES

def summarise(results):
    figures = {}
    notes = []
    everything = [c for result in results.values() for c in result["cycles"]]

    figures["errors"] = sum(1 for c in everything if c["problems"])
    figures["tdc_errors"] = sum(1 for c in everything
                                if not c.get("window") and (c["tdc_problem"] or "code" not in c))
    figures["cycles"] = len(everything)
    inside_window = [c for c in everything if c.get("window")]
    figures["window_cycles"] = len(inside_window)
    figures["tdc_window_errors"] = sum(1 for c in inside_window
                                       if c["tdc_problem"] or c.get("window_tdc_problem") or "code" not in c)
    if inside_window:
        figures["late_ckvs_ps"] = 1e12 * max(c["late"] for c in inside_window)

    stages = [c["stage"] for c in everything if "stage" in c]
    compensation = [c["comp_delay"] for c in everything if "comp_delay" in c]
    delays = [c["ckvs_delay"] for c in everything if "ckvs_delay" in c]
    if not stages or not compensation or not delays:
        raise MeasureError("no cycle gave a delay-line, TDC_START or CKVS edge")
    figures["tdc_stage_ps"] = 1e12 * float(np.mean(stages))
    figures["comp_delay_ps"] = 1e12 * float(np.mean(compensation))
    figures["ckvs_delay_ps"] = 1e12 * float(np.mean(delays))
    margins = [c["count_margin"] for c in everything if "count_margin" in c]
    if not margins:
        raise MeasureError("no cycle closed the VPA latches")
    figures["count_margin_ps"] = 1e12 * min(margins)

    windows, refusals, window_codes, parked, energies = [], [], [], [], []
    for mhz, result in results.items():
        decided = [c for c in result["cycles"] if "passed" in c]
        ckr = [c["ckr_delay"] for c in decided if "ckr_delay" in c]
        if ckr:
            figures[f"ckr_delay_{mhz}_ps"] = 1e12 * float(np.mean(ckr))
        if not decided:
            continue
        earliest = min(decided, key=lambda c: c["passed"])
        windows.append(earliest["passed"])
        refusals.append(max(c["refused"] for c in decided))
        if "code" in earliest:
            window_codes.append(earliest["code"])
        parked += [c["passed"] for c in decided if c.get("code") == PARK_CODE]

        power = average_power(result["t"], result["data"]["i(vsnap)"], result["vdd"],
                              result["cycles"][0]["begin"], result["cycles"][-1]["begin"])
        figures[f"power_{mhz}_uw"] = 1e6 * power
        power = average_power(result["t"], result["data"]["i(vtdc)"], result["vdd"],
                              result["cycles"][0]["begin"], result["cycles"][-1]["begin"])
        energies.append(power * result["reference"])

    if energies:
        figures["tdc_energy_pj"] = 1e12 * max(energies)
        figures["tdc_power_uw"] = 1e6 * max(energies) * LOOP_REFERENCE
    apertures = [result["aperture"] for result in results.values() if result["aperture"] is not None]
    if apertures:
        figures["tdc_aperture_ps"] = 1e12 * max(apertures)
    if windows:
        figures["gate_window_ps"] = 1e12 * min(windows)
        figures["gate_refused_ps"] = 1e12 * max(refusals)
    if window_codes:
        figures["window_code"] = max(window_codes)
    if parked and windows:
        figures["park_margin_ps"] = 1e12 * (float(np.mean(parked)) - min(windows))

    for mhz, result in results.items():
        for cycle in result["cycles"]:
            for problem in cycle["problems"]:
                notes.append(f"{mhz} MHz, reference cycle {cycle['index']}: {problem}")
            tdc_problem = cycle["tdc_problem"] or cycle.get("window_tdc_problem")
            if tdc_problem:
                place = "inside the decision window" if cycle.get("window") else ""
                notes.append(f"{mhz} MHz, reference cycle {cycle['index']}: TDC {tdc_problem} {place}".rstrip())
    return figures, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("snapshot_post: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        results = {mhz: analyse(read_wrdata(folder / name), source=name) for mhz, name in SWEEPS.items()}
        figures, notes = summarise(results)
    except MeasureError as error:
        print(f"snapshot_post: {error}", file=sys.stderr)
        return 1
    for note in notes[:40]:
        print(note)
    if len(notes) > 40:
        print(f"and {len(notes) - 40} more problems")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
