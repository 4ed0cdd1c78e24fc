from pathlib import Path

import numpy as np
import pytest

from funsync import model_step
from funsync.measure import MeasureError
from funsync.model_measure import read_edges

CASES = Path(__file__).parent / "cases"
T_REF = 20e-9
FCW = 15.7


def edges(phase=0.3, cycles=40, start=5e-9):
    """CKV edges of FCW at a fixed phase of the reference grid, and that grid."""
    period = T_REF / FCW
    ckv = start + (phase + np.arange(int(cycles * FCW) + 20)) * period
    fref = start + np.arange(cycles) * T_REF
    return ckv, fref


# PHASE AT EACH REFERENCE EDGE
def test_fixed_phase_reads_the_same_every_cycle():
    ckv, fref = edges()
    phases, shifts = model_step.reference_phases(ckv, fref, FCW)
    assert phases == pytest.approx(np.full(len(fref), 0.3), abs=1e-9)
    assert shifts == pytest.approx(np.zeros(len(fref)), abs=1e-15)


def test_late_reference_lowers_the_phase_by_the_step():
    ckv, fref = edges()
    fref[10:] += 40e-12
    phases, shifts = model_step.reference_phases(ckv, fref, FCW)
    assert shifts[10:] == pytest.approx(np.full(30, 40e-12), abs=1e-16)
    assert phases[10:] == pytest.approx(np.full(30, 0.3 - 40e-12 / (T_REF / FCW)), abs=1e-9)
    errors = model_step.settled_errors(phases, 10)
    assert errors[:10] == pytest.approx(np.zeros(10), abs=1e-9)
    # the DCO has not moved, so its response is nil and the error is the whole step
    response = errors * T_REF / FCW + shifts
    assert response == pytest.approx(np.zeros(40), abs=1e-16)


def test_missing_reference_edge_fails():
    ckv, fref = edges()
    with pytest.raises(MeasureError, match="grid"):
        model_step.reference_phases(ckv, np.delete(fref, 7), FCW)


def test_reference_past_the_last_ckv_edge_fails():
    ckv, fref = edges()
    with pytest.raises(MeasureError, match="no CKV edge"):
        model_step.reference_phases(ckv[:100], fref, FCW)


def test_garbled_numbers_fail():
    ckv, fref = edges()
    fref[3] = np.nan
    with pytest.raises(MeasureError):
        model_step.reference_phases(ckv, fref, FCW)
    with pytest.raises(MeasureError):
        read_edges(CASES / "model_edges_garbled.txt")


# FIGURES
def test_known_step_figures():
    response = np.array([0.0, 0.5, 1.2, 1.1, 1.03, 0.98, 1.0, 1.01] + [1.0] * 22) * 40e-12
    figures = model_step.step_figures(response, 40e-12)
    assert figures["peak"] == pytest.approx(48e-12)
    assert figures["peak_cycle"] == 2
    assert figures["overshoot_pct"] == pytest.approx(20.0)
    assert figures["settle_cycle"] == 4
    assert figures["final"] == pytest.approx(40e-12)


def test_unsettled_step_reads_none():
    response = np.array([0.0] + [1.0, 1.1] * 30) * 40e-12
    assert model_step.step_figures(response, 40e-12)["settle_cycle"] is None
    assert model_step.step_figures(response[:30], 40e-12)["settle_cycle"] == 29


def test_short_or_empty_step_fails():
    with pytest.raises(MeasureError, match="needed"):
        model_step.step_figures(np.ones(29), 1.0)
    with pytest.raises(MeasureError, match="zero"):
        model_step.step_figures(np.ones(30), 0.0)


def test_known_wander():
    k = np.arange(320)
    figures = model_step.wander_figures(0.03 * np.sin(2 * np.pi * k / 16) + 0.01)
    assert figures["peak_to_peak"] == pytest.approx(0.06)
    assert figures["period"] == pytest.approx(16.0, rel=0.02)


def test_short_or_garbled_wander_fails():
    with pytest.raises(MeasureError, match="at least 32"):
        model_step.wander_figures(np.zeros(20))
    with pytest.raises(MeasureError):
        model_step.wander_figures(["a"] * 40)


# MODEL RUN
def test_model_steps_the_reference(tmp_path, capsys):
    tables = (CASES / "model_tt").resolve()
    assert model_step.run(tables, tmp_path, model_step.ROOT / "rtl", settled=100, step_cycle=300) == 0
    fref = read_edges(tmp_path / "fref.txt")
    steps = np.diff(fref) - T_REF
    assert np.flatnonzero(np.abs(steps) > 1e-15).tolist() == [99]
    assert steps[99] == pytest.approx(40e-12, abs=1e-15)
    printed = capsys.readouterr().out
    assert "assertions = 0" in printed
    assert "step_peak_ps" in printed


# STORED VALUES
def test_known_tdc_stage():
    delays = np.column_stack([2.0 + 0.006 * np.arange(512)] * 2)
    blocks = "\n".join(f"edge{code} {0.2 + 0.03 * code:.3f}" for code in range(1, 9))
    assert model_step.tdc_stage_codes(delays, blocks) == pytest.approx(5.0)


def test_tdc_stage_without_edges_fails():
    delays = np.column_stack([2.0 + 0.006 * np.arange(512)] * 2)
    with pytest.raises(model_step.SimulationError, match="edge8"):
        model_step.tdc_stage_codes(delays, "\n".join(f"edge{code} 0.3" for code in range(1, 8)))


def test_stored_start_holds_the_4mhz_gear():
    parameters = dict(model_step.stored_parameters(CASES / "model_tt", FCW))
    assert parameters["MODE_RESET"] == 0x108
    assert parameters["TDC_STAGE_RESET"] == round(5.56 * 16)
    assert "TDC_STAGE_RESET" not in dict(model_step.stored_parameters(CASES / "model_tt", FCW, stage=False))
