import pathlib

import numpy as np

from funsync import measure
from funsync.loop import OPTIONS, T_REF0, TMAX, TSTEP, log
from funsync.spice import BIAS, SimulationError, bus, echoed, run_deck, trim_alters, trim_drivers, trim_reset

BAND = bus("BAND", 5)
FINE = bus("FINE", 8)
CODES = 512
PUSH_CODE = (16, 128)
PUSH_STEP = 0.025           # share of the corner supply either side, for the pushing
SKIP = 10                   # the first periods after enable run about 0.25% fast
PERIODS = 6
# The ring drives CKV through two inverters, so the bank survey sees the loop's CKV load as the
# 25 fF of gates that the output stage was sized for and the 12 fF of wire. With the blocks
# themselves on CKV, band 16 and fine 128 ran within 0.02% of this at tt, slow and fast.
CKV_GATES = "Cckv_gates ckv 0 25f\nCw_ckv ckv 0 12f"
TDC_STAGES = 8
# TRIM scales the starving current of every stage, but its ratio moves with the bank's load: with slow
# devices at 1.71 V and -40 C TRIM 5 gives 1.44 times the frequency of TRIM 1 at band 0 and 1.51 at
# band 16, more than a band step apart. So each code is run at four bands with the fine bank at its
# middle, and the model interpolates in the band between them.
TRIM_BANDS = (0, 8, 16, 31)
TRIM_FINE = 128
TRIM_CODES = 8


# DCO
def dco_settings():
    """All bits off, each bit alone, two checks, and two supply points for the pushing."""
    settings = [(0, 0)]
    settings += [(1 << bit, 0) for bit in range(5)]
    settings += [(0, 1 << bit) for bit in range(8)]
    settings += [(31, 255), PUSH_CODE]
    return settings


def dco_guess(band, fine):
    # a floor for each setting's window, from the tt period line of the bank with the stretch of slow
    # devices at 1.71 V and -40 C (band 8, fine 0 below 0.75 of the line) and a margin included
    return max(200e6, 0.6 / (1.20e-9 + 0.0425e-9 * band + 0.00075e-9 * fine))


def dco_runs(corner, settings, supplies, load, name, trims=None):
    """Frequency at each (band, fine) setting, supply and TRIM code (TRIM_RESET unless given)."""
    reset = trim_reset()
    trims = [reset] * len(settings) if trims is None else list(trims)
    half = corner.vdd / 2
    sources = []
    for bit, node in enumerate(BAND + FINE):
        sources.append(f"Vc{bit} c_in{bit} 0 dc 0")
        sources.append(f"Xc{bit} c_in{bit} 0 0 vddd vddd {node.lower()} sky130_fd_sc_hd__inv_2")
    control = []
    for run, ((band, fine), supply, trim) in enumerate(zip(settings, supplies, trims)):
        word = (band << 8) | fine
        # the floor holds for TRIM_RESET and above, and a lower code runs slower (0.55 of it with slow
        # devices when hot)
        window = (SKIP + PERIODS + 2) / dco_guess(band, fine) * (1.0 if trim >= reset else 2.0)
        control += [f"alter @vc{bit}[dc] = {corner.vdd * (1 - ((word >> (12 - bit)) & 1))}" for bit in range(13)]
        control += trim_alters(trim, corner.vdd)
        control += [f"alter @vdda[dc] = {supply:.4f}"]
        control += [f"tran {TSTEP:.3e} {1e-9 + window:.4e} 0 {TMAX:.3e}", f"wrdata ckv_{run}.txt v(ckv)", "destroy all"]
    text = "\n".join([
        f"* dco table at {corner.name}",
        corner.includes(),
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "Vbias_en bias_en 0 {vdd}",
        "Ven en_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)",
        "Xen en_n 0 0 vddd vddd dco_en sky130_fd_sc_hd__inv_2",
        BIAS,
        *trim_drivers(reset),
        "Xdco vbn " + " ".join(node.lower() for node in BAND + FINE) + " dco_en ckv vdda 0 dco",
        "\n".join(sources),
        load,
        ".control",
        "set num_threads=1",
        *OPTIONS,
        "set wr_singlescale",
        "set wr_vecnames",
        "\n".join(control),
        ".endc",
        ".end",
    ])
    folder = run_deck(corner, name, text, outputs=[f"ckv_{run}.txt" for run in range(len(settings))])
    frequencies = []
    for run, ((band, fine), supply, trim) in enumerate(zip(settings, supplies, trims)):
        wave = measure.read_wrdata(folder / f"ckv_{run}.txt")
        edges = measure.crossings(wave["time"], wave["v(ckv)"], half, "rise")
        if len(edges) < SKIP + PERIODS + 1:
            raise SimulationError(f"{name}: {len(edges)} edges at band {band}, fine {fine}, {supply:.3f} V, TRIM {trim}")
        frequencies.append(PERIODS / (edges[SKIP + PERIODS] - edges[SKIP]))
        log(f"dco band {band:2d}, fine {fine:3d}, {supply:.3f} V, TRIM {trim}: {frequencies[-1] / 1e6:8.3f} MHz")
    return frequencies


def dco_survey(corner):
    """Bank survey and the pushing, at the settings of dco_settings and two supplies at PUSH_CODE."""
    settings = dco_settings()
    settings += [PUSH_CODE, PUSH_CODE]
    supplies = [corner.vdd] * (len(settings) - 2) + [corner.vdd * (1 - PUSH_STEP), corner.vdd * (1 + PUSH_STEP)]
    return dco_runs(corner, settings, supplies, CKV_GATES, "dco_survey")


def trim_ratios(corner):
    """Frequency at each of TRIM_BANDS (fine TRIM_FINE) for each TRIM code over that at TRIM_RESET,
    TRIM_CODES rows of len(TRIM_BANDS)."""
    settings = [(band, TRIM_FINE) for _ in range(TRIM_CODES) for band in TRIM_BANDS]
    trims = [code for code in range(TRIM_CODES) for _ in TRIM_BANDS]
    frequencies = dco_runs(corner, settings, [corner.vdd] * len(settings), CKV_GATES, "dco_trim", trims=trims)
    return ratio_table(np.reshape(frequencies, (TRIM_CODES, len(TRIM_BANDS))), trim_reset())


def ratio_table(frequencies, reset):
    """Ratios of the TRIM runs to the run at code reset, a row a code and a column a band, which must
    rise with the code in every column."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (TRIM_CODES, len(TRIM_BANDS)) or not np.all(np.isfinite(frequencies)) \
            or np.any(frequencies <= 0):
        raise SimulationError(f"trim ratios: expected {TRIM_CODES} by {len(TRIM_BANDS)} positive frequencies")
    steps = np.diff(frequencies, axis=0)
    if np.any(steps <= 0):
        code, column = np.unravel_index(int(np.argmin(steps)), steps.shape)
        raise SimulationError(f"trim ratios: TRIM {code + 1} runs no faster than TRIM {code} at band "
                              f"{TRIM_BANDS[column]}")
    return frequencies / frequencies[reset]


def read_ratios(path):
    """The ratios of a trim_ratio.txt as the model reads them: its bands line must give TRIM_BANDS,
    and each TRIM code has a line of one ratio a band."""
    ratios = {}
    bands = None
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if fields[0] == "bands" and bands is None:
                bands = tuple(int(field) for field in fields[1:])
                if bands != TRIM_BANDS:
                    raise ValueError(line)
                continue
            if len(fields) != len(TRIM_BANDS) + 1 or not fields[0].startswith("trim") or bands is None:
                raise ValueError(line)
            code, row = int(fields[0][4:]), [float(field) for field in fields[1:]]
        except ValueError:
            raise SimulationError(f"{path}: line {number} unreadable: {line!r}") from None
        if not 0 <= code < TRIM_CODES or not all(ratio > 0 for ratio in row) or code in ratios:
            raise SimulationError(f"{path}: line {number} has TRIM {code} at {row}")
        ratios[code] = row
    if sorted(ratios) != list(range(TRIM_CODES)):
        raise SimulationError(f"{path}: {len(ratios)} of {TRIM_CODES} TRIM codes")
    return np.array([ratios[code] for code in range(TRIM_CODES)])


def dco_table(frequencies, supply):
    """Period of every (band, fine) pair from the bank bits, one at a time.

    Every bank unit hangs its capacitance on the ring, so each bit adds its share of the period,
    and a term in the square of the added period takes up the slower edges of a heavily loaded
    ring. The four upper fine bits count equal thermometer units, which share one fitted size. That term is fitted to (31, 255) and checked at PUSH_CODE. Returns the periods
    (32 x 256, seconds), the misfit at PUSH_CODE, and the pushing in Hz/V at PUSH_CODE.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    settings = dco_settings()
    if len(frequencies) != len(settings) + 2 or np.any(frequencies <= 0):
        raise SimulationError(f"dco table: expected {len(settings) + 2} positive frequencies")
    periods = 1.0 / frequencies
    base = periods[0]
    if np.any(periods[1:14] <= base):
        raise SimulationError("dco table: a bank bit does not slow the ring")

    bands = np.arange(32)
    fines = np.arange(256)

    counts = np.array([1.0, 2.0, 4.0, 8.0])

    def table(curve):
        added = periods[1:14] - base
        if curve > 0:
            added = (np.sqrt(1 + 4 * curve * added / base) - 1) * base / (2 * curve)

        # FINE4 to FINE7 alone switch 1, 2, 4 and 8 of the bank's equal thermometer units, so
        # they share one unit, fitted to all four runs by least squares
        unit = np.dot(added[9:13], counts) / np.dot(counts, counts)
        added[9:13] = unit * counts
        total = sum(((bands >> bit) & 1)[:, None] * added[bit] for bit in range(5))
        total = total + sum(((fines >> bit) & 1)[None, :] * added[5 + bit] for bit in range(8))
        return base + total + curve * total**2 / base

    # bisection on the curve term, which raises the (31, 255) period monotonically
    low, high = 0.0, 0.5
    if table(low)[31, 255] > periods[14]:
        high = 0.0
    for _ in range(50):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if table(middle)[31, 255] < periods[14] else (low, middle)
    result = table(low)
    band, fine = settings[15]
    misfit = result[band, fine] / periods[15] - 1
    pushing = (frequencies[-1] - frequencies[-2]) / (2 * PUSH_STEP * supply)
    return result, misfit, pushing


# DTC
def dtc_delays(corner, checked=True):
    """Rising and falling delay of every code, and where they came from.

    Only the rising edge is timed, so the falling edge takes the same table. It sets no more than
    the fall of CKR. Unchecked, the table's superposition miss is reported whatever its size.
    """
    try:
        from funsync import dtc_table
    except ImportError as error:
        raise SimulationError(f"dtc table: the delay run cannot be imported ({error})") from None
    delays = np.array(dtc_table.delay_table(corner.directory, corner.header, corner.netlist, checked))
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise SimulationError("dtc table: expected 512 positive delays")

    # Mismatch or a faulty bank can make a code step negative, and the loop must live with that.
    steps = np.diff(delays)
    if np.any(steps < 0):
        worst = int(np.argmin(steps))
        log(f"dtc table: not monotonic, the step into code {worst + 1} is {steps[worst] * 1e12:.2f} ps")
    return delays, delays.copy(), "every code from the delay run"


# SNAPSHOT AND TDC
# The code edges come from the TDC alone, with its start and strobe stepped against each other in
# short cycles, because a sweep through the snapshot costs about 0.8 CPU s a nanosecond. A short
# sweep through the snapshot gives the gate setup, the offset between the two and where the line
# sweep must start.
# ngspice draws each device's mismatch in netlist order, so the TDC is placed first in both decks.
# Otherwise the two runs of a mismatch sample simulate two different TDCs.
LINE_CYCLE = 1.6e-9
LINE_STEP = 6e-12
LINE_CYCLES = 100           # 600 ps; the eight codes span 180 ps at fast, 306 ps at slow and about 330 ps
                            # from 160 ps past the start with slow devices at 1.71 V and -40 C
LINE_LEAD = 30e-12          # the kit inverters add about this much to the source offset
GATE_STEP = 20e-12
GATE_FIRST = 70e-12         # the first cycle is dropped, since CKR may rise at power-up
GATE_CYCLES = 12


def line_start(gate_rows):
    """Delay at the TDC pins where the line sweep starts, 40 ps below the highest one that the gate
    sweep read as code 0, or 150 ps below its lowest if none read 0."""
    first, taken, pins, readings, _ = np.asarray(gate_rows, dtype=float).T
    passed = taken - first <= 1e-12
    zero = pins[passed & (readings == 0)]
    if len(zero):
        return zero.max() - 40e-12
    return pins[passed].min() - 150e-12


def tdc_line(corner, first):
    """Reading of the TDC against the delay from TDC_START to CKVS at its pins, a cycle each,
    from about `first` on."""
    half = corner.vdd / 2
    start = 5e-9
    high = 0.9e-9
    strobe = start + 0.2e-9 + first - LINE_LEAD
    # one source steps by LINE_STEP a cycle against the other
    text = "\n".join([
        f"* tdc line at {corner.name}",
        corner.includes(),
        "Xtdc tdc_start ckvs t7 t6 t5 t4 t3 t2 t1 t0 vdda 0 tdc",
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        f"Vstart start_n 0 pulse({{vdd}} 0 {start + 0.2e-9 - 40e-12:.4e} 80p 80p {high:.4e} {LINE_CYCLE:.5e})",
        "Xstart start_n 0 0 vddd vddd tdc_start sky130_fd_sc_hd__clkinv_2",
        "Cw_tdc_start tdc_start 0 3f",
        f"Vckvs ckvs_n 0 pulse({{vdd}} 0 {strobe - 40e-12:.4e} 80p 80p {0.5e-9:.4e} {LINE_CYCLE + LINE_STEP:.5e})",
        "Xckvs ckvs_n 0 0 vdda vdda ckvs sky130_fd_sc_hd__clkinv_4",
        "Cw_ckvs ckvs 0 4f",
        ".control",
        "set num_threads=1",
        *OPTIONS,
        f"tran {TSTEP:.3e} {start + (LINE_CYCLES + 0.2) * LINE_CYCLE:.4e} 0 {TMAX:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata line.txt v(tdc_start) v(ckvs) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)",
        ".endc",
        ".end",
    ])
    folder = run_deck(corner, "tdc_line", text, outputs=["line.txt"])
    wave = measure.read_wrdata(folder / "line.txt")
    t = wave["time"]
    starts = measure.crossings(t, wave["v(tdc_start)"], half, "rise")
    strobes = measure.crossings(t, wave["v(ckvs)"], half, "rise")
    delays, readings = [], []
    for k, edge in enumerate(strobes[:LINE_CYCLES]):
        before = starts[starts <= edge]
        if not len(before):
            raise SimulationError(f"tdc line: no start before strobe {k}")
        # read just before the next strobe, with the decision held through the precharge
        sample = min(np.searchsorted(t, edge + 0.8 * LINE_CYCLE), len(t) - 1)
        delays.append(edge - before[-1])
        readings.append(sum(int(wave[f"v(t{bit})"][sample] > half) for bit in range(TDC_STAGES)))
    return np.array(delays), np.array(readings)


def snapshot_gate(corner):
    """CKV stepped against FREF_DLY through the snapshot and TDC, the counter held at zero.

    Returns, a cycle each, the delay from FREF_DLY to the first CKV edge after it, to the edge
    taken, from TDC_START to CKVS at the TDC's pins, the reading, and CKR after the second CKV
    edge that follows the taken one.
    """
    half = corner.vdd / 2
    t_ckv = 1.25e-9
    period = 6 * t_ckv - GATE_STEP
    high = 3.625 * t_ckv
    text = "\n".join([
        f"* snapshot gate at {corner.name}",
        corner.includes(),
        "Xtdc tdc_start ckvs t7 t6 t5 t4 t3 t2 t1 t0 vdda 0 tdc",
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        f"Vfref_dly fref_dly_src 0 pulse({{vdd}} 0 {T_REF0 - 50e-12:.4e} 100p 100p {high - 100e-12:.4e} {period:.5e})",
        "Xfref_dly_driver fref_dly_src 0 0 vddd vddd fref_dly sky130_fd_sc_hd__clkinv_2",
        "Cw_fref_dly fref_dly 0 4f",
        f"Vckv ckv_src 0 pulse({{vdd}} 0 {T_REF0 + GATE_FIRST - 40e-12 - t_ckv:.4e} 80p 80p "
        f"{t_ckv / 2 - 80e-12:.4e} {t_ckv:.5e})",
        "Xckv_driver ckv_src 0 0 vdda vdda ckv sky130_fd_sc_hd__clkinv_4",
        "Cw_ckv ckv 0 12f",
        "\n".join(f"Vq{bit} q{bit} 0 0" for bit in range(5)),
        "Xsnapshot fref_dly ckv q4 q3 q2 q1 q0 ckvs ckr vpa4 vpa3 vpa2 vpa1 vpa0 tdc_start vdda 0 snapshot",
        "Cw_ckvs ckvs 0 4f",
        "Cw_tdc_start tdc_start 0 3f",
        ".control",
        "set num_threads=1",
        *OPTIONS,
        f"tran {TSTEP:.3e} {T_REF0 + (GATE_CYCLES + 0.6) * period:.4e} 0 {TMAX:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata gate.txt v(fref_dly) v(ckv) v(ckvs) v(ckr) v(tdc_start) "
        + " ".join(f"v(t{bit})" for bit in range(TDC_STAGES)),
        ".endc",
        ".end",
    ])
    folder = run_deck(corner, "snapshot_gate", text, outputs=["gate.txt"])
    return gate_cycles(measure.read_wrdata(folder / "gate.txt"), half, period, high)


def gate_cycles(wave, half, period, high):
    t = wave["time"]
    starts = measure.crossings(t, wave["v(fref_dly)"], half, "rise")
    ckv_edges = measure.crossings(t, wave["v(ckv)"], half, "rise")
    ckvs_edges = measure.crossings(t, wave["v(ckvs)"], half, "rise")
    ckr_edges = measure.crossings(t, wave["v(ckr)"], half, "rise")
    tdc_starts = measure.crossings(t, wave["v(tdc_start)"], half, "rise")
    if len(starts) < GATE_CYCLES:
        raise SimulationError(f"snapshot gate: {len(starts)} FREF_DLY edges, {GATE_CYCLES} expected")
    rows = []
    for k, start in enumerate(starts[1:GATE_CYCLES], 1):
        window = ckvs_edges[(ckvs_edges > start) & (ckvs_edges < start + period / 2)]
        # a refused edge puts CKR one CKV period later, close to the fall of FREF_DLY
        strobes = ckr_edges[(ckr_edges > start) & (ckr_edges < start + high + 0.2e-9)]
        started = tdc_starts[(tdc_starts > start) & (tdc_starts < start + period / 2)]
        if len(window) != 1 or len(strobes) != 1 or len(started) != 1:
            raise SimulationError(f"snapshot gate: reference cycle {k} has {len(window)} CKVS, "
                                  f"{len(strobes)} CKR and {len(started)} TDC_START edges")
        first = ckv_edges[ckv_edges > start][0]
        taken = ckv_edges[ckv_edges <= window[0]][-1]
        later = ckv_edges[ckv_edges > taken]
        sample = np.searchsorted(t, strobes[0])
        ones = sum(int(wave[f"v(t{bit})"][sample] > half) for bit in range(TDC_STAGES))
        rows.append((first - start, taken - start, window[0] - started[0], ones, strobes[0] - later[1]))
    return np.array(rows)


def code_edges(delays, readings):
    """Delay at which the reading first reaches each code, from a sweep in even steps.

    An edge sits after as many steps as there are readings below its code, so a bubble moves it by
    no more than a step.
    """
    delays = np.asarray(delays, dtype=float)
    readings = np.asarray(readings)
    if len(delays) < 8 or len(delays) != len(readings):
        raise SimulationError("tdc line: too few sweep cycles")
    order = np.argsort(delays)
    delays, readings = delays[order], readings[order]
    step = np.median(np.diff(delays))
    edges = []
    for code in range(1, TDC_STAGES + 1):
        below = int(np.sum(readings < code))
        if below == 0 or below == len(delays):
            raise SimulationError(f"tdc line: the sweep from {delays[0] * 1e12:.0f} to {delays[-1] * 1e12:.0f} ps "
                                  f"does not cross code {code}")
        edges.append(delays[0] + step * (below - 0.5))
    return np.maximum.accumulate(np.array(edges))


def tdc_edges(line_delays, line_readings, gate_rows):
    """Gate setup, code edges as CKV delays after FREF_DLY, CKR delay, and two sets of gate rows
    (indices): those whose reading the line sweep does not give at the row's own delay at the TDC
    pins, and those whose reading the edges do not reproduce from the CKV edge taken."""
    rows = np.asarray(gate_rows, dtype=float)
    first, taken, pins, readings, ckr_delay = rows.T
    refused = taken - first > 1e-12
    passed = ~refused
    if not refused.any() or not passed.any():
        raise SimulationError(f"snapshot gate: the sweep from {first.min() * 1e12:.0f} to {first.max() * 1e12:.0f} ps "
                              "did not cross the gate setup")
    setup = 0.5 * (first[refused].max() + first[passed].min())
    line = code_edges(line_delays, line_readings)

    # The line edges sit half a step from its samples, and the two runs drive the TDC through
    # different cells, so a reading within a line step of an edge may take either code.
    lowest = np.sum(line[None, :] < pins[:, None] - LINE_STEP, axis=1)
    highest = np.sum(line[None, :] <= pins[:, None] + LINE_STEP, axis=1)
    misses = np.flatnonzero((readings < lowest) | (readings > highest))

    # A CKV edge at the gate threshold makes the latch decide late (144 ps at slow), so such a
    # row is left out of the offset. The model's constant offset then reads that row low, which
    # is counted apart and fails nothing.
    delays = pins[passed] - taken[passed]
    usual = np.abs(delays - np.median(delays)) <= GATE_STEP
    edges = line - np.median(delays[usual])
    predicted = np.sum(taken[:, None] >= edges[None, :], axis=1)
    offset_misses = np.flatnonzero(predicted != readings)
    return setup, edges, float(np.median(ckr_delay)), misses, offset_misses


# BIAS
def bias_start(corner):
    """Time from BIAS_EN to the starving current within 2% of its final value."""
    text = "\n".join([
        f"* bias start at {corner.name}",
        corner.includes(),
        "Vdd vdd 0 {vdd}",
        "Ven nen 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)",
        "Xien nen 0 0 vdd vdd en sky130_fd_sc_hd__inv_2",
        "Xbias en trim2 trim1 trim0 vbn vbp vdd 0 bias",
        *trim_drivers(trim_reset(), "vdd"),
        "Cw_vbn vbn 0 5f",
        "Cw_vbp vbp 0 2f",
        "Vstarve nst 0 {vdd/2}",
        "XMstarve nst vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38",
        "XMrest vdd vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80",
        ".control",
        "set num_threads=1",
        "option klu",
        "tran 1n 3u 0 1n",
        "let istarve = -i(vstarve)",
        "meas tran ifinal avg istarve from=2.5u to=3u",
        "let excess = abs(istarve - ifinal) - 0.02*ifinal",
        "let outside = (excess + abs(excess))/(2*abs(excess) + 1e-18)",
        "let t_out = vecmax(time*outside)",
        "let start_ns = (t_out - 100.1e-9)*1e9",
        'echo "result_start_ns = $&start_ns"',
        'echo "result_current = $&ifinal"',
        ".endc",
        ".end",
    ])
    folder = run_deck(corner, "bias_start", text)
    start_ns, = echoed(folder, "result_start_ns")
    current, = echoed(folder, "result_current")
    if current < 1e-6:
        raise SimulationError(f"bias start: the reference never started ({current:.3g} A)")
    log(f"bias: starving current {current * 1e6:.1f} uA, start {start_ns:.1f} ns")
    return max(start_ns, 0.0) * 1e-9
