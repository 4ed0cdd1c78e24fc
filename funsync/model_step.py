import argparse
import pathlib
import sys

import numpy as np

from funsync import logic_bench, measure, model_bench
from funsync.loop import MODE_STORED, log
from funsync.measure import MeasureError, _scalar, _vector
from funsync.model_measure import read_edges
from funsync.spice import CPU_SECONDS, ROOT, SimulationError

T_REF = 20e-9
FCW = 15.7
MODE_GEAR_FORCE = 1 << 3
GEAR = 0                     # 4 MHz gear, MODE bits 5:4
STEP_PS = 40.0
STEP_CYCLE = 600             # first late reference edge, counted from reset release
SETTLED = 400                # cycles recorded before the step
AFTER = 60                   # cycles run after the step
WINDOW = 30                  # cycles of the printed response
BAND = 0.05                  # settling band, share of the step
SETTLE_MEAN = 32             # cycles before the step that set the settled phase


# PHASE AT EACH REFERENCE EDGE
def reference_phases(ckv, fref, fcw, t_ref=T_REF):
    """CKV phase in DCO cycles at each reference edge against the grid of the first edge, and each
    edge's shift off that grid in seconds."""
    ckv = _vector(ckv, "ckv")
    fref = _vector(fref, "fref")
    fcw = _scalar(fcw, "fcw")
    if fcw <= 0 or len(fref) < 2 or np.any(np.diff(ckv) <= 0) or np.any(np.diff(fref) <= 0):
        raise MeasureError("edges must rise strictly, with at least two reference edges and a positive fcw")
    cycles = np.rint((fref - fref[0]) / t_ref)
    if np.any(cycles != np.arange(len(fref))):
        bad = int(np.flatnonzero(cycles != np.arange(len(fref)))[0])
        raise MeasureError(f"reference edge {bad} at {fref[bad]:g} s is off the {t_ref:g} s grid")
    shifts = fref - fref[0] - cycles * t_ref
    found = np.searchsorted(ckv, fref, side="left")
    if np.any(found >= len(ckv)) or np.any(ckv[np.minimum(found, len(ckv) - 1)] >= fref + t_ref):
        bad = int(np.flatnonzero((found >= len(ckv)) | (ckv[np.minimum(found, len(ckv) - 1)] >= fref + t_ref))[0])
        raise MeasureError(f"no CKV edge in reference cycle {bad}")
    period = t_ref / fcw
    return np.mod((ckv[found] - fref) / period + cycles * fcw, 1.0), shifts


def settled_errors(phases, step_index, cycles=SETTLE_MEAN):
    """Phase errors in DCO cycles from the mean phase of the cycles just before the step."""
    phases = _vector(phases, "phases")
    if not 0 < step_index <= len(phases):
        raise MeasureError(f"step index {step_index} outside the {len(phases)} phases")
    before = measure.phase_errors(phases[:step_index], min(cycles, step_index))
    settled = phases[step_index - 1] - before[-1]
    return np.mod(phases - settled + 0.5, 1.0) - 0.5


# FIGURES
def step_figures(response, step, window=WINDOW, band=BAND):
    """Peak, its cycle, overshoot and settling of a step response over its first window cycles.

    The response is the DCO's phase move, in the unit of step, from the first late reference edge
    on. Settling is the first cycle from which every later cycle of the response stays within band of
    the step, and it counts only inside the window.
    """
    response = _vector(response, "response")
    step = _scalar(step, "step")
    if step == 0:
        raise MeasureError("a step of zero has no response")
    if len(response) < window:
        raise MeasureError(f"{len(response)} cycles after the step, {window} needed")
    shown = response[:window] / step
    peak = int(np.argmax(shown))
    outside = np.flatnonzero(np.abs(response / step - 1.0) > band)
    settle = 0 if not len(outside) else int(outside[-1]) + 1
    return {"peak": shown[peak] * step, "peak_cycle": peak, "overshoot_pct": (shown[peak] - 1.0) * 100,
            "settle_cycle": settle if settle < window else None, "final": np.mean(shown[-10:]) * step}


def wander_figures(errors):
    """Peak-to-peak, rms and dominant period in reference cycles of a settled phase error."""
    errors = _vector(errors, "errors")
    if len(errors) < 32:
        raise MeasureError(f"{len(errors)} cycles, at least 32 needed for a wander")
    centred = errors - np.mean(errors)
    spectrum = np.abs(np.fft.rfft(centred * np.hanning(len(centred)), 8 * len(centred)))
    frequencies = np.fft.rfftfreq(8 * len(centred))
    top = int(np.argmax(spectrum[1:])) + 1
    return {"peak_to_peak": float(np.ptp(errors)), "rms": float(np.std(errors)),
            "period": 1.0 / frequencies[top] if spectrum[top] > 0 else None}


# RUN
def tdc_stage_codes(delays, blocks):
    """TDC stage in DTC codes, the line fitted through the code edges over the DTC step of codes 0 to 256,
    as the whole-loop bench measures both."""
    edges = [logic_bench.blocks_scalar(blocks, f"edge{code}") for code in range(1, 9)]
    slope, _ = np.polyfit(edges, np.arange(1, 9), 1)
    step = (delays[256, 0] - delays[0, 0]) / 256
    if slope <= 0 or step <= 0:
        raise SimulationError("the tables give no positive TDC stage or DTC step")
    return 1.0 / slope / step


def stored_parameters(tables, fcw, gear=GEAR, stage=True):
    """Reset values of a stored start on the channel, held in the gear by MODE's gear force. Without
    stage the TDC stage register keeps the logic's reset value."""
    periods, delays, blocks = logic_bench.read_tables(tables)
    band, point, k_ref, gain, _ = logic_bench.stored_values(periods, delays, fcw,
                                                            logic_bench.blocks_scalar(blocks, "pushing"))
    parameters = [("MODE_RESET", MODE_STORED | MODE_GEAR_FORCE | gear << 4), ("BAND_RESET", band),
                  ("INTEGRAL_RESET", int(round(point * 256))), ("K_REF_RESET", int(round(k_ref * 8))),
                  ("DCO_GAIN_RESET", int(round(gain * 256)))]
    if stage:
        parameters.append(("TDC_STAGE_RESET", int(round(tdc_stage_codes(delays, blocks) * 16))))
    return tuple(parameters)


def run(tables, out, rtl, fcw=FCW, step_ps=STEP_PS, step_cycle=STEP_CYCLE, settled=SETTLED, after=AFTER,
        noise=False, stage=True):
    out.mkdir(parents=True, exist_ok=True)
    parameters = stored_parameters(tables, fcw, stage=stage)
    log("stored start: " + ", ".join(f"{name} {value}" for name, value in parameters))
    binary = model_bench.compile_model(out, fcw, rtl, parameters)
    start = step_cycle - settled
    arguments = [f"+cycles={step_cycle + after}", f"+record={start}", f"+step_cycle={step_cycle}",
                 f"+step_ps={step_ps:g}", "+trace"] + ([] if noise else ["+noise=off"])
    events, assertions = model_bench.run_model(binary, tables, out, arguments)
    for line in assertions:
        log(f"model: {line}")
    locked, _ = model_bench.held_lock(events)
    if locked is None or locked > (start - 1) * T_REF:
        raise SimulationError("no lock held from the record's start to the end"
                              + ("" if locked is None else f" (LOCK at {locked * 1e6:.2f} us)"))

    channel = model_bench.word(fcw) / 2**16
    period = T_REF / channel
    phases, shifts = reference_phases(read_edges(out / "ckv.txt"), read_edges(out / "fref.txt"), channel)
    index = settled
    errors = settled_errors(phases, index)
    response = errors * period + shifts
    figures = step_figures(response[index:], step_ps * 1e-12)
    wander = wander_figures(errors[:index])

    stage_codes = dict(parameters).get("TDC_STAGE_RESET")
    stage_text = "at its reset value" if stage_codes is None else f"{stage_codes / 16:.2f} DTC codes"
    print(f"# FCW {channel:.5f}, stored start held in the 4 MHz gear, TDC stage {stage_text}, "
          f"DCO noise {'on' if noise else 'off'}, lock {locked * 1e6:.2f} us, {step_ps:g} ps step at reference "
          f"cycle {step_cycle}")
    print("cycle  reference_ps  response_ps  error_ps  error_cycles")
    with open(out / "step.csv", "w") as record:
        record.write("cycle,reference_ps,response_ps,error_ps,error_cycles\n")
        for k in range(-3, WINDOW):
            row = (k, shifts[index + k] * 1e12, response[index + k] * 1e12, errors[index + k] * period * 1e12,
                   errors[index + k])
            print("{:5d}  {:12.2f}  {:11.2f}  {:8.2f}  {:+12.5f}".format(*row))
            record.write("{},{:.3f},{:.3f},{:.3f},{:+.6f}\n".format(*row))
    print(f"step_peak_ps = {figures['peak'] * 1e12:.2f}")
    print(f"step_peak_cycle = {figures['peak_cycle']}")
    print(f"step_overshoot_pct = {figures['overshoot_pct']:.1f}")
    print("step_settle_cycle = " + ("none" if figures["settle_cycle"] is None else str(figures["settle_cycle"])))
    print(f"step_final_ps = {figures['final'] * 1e12:.2f}")
    print(f"wander_cycles = {settled}")
    print(f"wander_p2p_cycles = {wander['peak_to_peak']:.4f}")
    print(f"wander_p2p_ps = {wander['peak_to_peak'] * period * 1e12:.2f}")
    print(f"wander_rms_ps = {wander['rms'] * period * 1e12:.2f}")
    print("wander_period_cycles = " + ("none" if wander["period"] is None else f"{wander['period']:.1f}"))
    print(f"assertions = {len(assertions)}")
    log("CPU s: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in CPU_SECONDS.items()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m funsync.model_step")
    parser.add_argument("--tables", default=str(ROOT / "tests" / "cases" / "model_tt"), help="folder of model tables")
    parser.add_argument("--out", default=str(ROOT / "build" / "model_step"), help="folder of the run")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic's sources")
    parser.add_argument("--fcw", type=float, default=FCW)
    parser.add_argument("--step-ps", type=float, default=STEP_PS)
    parser.add_argument("--settled", type=int, default=SETTLED, help="cycles recorded before the step")
    parser.add_argument("--step-cycle", type=int, default=STEP_CYCLE,
                        help="first late reference edge, counted from reset release")
    parser.add_argument("--noise", action="store_true", help="keep the model DCO's period jitter")
    parser.add_argument("--reset-stage", action="store_true",
                        help="keep the TDC stage register at its reset value instead of the tables' stage")
    args = parser.parse_args(argv)
    try:
        return run(pathlib.Path(args.tables).resolve(), pathlib.Path(args.out).resolve(),
                   pathlib.Path(args.rtl).resolve(), fcw=args.fcw, step_ps=args.step_ps, settled=args.settled,
                   step_cycle=max(args.step_cycle, args.settled + 200), noise=args.noise, stage=not args.reset_stage)
    except (SimulationError, MeasureError) as error:
        print(f"model_step: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
