import argparse
import math
import pathlib
import sys

import numpy as np

from funsync import loop, measure, spice
from funsync.spice import CPU_SECONDS, Corner, SimulationError, echoed, run_deck

# ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
# here is an estimate: impulse sensitivities from a noiseless transient, device noise from .noise
# at operating points frozen along the waveform, and loop shaping by a linear model.
NOTE = "estimate from simulated device noise (impulse sensitivity and .noise at frozen points, linear loop model)"

F_REF = 50e6
FCW = 15.93                 # jitter channel, 796.5 MHz
F_LOW = 10e3
F_HIGH = 25e6
ALPHA = 0.125               # proportional gain a reference cycle, 1 MHz gear
BETA = ALPHA * ALPHA / 2    # KI = KP·α/2
LOGIC_DELAY = 1e-9          # CKR to a settled FINE code, assumed
REFERENCE_FLOOR = -150.0    # dBc/Hz of the 50 MHz reference, an input assumption
INL_FUNDAMENTAL = 4e-12     # DTC INL fundamental, used when no measured spur is passed

SOURCES = ("dco", "tdc", "fine", "dtc", "reference_buffer", "reference_input", "spurs")


class BudgetError(ValueError):
    pass


_trapezoid = getattr(np, "trapezoid", None) or np.trapz


# INPUT CHECKS

def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} is not numeric") from None
    if array.size == 0:
        raise BudgetError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise BudgetError(f"{name} holds a NaN or infinite value")
    return array


def _frequencies(f):
    f = _array(f, "frequency")
    if f.ndim != 1 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise BudgetError("frequencies must be positive and increasing")
    return f


# LOOP TRANSFER

def open_loop(f, alpha=ALPHA, beta=BETA, delay=0.0, f_ref=F_REF):
    """Open-loop gain of the reference-sampled loop at offsets f.

    The phase error is sampled at each reference edge, the PI filter output (alpha e + integrator)
    sets the DCO frequency in cycles a reference period, and the new FINE code takes effect `delay`
    after the sample, so a share of each period still runs on the previous code.
    """
    f = _frequencies(f)
    tau = delay * f_ref
    if not 0 <= tau < 1:
        raise BudgetError(f"loop delay {delay:g} s is outside one reference period")
    z1 = np.exp(-2j * np.pi * f / f_ref)
    filter_gain = alpha + beta * z1 / (1 - z1)
    dco = ((1 - tau) * z1 + tau * z1 ** 2) / (1 - z1)
    return filter_gain * dco


def transfers(f, alpha=ALPHA, beta=BETA, delay=0.0, f_ref=F_REF):
    """Squared magnitudes of the low-pass (reference side) and high-pass (DCO side) transfers."""
    gain = open_loop(f, alpha, beta, delay, f_ref)
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


def bandwidth(alpha=ALPHA, beta=BETA, delay=0.0, f_ref=F_REF):
    """Offset where the low-pass transfer falls to half its power."""
    f = np.logspace(3, math.log10(f_ref / 2), 4000)
    lowpass, _ = transfers(f, alpha, beta, delay, f_ref)
    below = np.flatnonzero(lowpass < 0.5)
    if not len(below):
        raise BudgetError("the low-pass transfer never falls to half power")
    return float(f[below[0]])


# SOURCE SPECTRA
# Every spectrum is L(f), single-sideband, in rad^2/Hz, before the loop unless named otherwise.

def ring_phase_noise(f, isf, white, flicker, f_flicker, sign=None):
    """L(f) of a ring oscillator from impulse sensitivity and cyclostationary noise.

    isf is (nodes, points) in rad/C at equally spaced phases of one cycle. white is (sources, nodes,
    points) and flicker (sources, nodes, points, len(f_flicker)), one-sided current densities in
    A^2/Hz into each node, the flicker at the offsets f_flicker. sign (nodes, points) is the
    direction of the charging current, which sets the sign with which a source that feeds both
    halves of a stage (the bias) injects. A source's flicker is coherent over the cycle and over
    the nodes, so its weighted ISF is averaged before squaring.
    """
    f = _frequencies(f)
    f_flicker = _frequencies(f_flicker)
    isf = _array(isf, "isf")
    white = _array(white, "white noise")
    flicker = _array(flicker, "flicker noise")
    sign = np.ones(isf.shape) if sign is None else np.sign(_array(sign, "charging current"))
    if isf.ndim != 2 or white.shape[1:] != isf.shape or flicker.shape != white.shape + (f_flicker.size,) \
            or sign.shape != isf.shape:
        raise BudgetError(f"shapes disagree: isf {isf.shape}, white {white.shape}, flicker {flicker.shape}")
    if np.any(white < 0) or np.any(flicker < 0):
        raise BudgetError("a noise density is negative")
    if f[0] < f_flicker[0] * 0.9999 or f[-1] > f_flicker[-1] * 1.0001:
        raise BudgetError(f"flicker known from {f_flicker[0]:g} to {f_flicker[-1]:g} Hz, asked for {f[0]:g} to {f[-1]:g} Hz")

    white_term = np.sum(np.mean(isf[None] ** 2 * white, axis=2))
    weighted = (isf * sign)[None, :, :, None] * np.sqrt(flicker)
    dc = np.sum(np.mean(weighted, axis=2), axis=1)
    flicker_term = np.sum(dc ** 2, axis=0)
    floor = 1e-300
    flicker_at_f = np.exp(np.interp(np.log(f), np.log(f_flicker), np.log(flicker_term + floor)))
    return (white_term + flicker_at_f) / (2 * (2 * np.pi * f) ** 2)


def sigma_delta_noise(f, kdco, f_ref=F_REF):
    """Phase noise of a first-order sigma-delta on FINE, held for a reference period."""
    f = _frequencies(f)
    x = f / f_ref
    return kdco ** 2 / (12 * f_ref) * np.sinc(x) ** 2 * 4 * np.sin(np.pi * x) ** 2 / f ** 2


def edge_jitter_noise(f, sigma_t, f0, f_ref=F_REF):
    """A white timing error on each reference edge, seen at the DCO."""
    f = _frequencies(f)
    return np.full_like(f, (2 * np.pi * f0 * sigma_t) ** 2 / f_ref)


def wander_noise(f, width, f0, alpha=ALPHA, beta=BETA, delay=0.0, f_ref=F_REF):
    """TDC quantisation error of a code that the locked residual never leaves.

    The error is not white: it wanders across the code width inside the loop bandwidth, which the
    loop cannot average out. We give it the full variance of a uniform error (width^2/12) and the
    low-pass shape, already applied.
    """
    f = _frequencies(f)
    grid = np.linspace(f_ref / 2 / 20000, f_ref / 2, 20000)
    lowpass_grid, _ = transfers(grid, alpha, beta, delay, f_ref)
    noise_bandwidth = _trapezoid(lowpass_grid, grid) + grid[0]
    variance = (2 * np.pi * f0 * width) ** 2 / 12
    lowpass, _ = transfers(f, alpha, beta, delay, f_ref)
    return variance / (2 * noise_bandwidth) * lowpass


def integrated_jitter(f, spectrum, f0, f_low=F_LOW, f_high=F_HIGH):
    """Rms jitter in seconds of L(f) integrated over both sidebands from f_low to f_high."""
    f = _frequencies(f)
    spectrum = _array(spectrum, "phase noise")
    if spectrum.shape != f.shape:
        raise BudgetError(f"{spectrum.size} phase noise values for {f.size} frequencies")
    if np.any(spectrum < 0):
        raise BudgetError("phase noise is negative")
    if f[0] > f_low * 1.0001 or f[-1] < f_high * 0.9999:
        raise BudgetError(f"frequencies {f[0]:g} to {f[-1]:g} Hz do not cover {f_low:g} to {f_high:g} Hz")
    inside = (f >= f_low * 0.9999) & (f <= f_high * 1.0001)
    variance = 2 * _trapezoid(spectrum[inside], f[inside])
    return math.sqrt(variance) / (2 * np.pi * f0)


def spur_jitter(spurs, f0, f_low=F_LOW, f_high=F_HIGH):
    """Rms jitter of single-sideband spurs given as (offset Hz, dBc), each with its mirror."""
    variance = 0.0
    for spur in spurs:
        try:
            offset, level = (float(value) for value in spur)
        except (TypeError, ValueError):
            raise BudgetError(f"a spur must be (offset Hz, dBc), got {spur!r}") from None
        if not (math.isfinite(offset) and math.isfinite(level)) or offset <= 0:
            raise BudgetError(f"spur at {offset} Hz, {level} dBc is not valid")
        if f_low <= offset <= f_high:
            variance += 2 * 10 ** (level / 10)
    return math.sqrt(variance) / (2 * np.pi * f0)


def inl_spur(fcw, f0, inl, delay=0.0):
    """The fractional spur that a DTC INL fundamental of amplitude inl (s) leaves after the loop."""
    fraction = fcw % 1.0
    offset = min(fraction, 1 - fraction) * F_REF
    if offset <= 0:
        return []
    lowpass, _ = transfers([offset], delay=delay)
    peak = 2 * np.pi * f0 * inl * math.sqrt(lowpass[0])
    return [(offset, 20 * math.log10(peak / 2))]


def stage_jitter(density, window, current):
    """Timing error of one switching node: white noise charge over the window over the drive current."""
    density, window, current = (_array(value, name) for value, name in
                                ((density, "noise density"), (window, "window"), (current, "current")))
    if np.any(density < 0) or np.any(window <= 0) or np.any(current == 0):
        raise BudgetError("a stage has negative noise, no window or no drive current")
    return np.sqrt(density * window / (2 * current ** 2))


# NGSPICE NOISE FILES

def read_raw(path):
    """Vectors of an ASCII raw file written by ngspice, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"noise file not found: {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BudgetError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise BudgetError(f"{path}: garbled variable line {line!r}")
        name = fields[1]
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        # the first line of each point carries its index
        numbers.append(fields[-1])
    if len(numbers) != count * points:
        raise BudgetError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    try:
        table = np.array([float(number.split(",")[0]) for number in numbers]).reshape(points, count)
    except ValueError:
        raise BudgetError(f"{path}: a value is not a number") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def device_noise(vectors, white_at):
    """Per-device flicker spectrum and white density (A^2/Hz) at the noise output, and the devices
    whose white noise could not be read.

    Components named 1overf are flicker, every other component (channel, gate and terminal
    resistances) is white, taken at white_at. Totals and the probe are skipped.
    """
    if "frequency" not in vectors:
        raise BudgetError("the noise file has no frequency vector")
    high = int(np.argmin(np.abs(vectors["frequency"] - white_at)))
    flicker, white, unread = {}, {}, set()
    for name, values in vectors.items():
        if name.startswith("onoise.m."):
            device, _, part = name[len("onoise.m."):].rpartition(".")
            if part.startswith("msky130"):
                continue
            kind = "flicker" if part == "1overf" else "white"
        elif name.startswith("onoise_r.") and (name.endswith("_1overf") or name.endswith("_thermal")):
            device, _, part = name[len("onoise_r."):].rpartition("_")
            kind = "flicker" if part == "1overf" else "white"
        else:
            continue
        valid = bool(np.all(np.isfinite(values)) and np.all(values >= 0))
        if not valid and kind == "flicker":
            raise BudgetError(f"{name} is negative or not a number")
        if not valid:
            # The kit's thermal noise goes negative for some fully-on switches (nfet_g5v0d10v5, and
            # the dco enable switch at the fast corner), which .noise prints as NaN. Such a device
            # is left out and named, since it sits in series with a current source.
            unread.add(device)
            continue
        density = values ** 2
        if kind == "flicker":
            flicker[device] = flicker.get(device, 0.0) + density
        else:
            white[device] = white.get(device, 0.0) + density[high]
    return flicker, white, unread


# DCO RUNS

def code_sources(corner, nodes, word, prefix):
    """Static code bits, each through a kit inverter as the logic would drive them."""
    lines = []
    width = len(nodes)
    for index, node in enumerate(nodes):
        bit = (word >> (width - 1 - index)) & 1
        lines.append(f"V{prefix}{index} {prefix}_in{index} 0 dc {corner.vdd * (1 - bit)}")
        lines.append(f"X{prefix}{index} {prefix}_in{index} 0 0 vddd vddd {node.lower()} sky130_fd_sc_hd__inv_2")
    return lines


def dco_circuit(corner, band, fine, enable):
    """Bias and dco with a lumped CKV load, since the output inverter isolates the ring from it."""
    return "\n".join([
        corner.includes(),
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "Vbias_en bias_en 0 {vdd}",
        enable,
        spice.BIAS,
        *spice.trim_drivers(spice.trim_reset()),
        "Xdco vbn " + " ".join(node.lower() for node in loop.BAND + loop.FINE) + " dco_en ckv vdda 0 dco",
        *code_sources(corner, loop.BAND + loop.FINE, (band << 8) | fine, "c"),
        "Cload_ckv ckv 0 37f",  # 25 fF of vpa, snapshot and tdc gates and 12 fF of wire
    ])


ENABLE = f"Ven en_n 0 pwl(0 {{vdd}} {loop.T_EN:.3e} {{vdd}} {loop.T_EN + 50e-12:.3e} 0)\n" \
         "Xen en_n 0 0 vddd vddd dco_en sky130_fd_sc_hd__inv_2"


def dco_frequencies(corner, settings, name, skip=8, periods=6, guess=None):
    """Frequency of the dco at each (band, fine), every setting from its own operating point."""
    half = corner.vdd / 2
    window = (skip + periods + 2) / (loop.SLOWEST if guess is None else 0.8 * guess)
    control = []
    for run, (band, fine) in enumerate(settings):
        word = (band << 8) | fine
        control += [f"alter @vc{index}[dc] = {corner.vdd * (1 - ((word >> (12 - index)) & 1))}" for index in range(13)]
        control += [f"tran {loop.TSTEP:.3e} {loop.T_EN + window:.4e} 0 {loop.TMAX:.3e}", f"wrdata ckv_{run}.txt v(ckv)",
                    "destroy all"]
    text = "\n".join([
        f"* dco frequencies for the noise budget at {corner.name}",
        dco_circuit(corner, 0, 0, ENABLE),
        ".control",
        "set num_threads=1",
        *loop.OPTIONS,
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
    ])
    folder = run_deck(corner, name, text, outputs=[f"ckv_{run}.txt" for run in range(len(settings))])
    frequencies = []
    for run, (band, fine) in enumerate(settings):
        wave = measure.read_wrdata(folder / f"ckv_{run}.txt")
        edges = measure.crossings(wave["time"], wave["v(ckv)"], half, "rise")
        if len(edges) < skip + periods + 1:
            raise SimulationError(f"{name}: {len(edges)} dco edges at band {band}, fine {fine}")
        frequencies.append(periods / (edges[skip + periods] - edges[skip]))
    return frequencies


def dco_setting(corner, target):
    """Band and fine code nearest the target, the mean DCO gain a FINE code over the bank, and the
    frequency expected at that code."""
    f_a, f_b = dco_frequencies(corner, [(8, 128), (24, 128)], "noise_dco_bands", skip=4, periods=3)
    estimate = 8 + 16 * (1 / target - 1 / f_a) / (1 / f_b - 1 / f_a)
    band = int(min(31, max(0, round(estimate))))
    for attempt in range(3):
        f_low, f_high = dco_frequencies(corner, [(band, 64), (band, 192)], f"noise_dco_fine_{attempt}", guess=target)
        kdco = (f_low - f_high) / 128
        if kdco <= 0:
            raise SimulationError(f"fine bank does not lower the frequency at band {band}")
        fine = 64 + (f_low - target) / kdco
        if 8 <= fine <= 247:
            break
        band = min(31, max(0, band + (-1 if fine < 8 else 1)))
    if not 0 <= fine <= 255:
        raise SimulationError(f"{target / 1e6:.1f} MHz is outside band {band} (fine {fine:.1f})")
    code = int(round(fine))
    return band, code, kdco, f_low - kdco * (code - 64)


# IMPULSE SENSITIVITY
RING = ("r1", "r2", "r3")
KICKS = 48
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 4.618034     # DCO periods; the golden fraction spreads the kicks over the cycle
SETTLE_PERIODS = 30
FIT_LEAD = 6                # periods fitted before the first kick
DRIFT_ORDER = 8
STEPS_PER_PERIOD = 200


def kick_sources(first, period):
    """Triangular current kicks into the ring nodes in turn, and the time of each."""
    times = first + np.arange(KICKS) * KICK_SPACING * period
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    lines = []
    for node_index, node in enumerate(RING):
        points = ["0 0"]
        for time in times[node_index::len(RING)]:
            points.append(f"{time:.5e} 0 {time + KICK_WIDTH / 2:.5e} {peak:.4e} {time + KICK_WIDTH:.5e} 0")
        lines.append(f"Ikick_{node} 0 xdco.{node} pwl({' '.join(points)})")
    return lines, times


def isf_run(corner, band, fine, period):
    first = loop.T_EN + SETTLE_PERIODS * period
    sources, times = kick_sources(first, period)
    stop = times[-1] + 4 * period
    text = "\n".join([
        f"* dco impulse sensitivity at {corner.name}",
        dco_circuit(corner, band, fine, ENABLE),
        *sources,
        ".control",
        "set num_threads=1",
        *loop.OPTIONS,
        f"tran {loop.TSTEP:.3e} {stop:.5e} 0 {period / STEPS_PER_PERIOD:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata isf.txt v(ckv) v(xdco.r1) v(xdco.r2) v(xdco.r3)",
        ".endc",
        ".end",
    ])
    folder = run_deck(corner, "noise_isf", text, outputs=["isf.txt"])
    return measure.read_wrdata(folder / "isf.txt"), times


def phase_steps(edges, kicks, recovery=2, order=DRIFT_ORDER):
    """Settled time shift of the edges after each kick, from one least-squares fit.

    The edges follow a smooth polynomial in the edge count (the ring still drifts slowly after
    enable) with a step at each kick. The first `recovery` edges after a kick are left out, since
    the ring and its starving nodes have not yet settled back onto the cycle.
    """
    edges = _array(edges, "edges")
    kicks = _array(kicks, "kick times")
    before = np.searchsorted(edges, kicks)           # index of the first edge after each kick
    if np.any(before < 2) or np.any(before + recovery >= len(edges)):
        raise BudgetError("a kick falls outside the measured edges")
    if np.any(np.diff(before) <= recovery):
        raise BudgetError("kicks are closer than the recovery time")
    n = np.arange(len(edges), dtype=float)
    keep = np.ones(len(edges), dtype=bool)
    for index in before:
        keep[index:index + recovery] = False
    scaled = 2 * n / (len(edges) - 1) - 1
    smooth = np.polynomial.legendre.legvander(scaled, order)
    steps = np.stack([(n >= index).astype(float) for index in before], axis=1)
    matrix = np.concatenate([smooth, steps], axis=1)[keep]
    solution, _, rank, _ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise BudgetError("too few settled edges between kicks")
    residual = edges[keep] - matrix @ solution
    drift = np.polynomial.legendre.Legendre(solution[:order + 1], domain=[0, len(edges) - 1])
    local_period = drift.deriv()(before - 1.0)
    phases = (kicks - edges[before - 1]) / local_period
    return solution[order + 1:], phases % 1.0, float(np.sqrt(np.mean(residual ** 2))), float(np.mean(local_period))


def periodic_interpolation(phases, values, grid):
    order = np.argsort(phases)
    return np.interp(grid, np.asarray(phases)[order], np.asarray(values)[order], period=1.0)


# FROZEN POINTS
FREEZE_POINTS = 24
NOISE_SWEEP = "dec 2 1k 1g 1"
FLICKER_TOP = 1e8
WHITE_AT = 1e9


def frozen_noise(corner, band, fine, levels, name):
    """.noise at ring voltages frozen along one cycle: for each point and node, the current noise
    through the source that holds the node, and its DC current. Runs without KLU, which breaks .noise."""
    holds = [f"Vhold_{node} xdco.{node} 0 dc 0" for node in RING]
    holds += [f"Hsense_{node} sense_{node} 0 Vhold_{node} 1" for node in RING]
    control = []
    for point, values in enumerate(levels):
        control += [f"alter vhold_{node} dc = {value:.6f}" for node, value in zip(RING, values)]
        control.append("op")
        for node in RING:
            control += [f"let charge = i(vhold_{node})", f'echo "hold_{point}_{node} = $&charge"']
        control.append("destroy all")
        for node in RING:
            control += [f"noise v(sense_{node}) vprobe {NOISE_SWEEP}", "setplot noise1",
                        f"write frozen_{point}_{node}.raw all", "destroy all"]
    text = "\n".join([
        f"* dco noise at frozen points at {corner.name}",
        dco_circuit(corner, band, fine, "Ven dco_en 0 {vdd}"),
        *holds,
        "Vprobe probe 0 dc 0 ac 1",
        "Rprobe probe 0 1k",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        *control,
        ".endc",
        ".end",
    ])
    outputs = [f"frozen_{point}_{node}.raw" for point in range(len(levels)) for node in RING]
    return run_deck(corner, name, text, outputs=outputs)


def noise_arrays(folder, points):
    """White and flicker density a device, node and frozen point, the flicker offsets, and the
    direction of each node's charging current."""
    tables, sign, unread = {}, np.zeros((len(RING), points)), set()
    frequency = None
    for point in range(points):
        for k, node in enumerate(RING):
            vectors = read_raw(folder / f"frozen_{point}_{node}.raw")
            if frequency is None:
                frequency = vectors.get("frequency")
            flicker_by_device, white_by_device, missing = device_noise(vectors, WHITE_AT)
            tables[point, node] = flicker_by_device, white_by_device
            unread |= missing
            sign[k, point] = echoed(folder, f"hold_{point}_{node}")[-1]
    devices = sorted({device for flicker, white in tables.values() for device in (*flicker, *white)})
    if not devices:
        raise BudgetError(f"{folder}: the frozen points hold no device noise")
    low = frequency <= FLICKER_TOP * 1.0001
    white = np.zeros((len(devices), len(RING), points))
    flicker = np.zeros(white.shape + (int(low.sum()),))
    for (point, node), (flicker_by_device, white_by_device) in tables.items():
        k = RING.index(node)
        for d, device in enumerate(devices):
            white[d, k, point] = white_by_device.get(device, 0.0)
            if device in flicker_by_device:
                flicker[d, k, point] = flicker_by_device[device][low]
    return devices, white, flicker, frequency[low], sign, unread


def dco_noise(corner, band, fine, f_target, frequencies, f_guess=None):
    """Free-running L(f) of the dco from one kicked transient and .noise at frozen points.

    The kicks are placed from f_guess. The kick phases are read back from the edges, so a guess
    a little off only spreads them differently.
    """
    half = corner.vdd / 2
    period = 1.0 / (f_target if f_guess is None else f_guess)
    wave, kicks = isf_run(corner, band, fine, period)
    t = wave["time"]
    edges = measure.crossings(t, wave["v(ckv)"], half, "rise")
    # The first 20 periods after enable run up to 3% fast, so the fit starts just before the kicks.
    edges = edges[edges > kicks[0] - FIT_LEAD * period]
    steps, phases, residual, period = phase_steps(edges, kicks + KICK_WIDTH / 2)
    isf_points = -2 * np.pi * steps / period / KICK_CHARGE
    f_run = 1.0 / period

    # levels of one clean cycle just before the first kick
    start = edges[np.searchsorted(edges, kicks[0]) - 2]
    grid = np.arange(FREEZE_POINTS) / FREEZE_POINTS
    levels = [[float(np.interp(start + x * period, t, wave[f"v(xdco.{node})"])) for node in RING] for x in grid]
    folder = frozen_noise(corner, band, fine, levels, "noise_dco_frozen")
    devices, white, flicker, f_flicker, sign, unread = noise_arrays(folder, FREEZE_POINTS)

    isf = np.array([periodic_interpolation(phases[k::len(RING)], isf_points[k::len(RING)], grid)
                    for k in range(len(RING))])
    scale = (f_target / f_run) ** 2
    spectrum = ring_phase_noise(frequencies, isf, white, flicker, f_flicker, sign) * scale
    ring = [d for d, device in enumerate(devices) if not device.startswith("xbias.")]
    ring_only = ring_phase_noise(frequencies, isf, white[ring], flicker[ring], f_flicker, sign) * scale
    details = {
        "band": band,
        "fine": fine,
        "f_run_mhz": f_run / 1e6,
        "edge_fit_residual_ps": residual * 1e12,
        "isf_rms_per_node_c": [float(np.sqrt(np.mean(row ** 2))) for row in isf],
        "kicks": len(kicks),
        "frozen_points": FREEZE_POINTS,
        "noise_devices": len(devices),
        "isf": (phases, isf_points),
        "ring_only_l1m_dbc": float(10 * np.log10(np.interp(1e6, frequencies, ring_only))),
        "ring_only": ring_only,
        "unread": sorted(unread),
    }
    return spectrum, details


# REFERENCE PATH EDGES
DTC_CODE = 128              # about half a DCO period of delay, the mean code of a busy channel
T_EDGE = 1e-9
EDGE_SPAN = 5e-9            # 2.6 ns at code 0 and about 1 ns of code at slow
EDGE_STEP = 10e-12
EDGE_SWEEP = "lin 1 1g 1g 1"


def chain_nodes():
    """(source, node) of every switching node on the timed reference edge, in order."""
    nodes = [("reference_buffer", "fref")]
    nodes += [("dtc", node) for node in ("xdtc.fin_n", "xdtc.fin", "xdtc.xf.n", "xdtc.s0")]
    for cell in range(1, 16):
        nodes += [("dtc", f"xdtc.xcell{cell}.n"), ("dtc", f"xdtc.s{cell}")]
    nodes += [("dtc", "xdtc.out_n"), ("dtc", "fref_dly")]
    return nodes


def reference_circuit(corner, fref_source):
    return "\n".join([
        corner.includes(),
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        fref_source,
        "Xfref_driver fref_src 0 0 vddd vddd fref sky130_fd_sc_hd__clkinv_4",
        "Cw_fref fref 0 5f",
        *code_sources(corner, loop.DTC, DTC_CODE, "d"),
        "Xdtc fref " + " ".join(node.lower() for node in loop.DTC) + " fref_dly vdda 0 dtc",
        "Cload_fref_dly fref_dly 0 10f",  # snapshot input, lumped to keep the frozen points cheap
        "Cw_fref_dly fref_dly 0 4f",
    ])


def edge_run(corner):
    """One timed reference edge through the buffer and the DTC: crossing, level and window a node."""
    source = f"Vfref fref_src 0 pwl(0 {{vdd}} {T_EDGE - 50e-12:.4e} {{vdd}} {T_EDGE + 50e-12:.4e} 0)"
    nodes = chain_nodes()
    probes = " ".join(f"v({node})" for _, node in nodes)
    text = "\n".join([
        f"* reference edge through the dtc at {corner.name}",
        reference_circuit(corner, source),
        ".control",
        "set num_threads=1",
        *loop.OPTIONS,
        f"tran {loop.TSTEP:.3e} {T_EDGE + EDGE_SPAN:.4e} 0 {EDGE_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata edge.txt v(fref_src) {probes}",
        ".endc",
        ".end",
    ])
    folder = run_deck(corner, "noise_edge", text, outputs=["edge.txt"])
    wave = measure.read_wrdata(folder / "edge.txt")
    t = wave["time"]
    stages = []
    for source_name, node in nodes:
        try:
            when, window = switching_window(t, wave[f"v({node})"], corner.vdd, T_EDGE - 100e-12)
        except BudgetError as error:
            raise SimulationError(f"noise_edge: {node}: {error}") from None
        stages.append({"source": source_name, "node": node, "time": when, "window": window,
                       "levels": {name: float(np.interp(when, t, wave[f"v({name})"])) for name in
                                  ["fref_src"] + [other for _, other in nodes]}})
    return stages


def switching_window(t, v, vdd, after):
    """Mid-supply crossing of the first edge after `after`, and the time since the node left 10%
    of the supply from its starting rail, over which its noise charge builds up."""
    direction = "rise" if np.interp(after, t, v) < vdd / 2 else "fall"
    middle = measure.crossings(t, v, vdd / 2, direction)
    middle = middle[middle > after]
    leaving = measure.crossings(t, v, 0.1 * vdd if direction == "rise" else 0.9 * vdd, direction)
    leaving = leaving[leaving > after]
    if not len(middle) or not len(leaving) or leaving[0] > middle[0]:
        raise BudgetError("the node does not switch after the reference edge")
    return float(middle[0]), float(middle[0] - leaving[0])


def edge_noise(corner, stages):
    """Drive current and white current noise of each node at its own crossing, every chain node frozen."""
    names = ["fref_src"] + [stage["node"] for stage in stages]
    holds = [f"Vhold{index} {name} 0 dc 0" for index, name in enumerate(names)]
    senses = [f"Hsense{index} sense{index} 0 Vhold{index} 1" for index in range(1, len(names))]
    control = []
    for index, stage in enumerate(stages, 1):
        control += [f"alter vhold{k} dc = {stage['levels'][name]:.6f}" for k, name in enumerate(names)]
        control += ["op", f"let drive = i(vhold{index})", f'echo "drive{index} = $&drive"',
                    f"noise v(sense{index}) vprobe {EDGE_SWEEP}", "setplot noise1",
                    f"write frozen_{index}.raw all", "destroy all"]
    text = "\n".join([
        f"* reference path noise at frozen points at {corner.name}",
        reference_circuit(corner, ""),
        *holds,
        *senses,
        "Vprobe probe 0 dc 0 ac 1",
        "Rprobe probe 0 1k",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        *control,
        ".endc",
        ".end",
    ])
    folder = run_deck(corner, "noise_edge_frozen", text,
                      outputs=[f"frozen_{index}.raw" for index in range(1, len(names))])
    jitter = {}
    for index, stage in enumerate(stages, 1):
        current = echoed(folder, f"drive{index}")[-1]
        vectors = read_raw(folder / f"frozen_{index}.raw")
        _, white, missing = device_noise(vectors, WHITE_AT)
        stage["unread"] = sorted(missing)
        sigma = float(stage_jitter(sum(white.values()), stage["window"], current))
        stage.update(current=current, density=sum(white.values()), sigma=sigma)
        jitter[stage["source"]] = jitter.get(stage["source"], 0.0) + sigma ** 2
    return {source: math.sqrt(value) for source, value in jitter.items()}


# TDC CODE EDGES

def tdc_sweep(corner, first, slide, cycles, name):
    """TDC reading against the CKV edge after FREF_DLY, sliding `slide` later each cycle.

    The deck is the loop bench's TDC transfer run (vpa, snapshot and tdc on transistors, seven CKV
    periods a reference cycle) with its start and step chosen by the caller.
    """
    half = corner.vdd / 2
    period = 8.75e-9
    t_ckv = (period + slide) / 7
    start = loop.T_REF0 + first
    text = "\n".join([
        f"* tdc code edges at {corner.name}",
        corner.includes(),
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        f"Vfref_dly fref_dly_src 0 pulse({{vdd}} 0 {loop.T_REF0 - 50e-12:.4e} 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})",
        "Xfref_dly_driver fref_dly_src 0 0 vddd vddd fref_dly sky130_fd_sc_hd__clkinv_2",
        "Cw_fref_dly fref_dly 0 4f",
        f"Vckv ckv_src 0 pulse({{vdd}} 0 {start % t_ckv - 40e-12:.4e} 80p 80p {t_ckv / 2 - 80e-12:.4e} {t_ckv:.5e})",
        "Xckv_driver ckv_src 0 0 vdda vdda ckv sky130_fd_sc_hd__clkinv_4",
        "Cw_ckv ckv 0 12f",
        "Vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd})",
        "Xvpa ckv rst_n q4 q3 q2 q1 q0 div32 vdda 0 vpa",
        "Xsnapshot fref_dly ckv q4 q3 q2 q1 q0 ckvs ckr vpa4 vpa3 vpa2 vpa1 vpa0 tdc_start vdda 0 snapshot",
        "Xtdc tdc_start ckvs t7 t6 t5 t4 t3 t2 t1 t0 vdda 0 tdc",
        ".control",
        "set num_threads=1",
        *loop.OPTIONS,
        f"tran {loop.TSTEP:.3e} {loop.T_REF0 + (cycles + 0.5) * period:.4e} 0 {loop.TMAX:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tdc.txt v(fref_dly) v(ckv) v(ckvs) v(ckr) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)",
        ".endc",
        ".end",
    ])
    folder = run_deck(corner, name, text, outputs=["tdc.txt"])
    return loop.tdc_readings(folder / "tdc.txt", period, cycles, half, name)


def code_edges(positions, readings):
    """Position of each step of the reading, midway between the last reading below it and the first at it."""
    positions = _array(positions, "positions")
    readings = _array(readings, "readings")
    if positions.shape != readings.shape or np.any(np.diff(positions) <= 0):
        raise BudgetError("positions must increase and match the readings one to one")
    if np.any(np.diff(readings) < 0):
        raise BudgetError(f"the TDC reading falls as the edge moves later: {readings.tolist()}")
    edges = {}
    for index in np.flatnonzero(np.diff(readings) > 0):
        for code in range(int(readings[index]) + 1, int(readings[index + 1]) + 1):
            edges[code] = 0.5 * (positions[index] + positions[index + 1])
    return edges


def code_width(edges, code=4):
    """Width of a TDC code from its two edges, with edges given as {reading: position}."""
    try:
        low, high = float(edges[code]), float(edges[code + 1])
    except KeyError:
        raise BudgetError(f"TDC edges {sorted(edges)} do not bound code {code}") from None
    except (TypeError, ValueError):
        raise BudgetError(f"TDC edges around code {code} are not numbers") from None
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise BudgetError(f"TDC code {code} runs from {low:g} to {high:g} s")
    return high - low


# BUDGET

def budget(environ=None, dco=None, tdc_edges=None, spurs=None, loop_delay=None, points=400):
    """Integrated jitter on FCW 15.93 in the 1 MHz gear at the corner that signoff hands over.

    dco: (band, fine, kdco in Hz a FINE code) from the caller's block runs, else a lean survey.
    tdc_edges: {reading: position in s} of the TDC steps around mid-scale, else the loop bench's
    coarse transfer run with a uniform stage. spurs: [(offset Hz, dBc)] of this channel from the
    model, else the DTC INL fundamental of 4 ps. loop_delay: sample to new FINE code, in s.
    """
    corner = Corner(environ)
    f0 = FCW * F_REF
    assumptions = []
    frequencies = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), points)
    if loop_delay is None:
        loop_delay = 2 / f0 + LOGIC_DELAY
        assumptions.append(f"FINE changes two DCO cycles plus {LOGIC_DELAY * 1e9:.1f} ns after the phase sample")
    lowpass, highpass = transfers(frequencies, delay=loop_delay)

    # DCO
    if dco is None:
        band, fine, kdco, f_guess = dco_setting(corner, f0)
    else:
        band, fine, kdco, f_guess = int(dco[0]), int(round(dco[1])), float(dco[2]), None
    dco_free, dco_details = dco_noise(corner, band, fine, f0, frequencies, f_guess)

    # REFERENCE PATH
    stages = edge_run(corner)
    edge_sigma = edge_noise(corner, stages)

    # TDC
    if tdc_edges is None:
        positions, readings = tdc_sweep(corner, 190e-12, 32e-12, 12, "noise_tdc")
        inside = (readings > 0) & (readings < 8)
        if inside.sum() < 4:
            raise SimulationError(f"noise_tdc: only {inside.sum()} cycles inside the TDC range")
        width = 1 / np.polyfit(positions[inside], readings[inside], 1)[0]
        assumptions.append("no TDC code edges passed, so code 4 takes the mean stage of a 32 ps transfer sweep")
    else:
        width = code_width(tdc_edges, 4)

    # SPURS
    if spurs is None:
        spurs = inl_spur(FCW, f0, INL_FUNDAMENTAL, loop_delay)
        assumptions.append(f"channel spur from a DTC INL fundamental of {INL_FUNDAMENTAL * 1e12:.0f} ps, low-passed by the loop")

    assumptions.append(f"reference input floor {REFERENCE_FLOOR:.0f} dBc/Hz at 50 MHz")
    assumptions.append("first-order sigma-delta error taken as white and uniform over one FINE code")
    spectra = {
        "dco": dco_free * highpass,
        "fine": sigma_delta_noise(frequencies, kdco) * highpass,
        "tdc": wander_noise(frequencies, width, f0, delay=loop_delay),
        "dtc": edge_jitter_noise(frequencies, edge_sigma["dtc"], f0) * lowpass,
        "reference_buffer": edge_jitter_noise(frequencies, edge_sigma["reference_buffer"], f0) * lowpass,
        "reference_input": 10 ** (REFERENCE_FLOOR / 10) * FCW ** 2 * lowpass,
    }
    unread = set(dco_details["unread"]) | {device for stage in stages for device in stage["unread"]}
    if unread:
        assumptions.append("thermal noise read as NaN and left out: " + ", ".join(sorted(unread)))
    jitter = {name: integrated_jitter(frequencies, spectrum, f0) for name, spectrum in spectra.items()}
    jitter["spurs"] = spur_jitter(spurs, f0)
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    quiet_bias = integrated_jitter(frequencies, dco_details["ring_only"] * highpass, f0)
    result = {
        "jitter_ps": total * 1e12,
        "sources_ps": {name: jitter[name] * 1e12 for name in SOURCES},
        "dco_l1m_dbc": float(10 * np.log10(np.interp(1e6, frequencies, dco_free))),
        "dco_without_bias_ps": quiet_bias * 1e12,
        "tdc_code4_ps": width * 1e12,
        "dtc_code": DTC_CODE,
        "kdco_khz": kdco / 1e3,
        "bandwidth_mhz": bandwidth(delay=loop_delay) / 1e6,
        "spurs": spurs,
        "frequencies": frequencies,
        "spectra": spectra,
        "dco_free": dco_free,
        "dco": dco_details,
        "stages": stages,
        "assumptions": assumptions,
        "cpu_s": {name: seconds for name, seconds in CPU_SECONDS.items() if name.startswith("noise_")},
        "note": NOTE,
    }
    save_spectra(result, corner.directory / "phase_noise.csv")
    return result


def report(result):
    lines = [f"# {result['note']}"]
    lines += [f"# {text}" for text in result["assumptions"]]
    lines.append(f"jitter_ps = {result['jitter_ps']:.3f}")
    lines += [f"jitter_{name}_ps = {value:.3f}" for name, value in result["sources_ps"].items()]
    lines.append(f"dco_l1m_dbc = {result['dco_l1m_dbc']:.2f}")
    lines.append(f"dco_without_bias_l1m_dbc = {result['dco']['ring_only_l1m_dbc']:.2f}")
    lines.append(f"jitter_dco_without_bias_ps = {result['dco_without_bias_ps']:.3f}")
    lines.append(f"tdc_code4_ps = {result['tdc_code4_ps']:.2f}")
    lines.append(f"loop_bandwidth_mhz = {result['bandwidth_mhz']:.3f}")
    lines.append("# CPU s: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in result["cpu_s"].items()))
    lines.append(f"noise_cpu_s = {sum(result['cpu_s'].values()):.1f}")
    return "\n".join(lines)


def save_spectra(result, path):
    """Phase noise by source as CSV, for doc/plots.py."""
    names = list(result["spectra"])
    with open(path, "w") as handle:
        handle.write("frequency," + ",".join(names) + ",dco_free\n")
        for index, f in enumerate(result["frequencies"]):
            values = [result["spectra"][name][index] for name in names] + [result["dco_free"][index]]
            handle.write(f"{f:.6e}," + ",".join(f"{value:.6e}" for value in values) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m funsync.noise_budget")
    parser.add_argument("--dco", nargs=3, type=float, metavar=("BAND", "FINE", "KDCO_HZ"),
                        help="dco setting and gain from the caller's block runs")
    parser.add_argument("--tdc-edges", nargs="+", metavar="READING:PS",
                        help="position of the step to each reading, at least 4:PS and 5:PS, from a TDC sweep")
    args = parser.parse_args(argv)
    edges = None
    if args.tdc_edges:
        try:
            edges = {int(code): float(value) * 1e-12 for code, value in (item.split(":") for item in args.tdc_edges)}
        except ValueError:
            parser.error(f"--tdc-edges takes READING:PS pairs, got {' '.join(args.tdc_edges)}")
    try:
        result = budget(dco=args.dco, tdc_edges=edges)
    except (SimulationError, BudgetError, measure.MeasureError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
