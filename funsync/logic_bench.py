import argparse
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from funsync.model_blocks import read_ratios
from funsync.spice import ROOT, SimulationError

TABLES = ROOT / "tests" / "cases" / "model_tt"
TABLE_FILES = ("dco_period.txt", "dtc_delay.txt", "blocks.txt", "trim_ratio.txt")
MODEL = ["model/funsync_blocks.sv", "model/funsync_model.sv", "model/funsync_logic_tb.sv"]
RESET = ["model/standin.sv", "tests/rtl/reset_tb.sv"]
T_REF = 20e-9
FREF = 50e6
K_REF_RESET = 29408 / 8       # DTC codes a reference period at reset, from the logic's parameter
FCW_CHANNEL = 15.7            # channel of the DTC and DCO gain cases
WORKERS = 4


# CASES
# name: (reset FCW, MODE, table variant)
CASES = {
    "cold_12.0": (12.0, 0, None),
    "cold_12.3": (12.3, 0, None),
    "cold_14.55": (14.55, 0, None),
    "cold_15.7": (15.7, 0, None),
    "cold_16.0": (16.0, 0, None),
    "near_integer": (12.004, 0, None),
    "near_integer_15.996": (15.996, 0, None),
    "near_integer_12.004_271": (12.004, 0, ("dco_gain", 271e3)),
    "near_integer_12.004_367": (12.004, 0, ("dco_gain", 367e3)),
    "near_integer_12.004_469": (12.004, 0, ("dco_gain", 469e3)),
    "near_integer_15.996_271": (15.996, 0, ("dco_gain", 271e3)),
    "near_integer_15.996_367": (15.996, 0, ("dco_gain", 367e3)),
    "near_integer_15.996_469": (15.996, 0, ("dco_gain", 469e3)),
    "load_calibration": (12.004, 0, None),
    "load_hop": (12.004, 0, None),
    "load_measure": (12.004, 0, None),
    "load_gears": (12.004, 0, None),
    "no_calibration": (15.7, 0, ("dtc_range", 0.75)),
    "gain_20": (15.7, 0x40, ("dtc_gain", 1.20)),
    "gain_8": (15.7, 0x40, ("dtc_gain", 1.08)),
    "reference_loss": (12.0, 0, None),
    "start_gap": (15.7, 0, None),
    "slip": (16.0, 0, None),
    "gear_change": (15.7, 0, None),
    "dco_gain_271": (15.7, 0, ("dco_gain", 271e3)),
    "dco_gain_367": (15.7, 0, ("dco_gain", 367e3)),
    "dco_gain_469": (15.7, 0, ("dco_gain", 469e3)),
    "integer_n": (12.0, 0x40, None),
    "hop_reach": (15.7, 0, None),
    "hop_search": (14.55, 0, None),
    "open_loop": (15.7, 0, None),
    "mode_moves": (12.004, 0, None),
    "supply_ramp": (15.7, 0, None),
    "supply_drift": (15.7, 0, None),
    "slew_271": (15.7, 0, ("dco_gain", 271e3)),
    "slew_367": (15.7, 0, ("dco_gain", 367e3)),
    "slew_469": (15.7, 0, ("dco_gain", 469e3)),
    "slew3_271": (15.7, 0, ("dco_gain", 271e3)),
    "slew3_367": (15.7, 0, ("dco_gain", 367e3)),
    "slew3_469": (15.7, 0, ("dco_gain", 469e3)),
    "fcw_refused": (15.7, 0, None),
    "spi_garbled": (15.7, 0, None),
    "stored_271": (15.7, 0x100, ("dco_gain", 271e3)),
    "stored_367": (15.7, 0x100, ("dco_gain", 367e3)),
    "stored_469": (15.7, 0x100, ("dco_gain", 469e3)),
    "stored_fine_10": (15.7, 0x100, None),
    "stored_k_ref_5": (15.7, 0x100, None),
    "stored_fallback": (15.7, 0x100, None),
    "stored_reset": (15.7, 0x100, None),
    "stored_supply_40": (15.7, 0x100, None),
    "stored_load_ramp": (15.7, 0x100, None),
    "stored_retime_high": (15.7, 0x100, None),
    "stored_relock_12.0": (12.0, 0, None),
    "load_same": (15.7, 0, None),
    "trim_up": (16.0, 0, ("dco_scale", 0.75)),
    "trim_near": (16.0, 0, ("dco_scale", 0.675)),
    "trim_down": (12.0, 0, ("dco_scale", 1.35)),
    "trim_stored": (16.0, 0, ("dco_scale", 0.75)),
    "trim_limit": (16.0, 0, ("dco_scale", 0.35)),
}

# LISTED MISSES
# Cases that fail and stay in. Their failures are printed and counted apart from the row's, and each
# stands in the pending list with its reason.
LISTED_MISSES = {}


# STORED STARTS
# name: (FINE codes added to the stored FINE, K_REF factor, FINE of the stored lock or None for the
# band nearest mid-scale, supply of the start less that of the storing lock in V). A stored FINE of
# its own is reached by a supply offset at the storing lock.
STORED = {
    "stored_271": (0.0, 1.0, None, 0.0),
    "stored_367": (0.0, 1.0, None, 0.0),
    "stored_469": (0.0, 1.0, None, 0.0),
    "stored_fine_10": (10.0, 1.0, None, 0.0),
    "stored_k_ref_5": (0.0, 1.05, None, 0.0),
    "stored_fallback": (0.0, 1.0, 20.0, -0.010),
    "stored_reset": (0.0, 1.0, None, 0.0),
    "stored_supply_40": (0.0, 1.0, None, 0.040),
    "stored_load_ramp": (0.0, 1.0, None, 0.030),
    "stored_retime_high": (0.0, 1.0, None, 0.0),
}

# Stored starts whose snapshot powers up with both CKR retimers high and the TDC outputs at a reading
# of 1. The code search ends on any TDC word other than all zeros or all ones, and the TDC holds its
# power-up word until the first CKVS. A start without a lock reads as the whole wait of the case, so
# that it misses its row.
RETIME_HIGH = {"stored_retime_high": (("RETIME_START", 1), ("TDC_WORD_START", 1))}
STORED_WAIT_US = 40.0


# SUPPLY SLEW
# A type II loop lags a supply ramp by the phase error that drives its integrator at the ramp's rate,
# (pushing / f) * slew * T_REF / (KI * K_DCO) seconds, with KI in FINE codes a reference cycle for one
# DCO period of PHE. The 1 MHz gear's KI is the measured gain over 2^7, and the logic measures
# GAIN_RATIO * FREF / K_DCO where the loop sits (the dco_gain cases print the ratio).
CORNERS = {271e3: (818e6, 797.9e6), 367e3: (810e6, 806.6e6), 469e3: (802e6, 797.8e6)}  # pushing, at Hz
TDC_STAGE = 34e-12           # s, at tt
KI_SHIFT = 7
GAIN_RATIO = 0.90
SLEW_FACTOR = {"slew": 1.0, "slew3": 3.0}


def supply_slew(dco_gain, pushing, frequency, ki_shift=KI_SHIFT, ratio=GAIN_RATIO, stage=TDC_STAGE):
    """Supply slew (V/s) at which the 1 MHz gear lags a supply ramp by one TDC stage."""
    ki = ratio / (T_REF * dco_gain) / 2**ki_shift
    return stage * ki * dco_gain / (pushing / frequency * T_REF)


def ramp_arguments(name):
    """Slew (mV/us) and the model DCO's pushing (Hz/V at the channel) of a supply-slew case."""
    kind, _, gain = name.partition("_")
    if kind not in SLEW_FACTOR:
        return []
    pushing, frequency = CORNERS[float(gain) * 1e3]
    slew = SLEW_FACTOR[kind] * supply_slew(float(gain) * 1e3, pushing, frequency)
    return [f"+slew={slew * 1e-3:.4f}", f"+pushing={pushing / frequency * FCW_CHANNEL / T_REF:.4e}"]


def word(fcw):
    return int(round(fcw * 2**16))


def blocks_scalar(blocks, name):
    for line in blocks.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == name:
            return float(fields[1])
    raise SimulationError(f"blocks.txt has no {name}")


def true_k_ref(delays, fcw):
    """DTC codes a reference period, from the codes spanning one DCO period of the channel."""
    period = 1e9 / (fcw * FREF)
    span = delays[:, 0] - delays[0, 0]
    code = int(np.argmax(span >= period))
    if code == 0:
        raise SimulationError("the DTC table spans no DCO period")
    return (code - 1 + (period - span[code - 1]) / (span[code] - span[code - 1])) * fcw


def stored_values(periods, delays, fcw, pushing, fine=None):
    """Band, FINE, K_REF (codes a reference period), gain (FINE codes a unit of FCW) and supply offset
    (V) that a lock on the channel leaves, with FINE nearest mid-scale or at fine."""
    frequency = 1e9 / periods
    target = fcw * FREF
    if fine is None:
        best = None
        for band in range(32):
            above = np.nonzero((frequency[band, :-1] >= target) & (frequency[band, 1:] < target))[0]
            if len(above):
                code = above[0]
                point = code + (frequency[band, code] - target) / (frequency[band, code] - frequency[band, code + 1])
                if best is None or abs(point - 128) < abs(best[1] - 128):
                    best = (band, point)
        if best is None:
            raise SimulationError(f"no band reaches FCW {fcw}")
        band, point = best
        supply = 0.0
    else:
        band = int(np.argmin(np.abs(frequency[:, int(fine)] - target)))
        point = float(fine)
        supply = (target - frequency[band, int(fine)]) / pushing
    centre = min(max(int(round(point)), 8), 247)
    local = (frequency[band, centre - 8] - frequency[band, centre + 8]) / 16
    return band, point, true_k_ref(delays, fcw), GAIN_RATIO * FREF / local, supply


def band_steps(periods, band, point):
    """FINE change that keeps the frequency of FINE point in band when BAND steps up and when it steps
    down, as the gain measurement finds it, extrapolated past the bank's ends on the local slope."""
    frequency = 1e9 / periods
    low = int(min(max(np.floor(point), 0), 254))
    target = frequency[band, low] + (point - low) * (frequency[band, low + 1] - frequency[band, low])
    steps = []
    for neighbour in (band + 1, band - 1):
        if not 0 <= neighbour < 32:
            steps.append(None)
            continue
        row = frequency[neighbour]
        if target > row[0]:
            steps.append((row[0] - target) / (row[0] - row[16]) * 16 - point)
        elif target < row[-1]:
            steps.append(255 + (row[-1] - target) / (row[-17] - row[-1]) * 16 - point)
        else:
            steps.append(float(np.interp(target, row[::-1], np.arange(255, -1, -1))) - point)
    up, down = steps
    return (-down if up is None else up), (-up if down is None else down)


def step_word(step):
    """A band step in FINE codes as the logic's signed 9.7 register word."""
    return int(round(step * 128)) & 0xffff


def stored_arguments(name, fcw, folder):
    """Parameters and plusargs of a stored-start case, from the tables in folder."""
    periods, delays, blocks = read_tables(folder)
    offset, factor, fine, supply_step = STORED[name]
    band, point, k_ref, gain, supply = stored_values(periods, delays, fcw, blocks_scalar(blocks, "pushing"), fine)
    parameters = {"BAND_RESET": band, "INTEGRAL_RESET": int(round((point + offset) * 256)),
                  "K_REF_RESET": int(round(k_ref * factor * 8)), "DCO_GAIN_RESET": int(round(gain * 256))}
    up, down = band_steps(periods, band, point)
    parameters.update(STEP_UP_RESET=step_word(up), STEP_DOWN_RESET=step_word(down))
    extra = [f"+supply={supply + supply_step:.5f}"] if supply + supply_step != 0.0 else []
    return tuple(parameters.items()), extra


# TABLES
def read_tables(folder):
    missing = [name for name in TABLE_FILES if not (folder / name).is_file()]
    if missing:
        raise SimulationError(f"tables missing in {folder}: " + ", ".join(missing))
    try:
        periods = np.loadtxt(folder / "dco_period.txt").reshape(32, 256)
        delays = np.loadtxt(folder / "dtc_delay.txt", ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable table in {folder}: {error}") from None
    if delays.shape != (512, 2):
        raise SimulationError(f"{folder / 'dtc_delay.txt'}: {delays.shape[0]} codes, 512 expected")
    read_ratios(folder / "trim_ratio.txt")
    return periods, delays, (folder / "blocks.txt").read_text()


def dtc_step(delays):
    """Mean DTC delay a code in ns, from the rising edges of codes 0 and 511."""
    return (delays[-1, 0] - delays[0, 0]) / 511


def scale_dtc(delays, factor):
    """Delay table with every code's delay above code 0 scaled by factor."""
    return delays[0] + (delays - delays[0]) * factor


def mean_gain(periods):
    """Mean DCO gain of each band over its FINE range, Hz a code."""
    return (1.0 / periods[:, 0] - 1.0 / periods[:, 255]) / 255 * 1e9


def dco_with_gain(periods, gain):
    """Period table whose every band has the mean DCO gain gain (Hz a code), scaled about FINE 128."""
    frequency = 1.0 / periods
    middle = frequency[:, 128:129]
    factor = (gain / mean_gain(periods))[:, None]
    return 1.0 / (middle + (frequency - middle) * factor)


def variant_tables(periods, delays, blocks, variant, folder):
    """Write the tables of one case to folder and return the extra plusargs it needs."""
    kind, value = variant if variant else (None, None)
    extra = []
    if kind == "dtc_range":
        # A range short of one DCO period, so the DTC gain calibration cannot succeed.
        period = 1e9 / (FCW_CHANNEL / T_REF)
        delays = scale_dtc(delays, value * period / (delays[-1, 0] - delays[0, 0]))
    elif kind == "dtc_gain":
        # The DTC gain the logic holds with calibration frozen is its reset value, so the table is
        # set to a gain that many times the one that value implies.
        wanted = T_REF * 1e9 / K_REF_RESET / value
        delays = scale_dtc(delays, wanted / dtc_step(delays))
    elif kind == "dco_scale":
        # Every frequency of the table times value, a slow or fast crossing that TRIM must correct.
        periods = periods / value
    elif kind == "dco_gain":
        periods = dco_with_gain(periods, value)
        extra.append(f"+kdco_khz={value / 1e3:.3f}")
    elif kind is not None:
        raise SimulationError(f"unknown table variant {kind}")
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "dco_period.txt", periods.reshape(-1), fmt="%.9f")
    np.savetxt(folder / "dtc_delay.txt", delays, fmt="%.9f")
    (folder / "blocks.txt").write_text(blocks)
    (folder / "trim_ratio.txt").write_text((TABLES / "trim_ratio.txt").read_text())
    return extra


# RUNS
def run_tool(command, log, cwd=None):
    """Run a command with its output in log; return the output and the command's own CPU seconds."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd)
        _, status, usage = os.wait4(process.pid, 0)
    text = pathlib.Path(log).read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0:
        raise SimulationError(f"{command[0]} failed; see {log}\n" + text[-2000:])
    return text, usage.ru_utime + usage.ru_stime


def rtl_sources(rtl):
    sources = sorted(str(path) for path in pathlib.Path(rtl).glob("*.sv"))
    if not sources:
        raise SimulationError(f"no logic sources in {rtl}")
    return sources


def reset_test(folder, rtl):
    binary = folder / "reset.vvp"
    _, compile_cpu = run_tool(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_tb"]
                              + rtl_sources(rtl) + [str(ROOT / name) for name in RESET], folder / "reset_compile.log")
    text, run_cpu = run_tool(["vvp", "-n", str(binary)], folder / "reset.log")
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"the reset test printed no unknown_outputs line; see {folder / 'reset.log'}")
    return int(found[0]), compile_cpu + run_cpu


def compile_bench(folder, fcw, mode, rtl, parameters=()):
    binary = folder / "_".join(["logic", str(word(fcw)), f"{mode:03x}"] + [str(value) for _, value in parameters])
    binary = binary.with_suffix(".vvp")
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "funsync_logic_tb",
               f"-Pfunsync_logic_tb.FCW_RESET={word(fcw)}", f"-Pfunsync_logic_tb.MODE_RESET={mode}"]
    command += [f"-Pfunsync_logic_tb.{key}={value}" for key, value in parameters]
    command += [str(ROOT / name) for name in MODEL] + rtl_sources(rtl)
    _, cpu = run_tool(command, binary.with_suffix(".log"))
    return binary, cpu


def parse_case(name, text):
    """Failed checks and model assertions of one case's log, and the names of what failed."""
    if not re.search(rf"^CASE END {re.escape(name)}$", text, re.MULTILINE):
        raise SimulationError(f"case {name} did not reach its end")
    checks = re.findall(r"^checks_failed = (\d+)$", text, re.MULTILINE)
    assertions = re.findall(r"^assertions = (\d+)$", text, re.MULTILINE)
    if len(checks) != 1 or len(assertions) != 1:
        raise SimulationError(f"case {name} printed no single checks_failed and assertions line")
    misses = re.findall(r"^CHECK FAIL (.*)$", text, re.MULTILINE)
    misses += re.findall(r"^ASSERTION (.*)$", text, re.MULTILINE)
    count = int(checks[0]) + int(assertions[0])
    if count != len(misses):
        raise SimulationError(f"case {name}: {count} failures counted but {len(misses)} lines printed")
    return count, misses


def run_case(name, binary, tables, extra, folder):
    log = folder / f"{name}.log"
    text, cpu = run_tool(["vvp", "-n", str(binary), f"+case={name}", f"+tables={tables}"] + extra, log)
    # vvp leaves its exit status at 0 after a runtime error or a $fatal in some versions
    if re.search(r"VVP ERROR|error:|^FATAL", text, re.MULTILINE):
        raise SimulationError(f"case {name} stopped with a simulator error; see {log}")
    count, misses = parse_case(name, text)
    start = re.search(r"^lock (\d+\.\d+) us, output", text, re.MULTILINE)
    return name, count, misses, cpu, float(start.group(1)) if start else None


def retime_lock(results):
    """Worst reset release to LOCK in us over the stored starts with the retimers high."""
    return max(STORED_WAIT_US if start is None else start for name, _, _, _, start in results if name in RETIME_HIGH)


def run(directory, rtl):
    directory.mkdir(parents=True, exist_ok=True)
    periods, delays, blocks = read_tables(TABLES)
    cpu = 0.0

    # RESET TEST
    unknown, seconds = reset_test(directory, rtl)
    cpu += seconds
    print(f"unknown_outputs = {unknown}", flush=True)

    # CASE TABLES AND BINARIES
    variants = {}
    for name, (_, _, variant) in CASES.items():
        folder = directory / "tables" / (f"{variant[0]}_{variant[1]:g}" if variant else "tt")
        if folder not in variants:
            variants[folder] = variant_tables(periods, delays, blocks, variant, folder)
    binaries = {}
    arguments = {}
    for name, (fcw, mode, variant) in CASES.items():
        folder = directory / "tables" / (f"{variant[0]}_{variant[1]:g}" if variant else "tt")
        parameters, extra = stored_arguments(name, fcw, folder) if name in STORED else ((), [])
        if name in RETIME_HIGH:
            parameters += RETIME_HIGH[name]
        arguments[name] = extra
        if (fcw, mode, parameters) not in binaries:
            binaries[fcw, mode, parameters], seconds = compile_bench(directory, fcw, mode, rtl, parameters)
            cpu += seconds
        binaries[name] = binaries[fcw, mode, parameters]

    # CASES
    jobs = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, (fcw, mode, variant) in CASES.items():
            folder = directory / "tables" / (f"{variant[0]}_{variant[1]:g}" if variant else "tt")
            extra = variants[folder] + ramp_arguments(name) + arguments[name]
            jobs.append(pool.submit(run_case, name, binaries[name], folder, extra, directory))
        results = [job.result() for job in jobs]

    failures = listed = 0
    for name, count, misses, seconds, start in results:
        cpu += seconds
        timing = f", lock {start:.2f} us after reset release" if name in STORED and start is not None else ""
        print(f"case {name}: " + ("pass" if count == 0 else f"{count} failed") + timing, flush=True)
        for miss in misses:
            print(f"  miss {name}: {miss}")
        if name in LISTED_MISSES:
            listed += count
        else:
            failures += count
    failed = [name for name, count, _, _, _ in results if count and name not in LISTED_MISSES]
    if failed:
        print("failing cases: " + ", ".join(failed))
    for name, reason in LISTED_MISSES.items():
        count = next(count for case, count, _, _, _ in results if case == name)
        verdict = f"{count} failed" if count else "passed, to be taken off the list"
        print(f"listed miss {name}: {verdict} ({reason})")
    print(f"retime_high_stored_lock_us = {retime_lock(results):.4g}")
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"listed_misses = {listed}")
    print(f"failures = {failures}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m funsync.logic_bench")
    parser.add_argument("--rtl", help="folder of the logic's sources (default rtl)")
    parser.add_argument("--out", help="working folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print("logic: no working folder, SIGNOFF_DIR is unset and no --out given", file=sys.stderr)
        return 1
    try:
        return run(pathlib.Path(out).resolve(), pathlib.Path(args.rtl or ROOT / "rtl"))
    except SimulationError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
