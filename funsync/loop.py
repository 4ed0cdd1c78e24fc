import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from funsync import measure
from funsync.spice import (BIAS, CPU_SECONDS, ROOT, TRIM, Corner, SimulationError, bus, echoed, run_deck, trim_drivers,
                           trim_reset)

F_REF = 50e6
T_REF = 1.0 / F_REF
FCW = 15.7                  # fractional channel near 800 MHz (785 MHz)
# The stored start searches the DTC code from the first reference edges and aligns within a TDC
# stage on a reading no later than cycle 11 when a stage is at least 21 ps, so the reference edges
# can move at cycle 12 with no pull-in before them. The 20 held cycles then leave six to settle.
CYCLES = 38                 # reference cycles of the whole-loop run
T_EN = 1e-9                 # DCO enable edge
TSTEP = 5e-12
TMAX = 25e-12               # largest time step, block runs and the whole loop alike
# ngspice takes one option a line. The tolerances stay at their defaults, because looser ones move
# the snapshot latch and TDC line by tens of picoseconds.
OPTIONS = ["option method=trap", "option klu"]
T_REF0 = 8e-9               # first reference rising edge at the source
STEP_CYCLE = 12             # first reference edge that the source moves
# The edges come earlier, so the DCO lags and the count stays right. A lead beyond the TDC's range
# reads as a count ahead, which the 4 MHz gear overshoots by a quarter period.
FREF_STEP = -0.3            # that move, DCO periods at the channel
SETTLE_CYCLES = 10          # cycles that define the settled phase
LOCK_TOLERANCE = 0.05       # share of a DCO period
POWER_CYCLES = 20

BAND = bus("BAND", 5)
FINE = bus("FINE", 8)
DTC = bus("DTC", 9)
TDC = bus("TDC", 8)
VPA = bus("VPA", 5)
STANDINS = ("dco", "dtc", "snapshot", "tdc", "vpa")


def log(text):
    print(text, file=sys.stderr, flush=True)


def ckv_load(corner):
    """The blocks that CKV drives in the loop, quiet, as the oscillator's load in block runs."""
    return "\n".join([
        "Xvpa ckv rst_n q4 q3 q2 q1 q0 div32 vdda 0 vpa",
        "Xsnapshot fref_dly ckv q4 q3 q2 q1 q0 ckvs ckr vpa4 vpa3 vpa2 vpa1 vpa0 tdc_start vdda 0 snapshot",
        "Xtdc tdc_start ckvs t7 t6 t5 t4 t3 t2 t1 t0 vdda 0 tdc",
        "Xoutbuf ckv out_en ckout vdda 0 outbuf",
        "Cload ckout 0 150f",
        "Cw_ckv ckv 0 12f",
        f"Vrst rst_n 0 {corner.vdd}",
        "Vfref_dly fref_dly 0 0",
        f"Vout_en out_en 0 {corner.vdd}",
    ])


# OSCILLATOR PRESETS
SLOWEST = 330e6             # slowest band at the slow corner is about 340 MHz
LOCAL_SPAN = 8              # fine codes either side of the estimate
LOCAL_SKIP = 18             # periods after enable before the local secant is timed
LOCAL_PERIODS = 8


def dco_survey(corner, settings, name, guess=None, skip=8, periods=6):
    """Frequency of the dco at each (band, fine) setting, with its loop load.

    Every setting starts from its own operating point, as the whole loop does, because a code
    stepped while the ring runs reads up to 0.3% off. The settings share one ngspice process and
    change by alter, since an alterparam and reset would expand the netlist again.
    """
    half = corner.vdd / 2
    window = (skip + periods + 2) / (SLOWEST if guess is None else 0.8 * guess)
    sources = []
    for bit, node in enumerate(BAND + FINE):
        sources.append(f"Vc{bit} c_in{bit} 0 dc 0")
        sources.append(f"Xc{bit} c_in{bit} 0 0 vddd vddd {node.lower()} sky130_fd_sc_hd__inv_2")
    control = []
    for run, (band, fine) in enumerate(settings):
        word = (band << 8) | fine
        control += [f"alter @vc{bit}[dc] = {corner.vdd * (1 - ((word >> (12 - bit)) & 1))}" for bit in range(13)]
        control += [f"tran {TSTEP:.3e} {T_EN + window:.4e} 0 {TMAX:.3e}", f"wrdata ckv_{run}.txt v(ckv)", "destroy all"]
    text = "\n".join([
        f"* dco presets at {corner.name}",
        corner.includes(),
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "Vbias_en bias_en 0 {vdd}",
        f"Ven en_n 0 pwl(0 {{vdd}} {T_EN:.3e} {{vdd}} {T_EN + 50e-12:.3e} 0)",
        "Xen en_n 0 0 vddd vddd dco_en sky130_fd_sc_hd__inv_2",
        BIAS,
        *trim_drivers(trim_reset()),
        "Xdco vbn " + " ".join(node.lower() for node in BAND + FINE) + " dco_en ckv vdda 0 dco",
        "\n".join(sources),
        ckv_load(corner),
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
    for run, (band, fine) in enumerate(settings):
        wave = measure.read_wrdata(folder / f"ckv_{run}.txt")
        edges = measure.crossings(wave["time"], wave["v(ckv)"], half, "rise")
        if len(edges) < skip + periods + 1:
            raise SimulationError(f"{name}: {len(edges)} dco edges at band {band}, fine {fine}; "
                                  f"the run was sized for {(skip + periods + 2) / window / 1e6:.0f} MHz")
        frequencies.append(periods / (edges[skip + periods] - edges[skip]))
        log(f"band {band}, fine {fine}: {frequencies[-1] / 1e6:.3f} MHz")
    return frequencies


def within_fine_range(fine, band, target):
    if not 0 <= fine <= 255:
        raise SimulationError(f"{target / 1e6:.1f} MHz is outside band {band}'s fine range (fine {fine:.1f})")


def choose_dco(corner, target):
    """Band from the period of two bands, which grows about linearly with the coarse capacitance,
    then the fine code from the parabola through three fine codes of that band."""
    f_a, f_b = dco_survey(corner, [(8, 128), (24, 128)], "dco_bands", skip=4, periods=3)
    band_period = (1 / f_b - 1 / f_a) / 16
    estimate = 8 + (1 / target - 1 / f_a) / band_period
    band = int(min(31, max(0, round(estimate))))
    log(f"band estimate {estimate:.2f}")

    # the fine bank spans about three band steps, so a neighbour is only taken when fine runs short
    for attempt in range(3):
        f_low, f_mid, f_high = dco_survey(corner, [(band, 64), (band, 128), (band, 192)],
                                                    f"dco_fine_{attempt}", guess=target)
        kdco = (f_low - f_high) / 128.0
        if kdco <= 0:
            raise SimulationError(f"fine bank does not lower the frequency at band {band}: {f_low:.4g} to {f_high:.4g} Hz")
        curve = np.polyfit([64.0, 128.0, 192.0], [f_low, f_mid, f_high], 2)
        roots = [root.real for root in np.roots(curve - np.array([0.0, 0.0, target]))
                 if abs(root.imag) < 1e-9 and -128 <= root.real <= 384]
        fine = min(roots, key=lambda root: abs(root - 128)) if roots else 128 + (f_mid - target) / kdco
        if 16 <= fine <= 239:
            break
        band += -1 if fine < 16 else 1     # more coarse capacitance lowers the frequency
        band = min(31, max(0, band))
    within_fine_range(fine, band, target)
    log(f"band {band}, fine estimate {fine:.2f}, kdco {kdco / 1e3:.1f} kHz/LSB over the bank")

    # LOCAL SECANT
    # The parabola misses the bank's local slope by a few codes, and the first ten periods after
    # enable run about 0.25% fast, so two codes either side are timed after that transient.
    low, high = max(0, int(round(fine)) - LOCAL_SPAN), min(255, int(round(fine)) + LOCAL_SPAN)
    f_low, f_high = dco_survey(corner, [(band, low), (band, high)], "dco_local", guess=target,
                                         skip=LOCAL_SKIP, periods=LOCAL_PERIODS)
    kdco = (f_low - f_high) / (high - low)
    if kdco <= 0:
        raise SimulationError(f"fine codes {low} and {high} of band {band} do not lower the frequency")
    fine = low + (f_low - target) / kdco
    within_fine_range(fine, band, target)
    log(f"band {band}, fine preset {fine:.2f}, kdco {kdco / 1e3:.1f} kHz/LSB from fine {low} to {high}")

    # FINE codes that keep the frequency across one band, from the period line of the two bands
    band_step = target**2 * band_period / kdco
    log(f"band step {band_step:.1f} FINE codes")
    return band, fine, kdco, band_step


# REFERENCE PATH PRESETS
def dtc_gain(corner):
    """Delay of codes 0 and 256 from the reference source, through the loop's driver and load."""
    half = corner.vdd / 2
    change = T_REF0 + 9e-9          # while FREF is high, after the first edge
    lines = []
    for index, node in enumerate(DTC):
        bit = (256 >> (8 - index)) & 1
        level = 0.0 if bit else corner.vdd
        lines.append(f"Vd{index} d_in{index} 0 pwl(0 {corner.vdd} {change:.4e} {corner.vdd} {change + 50e-12:.4e} {level})")
        lines.append(f"Xd{index} d_in{index} 0 0 vddd vddd {node.lower()} sky130_fd_sc_hd__inv_2")
    text = "\n".join([
        f"* dtc gain at {corner.name}",
        corner.includes(),
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        reference_source(),
        "\n".join(lines),
        "Xdtc fref " + " ".join(node.lower() for node in DTC) + " fref_dly vdda 0 dtc",
        "Xsnapshot fref_dly ckv q4 q3 q2 q1 q0 ckvs ckr vpa4 vpa3 vpa2 vpa1 vpa0 tdc_start vdda 0 snapshot",
        "Xtdc tdc_start ckvs t7 t6 t5 t4 t3 t2 t1 t0 vdda 0 tdc",
        "Vckv ckv 0 0",
        "\n".join(f"Vq{bit} q{bit} 0 0" for bit in range(5)),
        "Cw_fref_dly fref_dly 0 4f",
        ".control",
        "set num_threads=1",
        *OPTIONS,
        f"tran {TSTEP:.3e} {T_REF0 + 1.6 * T_REF:.3e} 0 {TMAX:.3e}",
        f"meas tran d_zero trig v(fref_src) val={half} fall=1 targ v(fref_dly) val={half} rise=1",
        f"meas tran d_mid trig v(fref_src) val={half} fall=2 targ v(fref_dly) val={half} rise=2",
        'echo "result_zero = $&d_zero"',
        'echo "result_mid = $&d_mid"',
        ".endc",
        ".end",
    ])
    folder = run_deck(corner, "dtc_gain", text)
    d_zero, = echoed(folder, "result_zero")
    d_mid, = echoed(folder, "result_mid")
    lsb = (d_mid - d_zero) / 256.0
    if lsb <= 0:
        raise SimulationError(f"dtc delay does not grow with code: {d_zero:.4g} s at 0, {d_mid:.4g} s at 256")
    log(f"dtc: {d_zero * 1e9:.3f} ns at code 0, lsb {lsb * 1e12:.3f} ps")
    return lsb


def reference_source(cycles=0, delay=0.0):
    """FREF from an ideal source through a kit inverter; the source falls where FREF should rise.

    Given a delay, every reference edge from STEP_CYCLE on moves by it, earlier where it is negative.
    """
    source = f"Vfref fref_src 0 pulse({{vdd}} 0 {T_REF0 - 50e-12:.4e} 100p 100p {T_REF / 2 - 100e-12:.4e} {T_REF:.4e})"
    if delay:
        points = []
        for k in range(cycles + 1):
            fall = T_REF0 - 50e-12 + k * T_REF + (delay if k >= STEP_CYCLE else 0.0)
            points.append(f"+ {fall:.5e} {{vdd}} {fall + 100e-12:.5e} 0 {fall + T_REF / 2:.5e} 0 "
                          f"{fall + T_REF / 2 + 100e-12:.5e} {{vdd}}")
        source = "\n".join(["Vfref fref_src 0 pwl(0 {vdd}", *points, "+ )"])
    return "\n".join([
        source,
        "Xfref_driver fref_src 0 0 vddd vddd fref sky130_fd_sc_hd__clkinv_4",
        "Cw_fref fref 0 5f",
    ])


def tdc_transfer(corner):
    """TDC reading against the CKV edge position after FREF_DLY, with CKV sliding 32 ps later each cycle."""
    half = corner.vdd / 2
    # seven CKV periods a reference cycle; CKR still rises well inside the high phase
    period = 8.75e-9
    cycles = 12
    slide = 32e-12
    t_ckv = (period + slide) / 7
    first = T_REF0 + 190e-12
    text = "\n".join([
        f"* tdc transfer at {corner.name}",
        corner.includes(),
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        f"Vfref_dly fref_dly_src 0 pulse({{vdd}} 0 {T_REF0 - 50e-12:.4e} 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})",
        "Xfref_dly_driver fref_dly_src 0 0 vddd vddd fref_dly sky130_fd_sc_hd__clkinv_2",
        "Cw_fref_dly fref_dly 0 4f",
        f"Vckv ckv_src 0 pulse({{vdd}} 0 {first % t_ckv - 40e-12:.4e} 80p 80p {t_ckv / 2 - 80e-12:.4e} {t_ckv:.5e})",
        "Xckv_driver ckv_src 0 0 vdda vdda ckv sky130_fd_sc_hd__clkinv_4",
        "Cw_ckv ckv 0 12f",
        "Vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd})",
        "Xvpa ckv rst_n q4 q3 q2 q1 q0 div32 vdda 0 vpa",
        "Xsnapshot fref_dly ckv q4 q3 q2 q1 q0 ckvs ckr vpa4 vpa3 vpa2 vpa1 vpa0 tdc_start vdda 0 snapshot",
        "Xtdc tdc_start ckvs t7 t6 t5 t4 t3 t2 t1 t0 vdda 0 tdc",
        ".control",
        "set num_threads=1",
        *OPTIONS,
        f"tran {TSTEP:.3e} {T_REF0 + (cycles + 0.5) * period:.4e} 0 {TMAX:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tdc.txt v(fref_dly) v(ckv) v(ckvs) v(ckr) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)",
        ".endc",
        ".end",
    ])
    folder = run_deck(corner, "tdc_transfer", text, outputs=["tdc.txt"])
    positions, readings = tdc_readings(folder / "tdc.txt", period, cycles, half, "tdc transfer")
    inside = (readings > 0) & (readings < 8)
    if inside.sum() < 4:
        raise SimulationError(f"tdc transfer: only {inside.sum()} cycles inside the TDC range; readings {readings.tolist()}")
    slope, offset = np.polyfit(positions[inside], readings[inside], 1)
    if slope <= 0:
        raise SimulationError("tdc transfer: the reading does not grow with the CKV edge position")
    stage = 1.0 / slope
    # the fitted line is the mean reading, so the loop parks where it crosses 4
    log(f"tdc: stage {stage * 1e12:.2f} ps, mid-scale CKV edge {(4.0 - offset) / slope * 1e12:.1f} ps after FREF_DLY")
    log("tdc readings: " + " ".join(f"{x * 1e12:.0f}:{n}" for x, n in zip(positions, readings)))
    return stage


def tdc_readings(path, period, cycles, half, name):
    """CKV edge position after FREF_DLY and the TDC reading taken at CKR, for each reference cycle."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    starts = measure.crossings(t, wave["v(fref_dly)"], half, "rise")
    ckv_edges = measure.crossings(t, wave["v(ckv)"], half, "rise")
    ckvs_edges = measure.crossings(t, wave["v(ckvs)"], half, "rise")
    ckr_edges = measure.crossings(t, wave["v(ckr)"], half, "rise")
    positions, readings = [], []
    for k, start in enumerate(starts[:cycles]):
        window = ckvs_edges[(ckvs_edges > start) & (ckvs_edges < start + period / 2)]
        strobes = ckr_edges[(ckr_edges > start) & (ckr_edges < start + period / 2)]
        if len(window) != 1 or len(strobes) != 1:
            raise SimulationError(f"{name}: reference cycle {k} has {len(window)} CKVS and {len(strobes)} CKR edges")
        sample = np.searchsorted(t, strobes[0])
        positions.append(ckv_edges[ckv_edges <= window[0]][-1] - start)
        readings.append(sum(int(wave[f"v(t{bit})"][sample] > half) for bit in range(8)))
    return np.array(positions), np.array(readings)


# WHOLE LOOP
# MODE bits of the stored start, with the output forced on so that the power includes the output stage
MODE_STORED = 1 << 8
MODE_OUT_EN_FORCE = 1 << 7
GEAR = 0                    # 4 MHz gear, MODE bits 5:4


def cosim_build(corner, top, stored):
    folder = corner.directory / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    sources += [ROOT / "model" / "standin.sv", ROOT / "benches" / "loop" / f"{top}.sv"]
    command = ["iverilog", "-g2012", "-o", str(folder / top), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in stored.items()]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed on the loop logic:\n" + result.stderr)
    return top


def bridges(corner, logic, inputs, outputs):
    """Kit buffers into d_cosim, and d_cosim out through kit buffers, so every edge is a real one."""
    half = corner.vdd / 2
    lines = []
    for node in inputs:
        lines.append(f"X{node}_sense {node} 0 0 vddd vddd {node}_b sky130_fd_sc_hd__buf_1")
    for node in outputs:
        lines.append(f"X{node}_drive {node}_a 0 0 vddd vddd {node} sky130_fd_sc_hd__buf_2")
    lines += [
        "Ain [" + " ".join(f"{node}_b" for node in inputs) + "] [" + " ".join(f"{node}_l" for node in inputs) + "] to_logic",
        f".model to_logic adc_bridge(in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12)",
        "Alogic [" + " ".join(f"{node}_l" for node in inputs) + "] [" + " ".join(f"{node}_d" for node in outputs) + "] logic",
        f'.model logic d_cosim(simulation="ivlng" sim_args=["{logic}"])',
        "Aout [" + " ".join(f"{node}_d" for node in outputs) + "] [" + " ".join(f"{node}_a" for node in outputs) + "] from_logic",
        ".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)",
    ]
    return "\n".join(lines)


def names(nodes):
    return [node.lower() for node in nodes]


def loop_circuit(corner, logic, standins):
    """The whole loop: funsync_top on transistors, or single cells with stand-ins for development."""
    codes = names(DTC + BAND + FINE)
    outputs = names(TRIM) + ["out_en"] + names(FINE + BAND + DTC)
    if not standins:
        top = ("Xtop fref rst_n bias_en " + " ".join(names(TRIM)) + " dco_en " + " ".join(codes) + " out_en ckr "
               + " ".join(names(TDC + VPA)) + " div32 ckout vdda 0 funsync_top")
        inputs = ["rst_n", "fref", "ckr", "div32"] + names(VPA + TDC)
        return "\n".join([top, "Cload ckout 0 150f", bridges(corner, logic, inputs, outputs)]), "v(xtop.ckv)"

    counts = [f"q{bit}" for bit in range(4, -1, -1)]
    cells = [BIAS, "Xoutbuf ckv out_en ckout vdda 0 outbuf", "Cload ckout 0 150f",
             "Cw_ckv ckv 0 12f"]
    if "dco" not in standins:
        cells.append("Xdco vbn " + " ".join(names(BAND + FINE)) + " dco_en ckv vdda 0 dco")
    if "vpa" not in standins:
        cells.append("Xvpa ckv rst_n " + " ".join(counts) + " div32 vdda 0 vpa")
    if "dtc" not in standins:
        cells.append("Xdtc fref " + " ".join(names(DTC)) + " fref_dly vdda 0 dtc")
    if "snapshot" not in standins:
        cells.append("Xsnapshot fref_dly ckv " + " ".join(counts) + " ckvs ckr " + " ".join(names(VPA))
                     + " tdc_start vdda 0 snapshot")
        cells.append("Xtdc tdc_start ckvs " + " ".join(names(TDC)) + " vdda 0 tdc")
    inputs = ["rst_n", "fref", "ckv", "fref_dly"] + counts + ["ckr"] + names(VPA + TDC)
    # a stand-in's own output drives the analog node that the transistor blocks read
    driven = [] if "dco" not in standins else ["ckv"]
    driven += [] if "dtc" not in standins else ["fref_dly"]
    driven += [] if "vpa" not in standins else counts
    outputs_all = outputs + ["ckv", "fref_dly"] + counts
    lines = cells + [bridges(corner, logic, inputs, outputs_all)]
    # outputs of stand-ins that transistors replace are left on a dummy node
    for node in ("ckv", "fref_dly", *counts):
        if node not in driven:
            lines = [line.replace(f"{node}_a 0 0 vddd vddd {node} ", f"{node}_a 0 0 vddd vddd {node}_unused ")
                     for line in lines]
    return "\n".join(lines), "v(ckv)"


def step_delay():
    return FREF_STEP / (FCW * F_REF)


def loop_deck(corner, logic, standins):
    stop = T_REF0 + (CYCLES + 0.5) * T_REF
    circuit, ckv_probe = loop_circuit(corner, logic, standins)
    return "\n".join([
        f"* funsync whole loop at {corner.name}",
        corner.includes(),
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "Vbias_en bias_en 0 {vdd}",
        f"Ven en_n 0 pwl(0 {{vdd}} {T_EN:.3e} {{vdd}} {T_EN + 50e-12:.3e} 0)",
        "Xen en_n 0 0 vddd vddd dco_en sky130_fd_sc_hd__inv_2",
        "Vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)",
        "Xrst rst_src 0 0 vddd vddd rst_n sky130_fd_sc_hd__inv_2",
        reference_source(CYCLES, step_delay()),
        circuit,
        ".control",
        "set num_threads=1",
        *OPTIONS,
        # ngspice cuts trtol to 1 when XSPICE devices are present, which makes this deck take 1.7 times
        # the points of the block runs that set its presets. Keep their truncation tolerance.
        "set xtrtol=7",
        f"tran {TSTEP:.3e} {stop:.4e} 0 {TMAX:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata loop.txt {ckv_probe} v(fref) v(ckr) i(vdda)",
        ".endc",
        ".end",
    ]), ckv_probe


def standin_plan(target):
    """Block figures of the behavioural stand-ins (model/standin.sv defaults)."""
    f0, kband, kdco = 1130.0e6, 22.0e6, 0.4e6
    band = int((f0 - target) // kband) - 1
    fine = (f0 - kband * band - target) / kdco
    return {"band": band, "fine": fine, "kdco": kdco, "band_step": kband / kdco, "lsb": 5e-12, "stage": 25e-12}


def stored_values(plan):
    """Reset values of funsync_logic's registers for a stored start on the bench's channel."""
    return {
        "FCW_RESET": int(round(FCW * 2**16)),
        "MODE_RESET": MODE_STORED | MODE_OUT_EN_FORCE | GEAR << 4,
        "BAND_RESET": plan["band"],
        "INTEGRAL_RESET": int(round(plan["fine"] * 2**8)),
        "BIAS_WAIT_RESET": 0,
        "K_REF_RESET": int(round(T_REF / plan["lsb"] * 2**3)),
        "TDC_STAGE_RESET": int(round(plan["stage"] / plan["lsb"] * 2**4)),
        "DCO_GAIN_RESET": int(round(F_REF / plan["kdco"] * 2**8)),
        # signed FINE codes with 7 fractional bits, passed as 16-bit words
        "STEP_UP_RESET": int(round(-plan["band_step"] * 2**7)) & 0xFFFF,
        "STEP_DOWN_RESET": int(round(plan["band_step"] * 2**7)) & 0xFFFF,
    }


def loop_phases(edges, cycles):
    """CKV phase at each reference edge as the source delivers it, the moved ones early."""
    early = measure.reference_phase(edges, T_REF0, T_REF, FCW)
    late = measure.reference_phase(edges, T_REF0 + step_delay(), T_REF, FCW)
    return np.concatenate([early[:STEP_CYCLE], late[STEP_CYCLE:cycles]])


def run(standins=(), presets_only=False):
    corner = Corner()
    target = FCW * F_REF
    plan = standin_plan(target)

    # the three block searches share nothing, so they run side by side
    with ThreadPoolExecutor(3) as pool:
        dco = None if "dco" in standins else pool.submit(choose_dco, corner, target)
        dtc = None if "dtc" in standins else pool.submit(dtc_gain, corner)
        tdc = None if "snapshot" in standins else pool.submit(tdc_transfer, corner)
        if dco:
            plan["band"], plan["fine"], plan["kdco"], plan["band_step"] = dco.result()
        if dtc:
            plan["lsb"] = dtc.result()
        if tdc:
            plan["stage"] = tdc.result()

    stored = stored_values(plan)
    log("block runs, CPU s: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in CPU_SECONDS.items()))
    log("stored values: " + ", ".join(f"{name} {value}" for name, value in stored.items()))
    if presets_only:
        return 0

    if standins:
        stored.update({f"STANDIN_{block.upper()}": int(block in standins) for block in ("dco", "dtc", "vpa", "snapshot")})
        logic = cosim_build(corner, "funsync_mixed_cosim", stored)
    else:
        logic = cosim_build(corner, "funsync_cosim", stored)
    deck, ckv_probe = loop_deck(corner, logic, standins)
    folder = run_deck(corner, "loop", deck, outputs=["loop.txt"])

    wave = measure.read_wrdata(folder / "loop.txt")
    t = wave["time"]
    edges = measure.crossings(t, wave[ckv_probe], corner.vdd / 2, "rise")
    phases = loop_phases(edges, CYCLES)
    errors = measure.phase_errors(phases, SETTLE_CYCLES)
    held = measure.lock_cycles(errors, LOCK_TOLERANCE)
    log("cycle  phase   error (DCO cycles)")
    with open(corner.directory / "phase.csv", "w") as record:
        record.write("cycle,phase,error\n")
        for k, (phase, error) in enumerate(zip(phases, errors)):
            log(f"{k:5d}  {phase:.4f}  {error:+.4f}")
            record.write(f"{k},{phase:.5f},{error:+.5f}\n")
    step_error = abs(errors[STEP_CYCLE])
    if step_error < 0.25:
        log(f"the reference step left only {step_error:.3f} DCO cycles of error, so the run shows no lock from a quarter period")
        held = 0

    t1 = T_REF0 + CYCLES * T_REF
    power = measure.average_power(t, wave["i(vdda)"], corner.vdd, t1 - POWER_CYCLES * T_REF, t1)
    print(f"lock_cycles = {held}")
    print(f"start_error_cycles = {step_error:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"kdco_khz = {plan['kdco'] / 1e3:.3f}")
    print(f"cpu_minutes = {sum(CPU_SECONDS.values()) / 60:.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m funsync.loop")
    parser.add_argument("--standin", default="", help="comma-separated blocks replaced by behavioural stand-ins")
    parser.add_argument("--presets", action="store_true", help="stop after the block runs and print the stored values")
    args = parser.parse_args(argv)
    standins = [name for name in args.standin.split(",") if name]
    unknown = set(standins) - set(STANDINS)
    if unknown:
        parser.error("no stand-in for " + ", ".join(sorted(unknown)))
    try:
        return run(standins, args.presets)
    except (SimulationError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
