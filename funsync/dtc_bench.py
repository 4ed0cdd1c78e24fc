import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from funsync import dtc_post
from funsync.measure import MeasureError, read_wrdata
from funsync.spice import CPU_SECONDS, Corner, SimulationError, run_deck

CODE_CHANGE = 8e-9          # after each reference edge, with the rising edge out of the chain and FREF high
EDGE = 100e-12
MARGIN_CODES = 8            # past the code that spans one 800 MHz period at the mean step
PART_CODES = 160            # longest sweep run, so the slow corner's 155 codes run whole

# The charge tolerance is 50 times below the default, at which the code-to-code delay scatters by
# tens of picoseconds. Loosening either tolerance for the whole run moves the INL by more than half a
# picosecond, so the loose pair holds only away from the timed edges, from before each code change to
# just before the next timed FREF edge.
TIGHT = "reltol=6e-4 chgtol=2e-16"
LOOSE = "reltol=1e-3 chgtol=1e-14"
TIMED = (-0.5e-9, 7.5e-9)   # tight window around each reference edge, past the full code's delay at slow
LEAKY = 85.0                # degrees C from which the segment run keeps the order and pace of the sweep


def schedule_sources(codes):
    """Low-active code sources: the full code until the first change, then each code for one period."""
    codes = [dtc_post.FULL_CODE] + list(codes)
    lines = []
    for bit in range(dtc_post.BITS):
        level = [0.0 if (code >> bit) & 1 else 1.0 for code in codes]
        points = [(0.0, level[0])]
        for step in range(1, len(codes)):
            if level[step] != level[step - 1]:
                change = dtc_post.FULL_EDGE + CODE_CHANGE + (step - 1) * dtc_post.PERIOD - EDGE / 2
                points += [(change, level[step - 1]), (change + EDGE, level[step])]
        pwl = " ".join(f"{time:.5e} {{{value:g}*vdd}}" for time, value in points)
        lines.append(f"VC{bit} code{bit}_src 0 PWL({pwl})")
        lines.append(f"XI{bit} code{bit}_src 0 0 vdd_drv vdd_drv code{bit} sky130_fd_sc_hd__inv_1")
        lines.append(f"Cw_code{bit} code{bit} 0 3f")
    return "\n".join(lines)


def code_sources(first, count):
    return schedule_sources(range(first, first + count))


def phase_control(edges):
    """Control lines that run the deck's transient on the loose tolerances, tight from just before each
    reference edge to just before the code change after it."""
    lines = [f"option {LOOSE}"]
    start = "run"
    for edge in edges:
        for time, options in ((edge + TIMED[0], TIGHT), (edge + TIMED[1], LOOSE)):
            # The save list is fixed when the run starts, so deleting every breakpoint keeps it.
            lines += [f"stop when time > {time:.5e}", start, "delete all", f"option {options}"]
            start = "resume"
    return lines + ["resume"]


def schedule_deck(title, includes, codes, phased=False, timed=None):
    """Deck that applies the full code for two reference edges and then each of codes for one. A phased
    deck runs tight around the edges of the full code and of the timed codes (all unless listed)."""
    codes = list(codes)
    stop = dtc_post.FULL_EDGE + (len(codes) + 1.5) * dtc_post.PERIOD
    bits = " ".join(f"v(code{bit})" for bit in range(dtc_post.BITS))
    vectors = f"v(ref_src) v(fref_dly) {bits} v(vdd_dtc) i(vdut)"
    applied = [dtc_post.FULL_CODE, dtc_post.FULL_CODE] + codes
    edges = [dtc_post.FULL_EDGE + (index - 1) * dtc_post.PERIOD for index, code in enumerate(applied)
             if index < 2 or timed is None or code in timed]
    if phased:
        transient, analysis = phase_control(edges), [f".tran 1n {stop:.5e}"]
    else:
        transient, analysis = [f"tran 1n {stop:.5e}"], []
    return "\n".join([
        title,
        includes,
        "* SUPPLIES",
        "Vdut vdd_dtc 0 {vdd}",
        "Vdrv vdd_drv 0 {vdd}",
        "* REFERENCE",
        "Vref ref_src 0 PULSE({vdd} 0 19.95n 100p 100p 9.9n 20n)",
        "Xref ref_src 0 0 vdd_drv vdd_drv fref sky130_fd_sc_hd__clkinv_2",
        "Cw_fref fref 0 2f",
        "* CODE",
        schedule_sources(codes),
        "* DTC AND ITS SNAPSHOT LOAD",
        "Xdut fref code8 code7 code6 code5 code4 code3 code2 code1 code0 fref_dly vdd_dtc 0 dtc",
        "Xload1 fref_dly 0 0 vdd_drv vdd_drv load1 sky130_fd_sc_hd__inv_2",
        "Xload2 fref_dly 0 0 vdd_drv vdd_drv load2 sky130_fd_sc_hd__inv_2",
        "Cw_fref_dly fref_dly 0 2f",
        f".option {TIGHT}",
        *analysis,
        ".control",
        "set num_threads=1",
        "option klu",
        f"save {vectors}",
        *transient,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {dtc_post.WAVE_FILE} {vectors}",
        "rusage all",
        ".endc",
        ".end",
    ])


def deck(corner, first, count):
    title = f"* dtc delay from code {first}, {count} codes, at {corner.name}"
    return schedule_deck(title, corner.includes(), range(first, first + count))


def sweep_length(corner):
    """Codes from zero that span one 800 MHz period, from the full code and code zero."""
    folder = run_deck(corner, "dtc_range", deck(corner, 0, 1), outputs=["dtc_wave.txt"])
    data = read_wrdata(folder / "dtc_wave.txt")
    edges = dtc_post.reference_edges(data["time"], data["v(ref_src)"], corner.vdd, least=2)[:2]
    full, zero = dtc_post.code_delays(data["time"], data["v(fref_dly)"], corner.vdd, edges)
    if full <= zero:
        raise MeasureError(f"the full code adds no delay ({(full - zero) * 1e12:.1f} ps)")
    return min(dtc_post.FULL_CODE, math.ceil(dtc_post.FULL_CODE * dtc_post.SPAN / (full - zero)) + MARGIN_CODES)


def in_order(environ=None):
    environ = os.environ if environ is None else environ
    try:
        return float(environ["SIGNOFF_TEMP"]) >= LEAKY
    except (KeyError, ValueError):
        raise SimulationError(f"SIGNOFF_TEMP reads {environ.get('SIGNOFF_TEMP')!r}, not a temperature") from None


def segments(corner, codes):
    """One run of the codes that the segments read, on tight tolerances only around their edges. Hot,
    the run applies every code up to the end of the last segment in turn and reads only those."""
    schedule = dtc_post.segment_schedule(codes - 1)
    ordered = in_order()
    applied = range(schedule[-1] + 1) if ordered else schedule
    print(f"timing {len(schedule)} codes of the {codes} from code zero in segments, "
          f"{'in sweep order' if ordered else 'alone'}", file=sys.stderr)
    title = f"* dtc delay of {len(schedule)} codes in segments up to code {schedule[-1]}, at {corner.name}"
    text = schedule_deck(title, corner.includes(), applied, phased=True, timed=set(schedule))
    folder = run_deck(corner, "dtc_segments", text, outputs=[dtc_post.WAVE_FILE])
    figures, delays = dtc_post.analyse_segments(read_wrdata(folder / dtc_post.WAVE_FILE), codes - 1, ordered)
    check_timed(delays)
    return figures, delays


def check_timed(delays):
    late = np.max(delays)
    if late > TIMED[1]:
        raise MeasureError(f"FREF_DLY rose {late * 1e9:.3f} ns after a reference edge, past the tight window "
                           f"that ends at {TIMED[1] * 1e9:.1f} ns")


def sweep(corner, codes):
    """Every code from zero on tight tolerances, in runs side by side."""
    count = math.ceil(codes / PART_CODES)
    print(f"sweeping {codes} codes from code zero in {count} runs side by side", file=sys.stderr)

    # Each run starts on the full code and then repeats the last code of the run before it, because at
    # slow the delay reads a few picoseconds longer just after units are switched off than a microsecond
    # later, and the junction must show any such step.
    size = math.ceil(codes / count)
    starts = list(range(0, codes, size))
    ends = starts[1:] + [codes]
    ranges = [(max(0, first - 1), end - max(0, first - 1)) for first, end in zip(starts, ends)]
    with ThreadPoolExecutor(len(ranges)) as pool:
        folders = list(pool.map(
            lambda part: run_deck(corner, f"dtc_{part[0]}", deck(corner, *part), outputs=["dtc_wave.txt"]), ranges))

    parts = [dtc_post.measure_part(read_wrdata(folder / "dtc_wave.txt"), first)
             for folder, (first, _) in zip(folders, ranges)]
    return dtc_post.combine(parts)


def run(mode):
    corner = Corner()
    codes = sweep_length(corner)
    figures, delays = sweep(corner, codes) if mode == "sweep" else segments(corner, codes)
    dtc_post.write_table(corner.directory / dtc_post.TABLE_FILE, delays)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {sum(CPU_SECONDS.values()):.1f}")
    return 0


def main(argv):
    modes = ("segments", "sweep")
    if len(argv) > 2 or argv[1:] and argv[1] not in modes:
        print(f"usage: python3 -m funsync.dtc_bench [{'|'.join(modes)}]", file=sys.stderr)
        return 2
    try:
        return run(argv[1] if len(argv) > 1 else "segments")
    except (SimulationError, MeasureError) as error:
        print(f"dtc: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
