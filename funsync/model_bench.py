import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from funsync import measure, model_blocks, model_measure
from funsync.loop import log
from funsync.spice import CPU_SECONDS, ROOT, Corner, SimulationError

TABLES = ("dco_period.txt", "dtc_delay.txt", "blocks.txt")
MODEL = ["model/funsync_blocks.sv", "model/funsync_model.sv", "model/funsync_model_tb.sv"]
F_REF = 50e6
T_RELEASE = 100e-9           # reset release in the model testbench
LOCK_CHANNELS = (12.0, 12.004, 12.3, 14.55, 15.7, 15.996, 16.0)
CALIBRATION_CHANNELS = (15.7, 12.3)
CALIBRATION_CYCLES = 6000    # 120 us from reset release, so that settling by 100 us can be seen
GAIN_TIME = 100e-6           # from reset release, where the DTC gain is judged
SPUR_OFFSETS = (0.2e6, 0.5e6, 1e6, 2e6, 5e6)
HOLD_CYCLES = 500            # a lock must hold this long to the end of its run, 10 us
LOCK_TIMEOUT = 2000          # reference cycles allowed for a lock, 40 us
SPUR_START = 15.7
SPUR_CALIBRATION = 5000      # cycles on SPUR_START before the hop, 100 us
SPUR_SETTLE = 200            # cycles after LOCK before the record starts
SPUR_CYCLES = 25050          # just over 500 us, so that the search resolves lines down to SPUR_LOW
SPUR_LOW = 10e3
SPUR_HIGH = 25e6
SPUR_PERIODS = 8.5           # of the offset, at least, in the jitter channel's record
SPUR_MIN_CYCLES = 500
MISFIT_LIMIT = 0.005         # of the DCO table at its check code
MISSED_READINGS = 1          # of the gate sweep, judged at the TDC pins
GAIN_WINDOW = 64             # loop cycles in each DTC gain estimate
JITTER_FCW = 15.93
# Busy channels near an integer and at one half, each started from reset on itself
RESET_LOCK_CHANNELS = (13.5, 13.96, 15.96)
RESET_SPUR_CHANNELS = (15.99, 13.02)
RESET_SETTLE = 250           # cycles after the same-channel load, so that the record starts near 115 us
# Full starts with both CKR retimers of the snapshot powered up high
RETIME_CHANNELS = (12.0, 12.3)
RETIME_HIGH = (("RETIME_START", 1),)
# The DCO's random period jitter is not simulated here. The model takes the plan's DCO budget,
# L(1 MHz) = -93 dBc/Hz at 796.5 MHz, as white period jitter: sigma^2 = L(f) f^2 / f0^3.
DCO_NOISE_DBC = -93.0
DCO_JITTER = math.sqrt(10 ** (DCO_NOISE_DBC / 10) * 1e6**2 / (JITTER_FCW * F_REF) ** 3)


# TABLES
def write_tables(folder, periods, rise, fall, setup, edges, ckr_delay, bias_ns, pushing, jitter=DCO_JITTER):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "dco_period.txt", "w") as handle:
        for band in range(32):
            for fine in range(256):
                handle.write(f"{periods[band, fine] * 1e9:.9f}\n")
    with open(folder / "dtc_delay.txt", "w") as handle:
        for up, down in zip(rise, fall):
            handle.write(f"{up * 1e9:.9f} {down * 1e9:.9f}\n")
    with open(folder / "blocks.txt", "w") as handle:
        handle.write(f"setup {setup * 1e9:.6f}\n")
        for code, edge in enumerate(edges, 1):
            handle.write(f"edge{code} {edge * 1e9:.6f}\n")
        handle.write(f"ckr_delay {ckr_delay * 1e9:.6f}\n")
        handle.write(f"bias_start {bias_ns:.3f}\n")
        handle.write(f"pushing {pushing:.6g}\n")
        handle.write(f"jitter {jitter * 1e9:.6g}\n")


def measure_tables(corner, folder):
    frequencies = model_blocks.dco_survey(corner)
    periods, misfit, pushing = model_blocks.dco_table(frequencies, corner.vdd)
    log(f"dco table: {1e-6 / periods.max():.1f} to {1e-6 / periods.min():.1f} MHz, "
        f"misfit at band 16, fine 128 {misfit * 100:+.3f}%, pushing {pushing / 1e9:.3f} GHz/V")

    rise, fall, source = model_blocks.dtc_delays(corner)
    log(f"dtc table: {source}, {rise[0] * 1e9:.3f} ns at code 0, {(rise[-1] - rise[0]) * 1e9:.3f} ns range")

    rows = model_blocks.snapshot_gate(corner)
    log("snapshot gate (first, taken, at the TDC pins, reading, CKR) ps: "
        + " ".join(f"{a * 1e12:.0f}/{b * 1e12:.0f}/{c * 1e12:.0f}/{int(n)}/{d * 1e12:.0f}" for a, b, c, n, d in rows))
    line_delays, line_readings = model_blocks.tdc_line(corner, model_blocks.line_start(rows))
    log("tdc line (delay ps:reading): "
        + " ".join(f"{delay * 1e12:.0f}:{reading}" for delay, reading in zip(line_delays, line_readings)))
    setup, edges, ckr_delay, misses, offset_misses = model_blocks.tdc_edges(line_delays, line_readings, rows)
    log(f"snapshot setup {setup * 1e12:.1f} ps, code edges "
        + " ".join(f"{edge * 1e12:.1f}" for edge in edges) + f" ps after FREF_DLY, CKR {ckr_delay * 1e12:.0f} ps "
        f"after its edge; at the TDC pins the edges miss {len(misses)} of {len(rows)} readings of the gate sweep"
        + gate_listing(rows, misses))
    log(f"tdc offset: the model's constant offset, an approximation near the gate setup, misses "
        f"{len(offset_misses)} of {len(rows)} readings" + gate_listing(rows, offset_misses))

    bias = model_blocks.bias_start(corner)
    log(f"dco period jitter {DCO_JITTER * 1e12:.3f} ps rms, from the DCO budget of {DCO_NOISE_DBC:.0f} dBc/Hz "
        "at 1 MHz (an assumption, not a simulated figure)")
    write_tables(folder, periods, rise, fall, setup, edges, ckr_delay, bias * 1e9, pushing)
    log("block runs, CPU s: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in CPU_SECONDS.items()))

    # The tables are kept for a look, but a model on a table that failed its own check proves nothing.
    faults = table_faults(misfit, len(misses), len(rows))
    if faults:
        raise SimulationError(f"tables in {folder} failed their checks: " + "; ".join(faults))


def gate_listing(rows, chosen):
    if not len(chosen):
        return ""
    return (" (first CKV edge, at the TDC pins, reading, pins minus taken, ps): "
            + " ".join(f"{rows[k, 0] * 1e12:.0f}/{rows[k, 2] * 1e12:.0f}/{int(rows[k, 3])}/"
                       f"{(rows[k, 2] - rows[k, 1]) * 1e12:.0f}" for k in chosen))


def table_faults(misfit, misses, readings):
    faults = []
    if not abs(misfit) <= MISFIT_LIMIT:
        faults.append(f"the DCO table misses its check code by {misfit * 100:+.3f}%, "
                      f"more than {MISFIT_LIMIT * 100:g}%")
    if not misses <= MISSED_READINGS:
        faults.append(f"at the TDC pins the code edges miss {misses} of {readings} readings of the gate sweep, "
                      f"more than {MISSED_READINGS}")
    return faults


# MODEL RUNS
def word(fcw):
    return int(round(fcw * 2**16))


def binary_name(fcw, parameters=()):
    return "_".join([f"model_{word(fcw)}"] + [f"{name.lower()}_{value}" for name, value in parameters]) + ".vvp"


def compile_model(folder, fcw, rtl, parameters=()):
    # the table package comes first, because the logic's own stub or bench may use it
    sources = [str(ROOT / name) for name in MODEL]
    sources += sorted(str(path) for path in pathlib.Path(rtl).glob("*.sv"))
    binary = folder / binary_name(fcw, parameters)
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "funsync_model_tb",
               f"-Pfunsync_model_tb.FCW_RESET={word(fcw)}"]
    command += [f"-Pfunsync_model_tb.{name}={value}" for name, value in parameters] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed on the model:\n" + result.stderr)
    return binary


def run_model(binary, tables, out, arguments):
    out.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(binary), f"+tables={tables}", f"+out={out}"] + arguments
    with open(out / "vvp.log", "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    CPU_SECONDS[f"model {out.name}"] = usage.ru_utime + usage.ru_stime
    text = (out / "vvp.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or "FATAL" in text or "ERROR" in text:
        raise SimulationError(f"model run {out.name} failed; see {out / 'vvp.log'}")
    assertions = [line for line in text.splitlines() if line.startswith("ASSERTION")]
    return read_events(out / "events.txt"), assertions


# values of each event, the last one its time in ns
EVENT_FIELDS = {"lock": 2, "out_en": 2, "lock_lost": 2, "cal_fail": 2, "fcw_refused": 2, "k_ref": 2,
                "hop": 3, "hop_lock": 3, "end": 2}


def read_events(path):
    if not path.is_file():
        raise SimulationError(f"the model wrote no {path}")
    events = []
    last = 0.0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        try:
            name, values = fields[0], [float(field) for field in fields[1:]]
        except (IndexError, ValueError):
            raise SimulationError(f"{path}: line {number} unreadable: {line[:60]}") from None
        if EVENT_FIELDS.get(name) != len(values) or not np.all(np.isfinite(values)) or values[-1] < last:
            raise SimulationError(f"{path}: line {number} unreadable: {line[:60]}")
        last = values[-1]
        events.append((name, values))
    if not events or events[-1][0] != "end":
        raise SimulationError(f"{path}: the model run did not reach its end")
    return events


def held_lock(events):
    """Reset release to the last rise of LOCK after which LOCK never falls and lock_lost never sets
    until the end of the run or its first hop, and how long it held, in seconds; None and 0 without one."""
    rise = None
    for name, values in events:
        if name in ("hop", "end"):
            end = values[-1]
            break
        if name == "lock":
            rise = values[1] if values[0] == 1 else None
        elif name == "lock_lost" and values[0] != 0:
            rise = None
    if rise is None:
        return None, 0.0
    return rise * 1e-9 - T_RELEASE, (end - rise) * 1e-9


def lock_kept(events):
    """True if LOCK neither falls nor LOCK_LOST rises from the first hop's lock to the end."""
    after = False
    for name, values in events:
        if name == "hop_lock":
            after = True
        elif after and ((name == "lock" and values[0] != 1) or (name == "lock_lost" and values[0] != 0)):
            return False
    return after


def spur_offset(fcw):
    fraction = word(fcw) % 2**16
    return min(fraction, 2**16 - fraction) / 2**16 * F_REF


def spur_channels():
    channels = []
    for offset in SPUR_OFFSETS:
        d = offset / F_REF
        channels += [12 + d, 16 - d]
    return channels


def search_spurs(channel, records, name=None):
    """Worst line of the channel's phase spectrum from SPUR_LOW to SPUR_HIGH, logged with the lines
    near it and the lowest frequency that the records resolve."""
    name = name or f"FCW {channel:.3f}"
    result = model_measure.spur_search(records, SPUR_LOW, SPUR_HIGH)
    if result["low"] > SPUR_LOW * 1.001:
        log(f"{name}: the records resolve lines only from {result['low'] / 1e3:.1f} kHz, "
            f"so nothing from {SPUR_LOW / 1e3:g} kHz up to there was searched")
    lines = ", ".join(f"{level:.1f} dBc at {frequency / 1e6:.4f} MHz ({frequency / spur_offset(channel):.2f} "
                      "x offset)" for frequency, level in result["lines"][:4])
    log(f"{name}: {len(result['lines'])} lines above the noise from {result['low'] / 1e3:.1f} kHz "
        f"to {SPUR_HIGH / 1e6:g} MHz" + (f", worst {lines}" if lines else "")
        + f"; the noise could hide a line up to {result['threshold']:.1f} dBc")
    log(f"{name}: spur {result['level']:.1f} dBc, "
        + ("the noise threshold" if result["frequency"] is None else "its worst line"))
    return result["level"]


def gain_figures(trace, fcw, rise):
    """DTC gain error of the last window before GAIN_TIME, and its settle time, from the trace."""
    data = np.loadtxt(trace, ndmin=2)
    if data.shape[0] < GAIN_WINDOW + 1 or data.shape[1] != 5:
        raise SimulationError(f"{trace}: {data.shape[0]} loop cycles, too few for the DTC gain")
    errors = model_measure.dtc_gain_errors(data[:, 1], fcw, rise, GAIN_WINDOW)
    times = data[GAIN_WINDOW:, 0] * 1e-9 - T_RELEASE
    if times[-1] < GAIN_TIME:
        raise SimulationError(f"{trace}: the trace ends at {times[-1] * 1e6:.1f} us")
    judged = int(np.searchsorted(times, GAIN_TIME, side="right")) - 1
    settled = model_measure.settle_time(times, errors)
    return errors[judged], settled, times[-1]


def lock_figure(name, events):
    """Reset release to a lock that holds HOLD_CYCLES to the end of the run. A channel without one
    must miss the row, so it reads the whole run."""
    locked, held = held_lock(events)
    if locked is None or held < HOLD_CYCLES / F_REF:
        length = max(events[-1][1][-1] * 1e-9 - T_RELEASE, LOCK_TIMEOUT / F_REF)
        log(f"{name}: no lock that holds {HOLD_CYCLES} cycles to the end of the run"
            + ("" if locked is None else f" (the last held {held * 1e6:.2f} us from {locked * 1e6:.2f} us)")
            + f", read as {length * 1e6:.1f} us")
        return length
    log(f"{name}: lock {locked * 1e6:.2f} us, held {held * 1e6:.1f} us to the end of the run")
    return locked


def held_run(folder, tables, rtl, fcw, run_name, name, failures, parameters=()):
    """A run from reset that stops once LOCK has held, its lock figure, and its assertions added to failures."""
    binary = compile_model(folder, fcw, rtl, parameters)
    events, assertions = run_model(binary, tables, folder / run_name, [f"+hold={HOLD_CYCLES}", f"+timeout={LOCK_TIMEOUT}"])
    failures += [f"{name}: {line}" for line in assertions]
    return lock_figure(name, events)


def run_models(corner, tables, rtl):
    folder = corner.directory / "model"
    folder.mkdir(parents=True, exist_ok=True)
    rise = np.loadtxt(tables / "dtc_delay.txt", ndmin=2)[:, 0] * 1e-9
    failures = []
    lock_times, gain_errors, settle_times, spurs = [], [], [], []
    jitter_spurs = []

    for fcw in LOCK_CHANNELS:
        binary = compile_model(folder, fcw, rtl)
        out = folder / f"fcw_{fcw:g}"
        if fcw in CALIBRATION_CHANNELS:
            arguments = [f"+cycles={CALIBRATION_CYCLES}", "+trace", f"+timeout={LOCK_TIMEOUT}"]
        else:
            arguments = [f"+hold={HOLD_CYCLES}", f"+timeout={LOCK_TIMEOUT}"]
        events, assertions = run_model(binary, tables, out, arguments)
        failures += [f"FCW {fcw:g}: {line}" for line in assertions]

        lock_times.append(lock_figure(f"FCW {fcw:g}", events))

        if fcw in CALIBRATION_CHANNELS:
            error, settled, end = gain_figures(out / "trace.txt", fcw, rise)
            log(f"FCW {fcw:g}: DTC gain error {error:+.3f}% at {GAIN_TIME * 1e6:.0f} us, "
                + (f"not settled by {end * 1e6:.1f} us" if settled is None else f"within 1% from {settled * 1e6:.2f} us"))
            gain_errors.append(abs(error))
            settle_times.append(end if settled is None else settled)

    # RETIMERS HIGH AT POWER-UP
    retime_locks = [held_run(folder, tables, rtl, fcw, f"retime_high_{fcw:g}", f"FCW {fcw:g} with the retimers high",
                             failures, RETIME_HIGH) for fcw in RETIME_CHANNELS]

    # FROM RESET ON THE CHANNEL
    reset_locks = [held_run(folder, tables, rtl, fcw, f"reset_{fcw:g}", f"FCW {fcw:g} from reset", failures)
                   for fcw in RESET_LOCK_CHANNELS]
    reset_gains, reset_spurs = [], []

    # K_REF is read at GAIN_TIME, and a load of the same channel then starts the spur record.
    for fcw in RESET_SPUR_CHANNELS:
        binary = compile_model(folder, fcw, rtl)
        out = folder / f"reset_{fcw:g}"
        out.mkdir(parents=True, exist_ok=True)
        (out / "hops.txt").write_text(f"{word(fcw)} {RESET_SETTLE} {SPUR_CYCLES}\n")
        arguments = [f"+cycles={round(GAIN_TIME * F_REF)}", f"+timeout={LOCK_TIMEOUT}", f"+hops={out / 'hops.txt'}"]
        events, assertions = run_model(binary, tables, out, arguments)
        failures += [f"FCW {fcw:.3f} from reset: {line}" for line in assertions]
        k_ref, read_at = [values for name, values in events if name == "k_ref"][0]
        reference = model_measure.table_k_ref(rise, fcw)
        error = 100 * (k_ref / 8 / reference - 1)
        log(f"FCW {fcw:.3f} from reset: K_REF {k_ref / 8:.1f} at {read_at * 1e-3 - T_RELEASE * 1e6:.1f} us against "
            f"{reference:.1f} codes a reference period in the DTC table, {error:+.2f}%")
        reset_gains.append(abs(error))
        if not lock_kept(events):
            failures.append(f"FCW {fcw:.3f} from reset: no lock held through the spur record")
        edges = model_measure.read_edges(out / "ckv_0.txt")
        log(f"FCW {fcw:.3f} from reset: record from {edges[0] * 1e6 - T_RELEASE * 1e6:.1f} us")
        reset_spurs.append(search_spurs(fcw, [(edges, word(fcw) / 2**16)], f"FCW {fcw:.3f} from reset"))

    # SPURS
    # Each channel has a run of its own that calibrates on FCW 15.7 and then hops once, because
    # a chain of hops carries the calibration state of one channel into the next.
    binary = compile_model(folder, SPUR_START, rtl)
    for index, channel in enumerate(spur_channels() + [JITTER_FCW]):
        out = folder / f"hop_{channel:.3f}"
        out.mkdir(parents=True, exist_ok=True)
        if channel == JITTER_FCW:
            window = max(SPUR_MIN_CYCLES, math.ceil(SPUR_PERIODS * F_REF / spur_offset(channel)))
        else:
            window = SPUR_CYCLES
        (out / "hops.txt").write_text(f"{word(channel)} {SPUR_SETTLE} {window}\n")
        arguments = [f"+cycles={SPUR_CALIBRATION}", f"+timeout={LOCK_TIMEOUT}", f"+hops={out / 'hops.txt'}"]
        events, assertions = run_model(binary, tables, out, arguments)
        failures += [f"FCW {channel:.3f}: {line}" for line in assertions]
        hop_lock = [values for name, values in events if name == "hop_lock"]
        if not hop_lock or hop_lock[0][1] != 1:
            failures.append(f"FCW {channel:.3f}: no lock after the hop from FCW {SPUR_START:g}")
        elif not lock_kept(events):
            failures.append(f"FCW {channel:.3f}: lock lost after the hop, during the spur record")
        edges = model_measure.read_edges(out / "ckv_0.txt")
        if channel == JITTER_FCW:
            jitter_spurs = model_measure.spur_levels(edges, word(channel) / 2**16, spur_offset(channel))
            log(f"FCW {channel:g}: spurs " + ", ".join(f"{level:.1f} dBc at {offset / 1e6:.2f} MHz"
                                                     for offset, level in jitter_spurs))
        else:
            spurs.append(search_spurs(channel, [(edges, word(channel) / 2**16)]))

    figures = {"lock_us": max(lock_times) * 1e6, "dtc_gain_error_pct": max(gain_errors),
               "dtc_settle_us": max(settle_times) * 1e6, "spur_dbc": max(spurs),
               "reset_lock_us": max(reset_locks) * 1e6, "reset_gain_error_pct": max(reset_gains),
               "reset_spur_dbc": max(reset_spurs), "retime_high_lock_us": max(retime_locks) * 1e6}
    return figures, jitter_spurs, failures


def jitter(corner, tables, spurs):
    """Integrated jitter from the noise budget, fed with this run's DCO table, TDC edges and spurs."""
    try:
        from funsync import noise_budget
    except ImportError:
        log("no noise budget in this tree, so no jitter figure")
        return None
    periods = np.loadtxt(tables / "dco_period.txt").reshape(32, 256) * 1e-9
    target = 1.0 / (JITTER_FCW * F_REF)
    inside = np.abs(periods[:, 32:224] - target)
    band, fine = np.unravel_index(np.argmin(inside), inside.shape)
    fine += 32
    kdco = (1 / periods[band, fine - 8] - 1 / periods[band, fine + 8]) / 16
    edges = {}
    for line in (tables / "blocks.txt").read_text().splitlines():
        name, value = line.split()
        if name.startswith("edge"):
            edges[int(name[4:])] = float(value) * 1e-9
    result = noise_budget.budget(dco=(band, fine, kdco), tdc_edges=edges, spurs=spurs)
    for text in result["assumptions"]:
        log(f"noise budget: {text}")
    log("noise budget, ps: " + ", ".join(f"{name} {value:.2f}" for name, value in result["sources_ps"].items()))
    return result["jitter_ps"]


def mismatch(corner):
    header = pathlib.Path(corner.header)
    return header.is_file() and re.search(r"MC_MM_SWITCH\s*=\s*1", header.read_text()) is not None


def run(tables=None, rtl=None):
    corner = Corner()
    folder = corner.directory / "tables"
    if tables is None:
        measure_tables(corner, folder)
    else:
        folder = pathlib.Path(tables).resolve()
    missing = [name for name in TABLES if not (folder / name).is_file()]
    if missing:
        raise SimulationError(f"tables missing in {folder}: " + ", ".join(missing))

    figures, jitter_spurs, failures = run_models(corner, folder, pathlib.Path(rtl or ROOT / "rtl"))
    # the jitter row is judged at the typical corner alone, without mismatch
    if corner.name == "tt" and not mismatch(corner):
        value = jitter(corner, folder, jitter_spurs)
        if value is not None:
            figures["jitter_ps"] = value
    # A broken rule is a figure of its own, so that the other rows keep their values.
    for failure in failures:
        log(f"model: {failure}")
    figures["assertions"] = len(failures)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_minutes = {sum(CPU_SECONDS.values()) / 60:.2f}")
    log("CPU s: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in CPU_SECONDS.items()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m funsync.model_bench")
    parser.add_argument("--tables", help="folder of tables from an earlier run, which skips the block runs")
    parser.add_argument("--rtl", help="folder of the logic's sources (default rtl)")
    parser.add_argument("--write-tables", metavar="FOLDER",
                        help="only run the block runs at the corner and write their tables to FOLDER")
    args = parser.parse_args(argv)
    try:
        if args.write_tables:
            measure_tables(Corner(), pathlib.Path(args.write_tables))
            return 0
        return run(args.tables, args.rtl)
    except (SimulationError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
