import os
import pathlib
import sys
import types

import numpy as np

from funsync import dtc_bench, dtc_post
from funsync.measure import MeasureError, inl_and_range, read_wrdata
from funsync.spice import CPU_SECONDS, ROOT, STD_CELLS, Corner, SimulationError, run_deck

FINE_BITS = 5
COARSE_STEP = 1 << FINE_BITS
COARSE_UNITS = 15
CODES = 1 << dtc_post.BITS
TABLE_FILE = "dtc_table.txt"
RUN_NAME = "dtc_table"

# UNIT STEPS AND CHECKS
COARSE_CODES = [COARSE_STEP * units for units in range(COARSE_UNITS + 1)]
FULL_FINE = COARSE_STEP - 1

# The fine bank is measured once, with coarse cell 1 on. Cell 1 is slowed by the fine cell's output
# slope, so the bank reads up to about 2 ps apart with cell 1 off, which only the first 32 codes see.
FINE_BASE = COARSE_STEP


def fine_codes(base):
    alone = [base + (1 << bit) for bit in range(FINE_BITS)]
    cleared = [base + FULL_FINE - (1 << bit) for bit in range(FINE_BITS)]
    return alone + cleared + [base + FULL_FINE]


UNIT_CODES = sorted(set(COARSE_CODES + fine_codes(FINE_BASE)))

# Fine parts 21, 12 and 3 differ in every pair of fine bits, so two bits swapped in the table miss at
# least one of these codes by the difference of their steps.
CHECK_CODES = [19, COARSE_STEP + 21, 2 * COARSE_STEP + 21, 3 * COARSE_STEP + 12, 4 * COARSE_STEP + 3]

# Codes rise through the run as in the dtc bench sweep, so units are switched off about as often.
SCHEDULE = sorted(UNIT_CODES + CHECK_CODES)

# Swapped fine bits move a code by at least one mean step, and the measured scatter stays under half.
GROSS_MISS = 0.75
REPORTED_MISS = 1e-12


def _delays(measured):
    missing = [code for code in UNIT_CODES if code not in measured]
    if missing:
        raise MeasureError(f"no delay measured for code {', '.join(str(code) for code in missing)}")
    delays = {}
    for code, value in measured.items():
        try:
            delay = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"delay of code {code} is not a number: {value!r}") from None
        if not 0 < delay < dtc_post.PERIOD / 2:
            raise MeasureError(f"delay of code {code} reads {delay:g} s, outside 0 to half a reference period")
        delays[code] = delay
    return delays


def fine_part(delays, base, step, checked=True):
    """Delay over the fine code 0 of every fine code, from the bank measured at base. Unchecked, the
    two steps of a bit may lie any distance apart."""
    whole = delays[base + FULL_FINE] - delays[base]
    alone = np.array([delays[base + (1 << bit)] - delays[base] for bit in range(FINE_BITS)])
    cleared = np.array([delays[base + FULL_FINE] - delays[base + FULL_FINE - (1 << bit)]
                        for bit in range(FINE_BITS)])
    for name, steps in (("alone", alone), ("cleared from the whole bank", cleared)):
        if np.any(steps <= 0):
            bit = int(np.flatnonzero(steps <= 0)[0])
            raise MeasureError(f"fine bit {bit} {name} adds {steps[bit] * 1e12:.2f} ps")

    # The two steps of one bit differ by the load of the rest of the bank, a fraction of a code step.
    # Bits swapped in either set differ by a whole step or more.
    apart = np.abs(cleared - alone)
    if checked and np.any(apart > GROSS_MISS * step):
        bit = int(np.argmax(apart))
        raise MeasureError(f"fine bit {bit} adds {alone[bit] * 1e12:.2f} ps alone and {cleared[bit] * 1e12:.2f} ps "
                           f"cleared from the whole bank, more than {GROSS_MISS:g} of the {step * 1e12:.2f} ps "
                           "mean step apart")

    # A bit adds more delay once the rest of the bank loads the node, so a code with one bit set takes
    # that bit's step alone, and any other takes the whole bank less the steps of its clear bits.
    bits = (np.arange(COARSE_STEP)[:, None] >> np.arange(FINE_BITS)) & 1
    part = whole - (1 - bits) @ cleared
    single = bits.sum(axis=1) == 1
    part[single] = bits[single] @ alone
    part[0] = 0.0
    return part


def reconstruct(measured, checked=True):
    """Delay of every code from the coarse thermometer steps and the fine bank parts."""
    delays = _delays(measured)
    coarse = np.array([delays[code] for code in COARSE_CODES])
    steps = np.diff(coarse)
    if np.any(steps <= 0):
        units = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasureError(f"coarse unit {units} adds {steps[units - 1] * 1e12:.2f} ps")

    step = (coarse[-1] - coarse[0]) / COARSE_CODES[-1]
    codes = np.arange(CODES)
    return coarse[codes // COARSE_STEP] + fine_part(delays, FINE_BASE, step, checked)[codes % COARSE_STEP]


def superposition_misses(table, measured):
    """Reconstructed less measured delay of every measured code that is not a unit step."""
    return {code: table[code] - measured[code] for code in sorted(measured) if code not in UNIT_CODES}


def check_superposition(table, measured, checked=True):
    """The worst miss of the mixed codes, which checked must lie within GROSS_MISS of a mean step."""
    misses = superposition_misses(table, measured)
    if not misses:
        raise MeasureError("no mixed code was measured to check the superposition")
    code, worst = max(misses.items(), key=lambda item: abs(item[1]))
    step = (table[-1] - table[0]) / (CODES - 1)
    if checked and abs(worst) > GROSS_MISS * step:
        raise MeasureError(f"the unit steps miss code {code} by {worst * 1e12:.2f} ps, more than {GROSS_MISS:g} "
                           f"of the {step * 1e12:.2f} ps mean step")
    return code, worst


def figures(table, measured):
    codes = np.arange(CODES)
    inl, _, lsb = inl_and_range(codes, table, dtc_post.SPAN)
    code, worst = check_superposition(table, measured)
    return {
        "zero_code_ns": table[0] * 1e9,
        "lsb_ps": lsb * 1e12,
        "range_ns": (table[-1] - table[0]) * 1e9,
        "inl_ps": inl * 1e12,
        "superposition_ps": worst * 1e12,
        "superposition_code": code,
    }


# DELAY RUN

def measure_wave(data):
    """Delay at each reference edge of the run, keyed by the code that the edge carried."""
    missing = [name for name in dtc_post.COLUMNS if name not in data]
    if missing:
        raise MeasureError(f"wave file lacks {', '.join(missing)}")
    t = data["time"]
    vdd = float(np.median(data["v(vdd_dtc)"]))
    if not 1.5 < vdd < 2.1:
        raise MeasureError(f"supply reads {vdd:g} V")

    edges = dtc_post.reference_edges(t, data["v(ref_src)"], vdd, least=len(SCHEDULE) + 1)
    codes = dtc_post.applied_codes(t, [data[name] for name in dtc_post.CODE_COLUMNS], vdd, edges)
    expected = [dtc_post.FULL_CODE] + SCHEDULE
    if len(codes) != len(expected):
        raise MeasureError(f"found {len(codes)} reference edges, the run applies {len(expected)} codes")
    wrong = np.flatnonzero(codes != expected)
    if len(wrong):
        edge = int(wrong[0])
        raise MeasureError(f"CODE at reference edge {edge} reads {codes[edge]}, the run applies {expected[edge]}")
    delays = dtc_post.code_delays(t, data["v(fref_dly)"], vdd, edges)
    return dict(zip((int(code) for code in codes), delays))


def includes(header, netlist):
    cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STD_CELLS
    if not cells.is_file():
        raise SimulationError(f"kit standard cells not found at {cells}")
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        f".include {ROOT / 'circuits' / 'funsync_top.sp'}",
    ])


def run(workdir, header, netlist, checked=True):
    folder = types.SimpleNamespace(directory=pathlib.Path(workdir))
    text = dtc_bench.schedule_deck("* dtc delay table from unit steps", includes(header, netlist), SCHEDULE)
    output = run_deck(folder, RUN_NAME, text, outputs=[dtc_post.WAVE_FILE])
    measured = measure_wave(read_wrdata(output / dtc_post.WAVE_FILE))
    return reconstruct(measured, checked), measured


def delay_table(workdir, header, netlist, checked=True):
    """Delay of each of the 512 codes in seconds, from one short run at the corner of header. Unchecked,
    a superposition miss of any size is only reported."""
    table, measured = run(workdir, header, netlist, checked)
    code, worst = check_superposition(table, measured, checked)
    if abs(worst) > REPORTED_MISS:
        print(f"dtc_table: superposition misses code {code} by {worst * 1e12:.2f} ps", file=sys.stderr)
    return [float(delay) for delay in table]


def write_table(path, table):
    with open(path, "w") as handle:
        handle.write("code delay_s\n")
        for code, delay in enumerate(table):
            handle.write(f"{code} {delay:.6e}\n")


def read_table(path):
    data = read_wrdata(str(path))
    if "code" not in data or "delay_s" not in data:
        raise MeasureError(f"{path}: expected the columns code and delay_s")
    if not np.array_equal(data["code"], np.arange(CODES)):
        raise MeasureError(f"{path}: codes must run from 0 to {CODES - 1} in order")
    return [float(delay) for delay in data["delay_s"]]


def main():
    try:
        corner = Corner()
        table, measured = run(corner.directory, corner.header, corner.netlist)
        result = figures(table, measured)
    except (SimulationError, MeasureError) as error:
        print(f"dtc_table: {error}", file=sys.stderr)
        return 1

    write_table(corner.directory / TABLE_FILE, table)
    for code, miss in superposition_misses(table, measured).items():
        print(f"code {code}: table {table[code] * 1e9:.6f} ns, measured {measured[code] * 1e9:.6f} ns, "
              f"miss {miss * 1e12:+.2f} ps", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {CPU_SECONDS[RUN_NAME]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
