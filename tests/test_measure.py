from pathlib import Path

import numpy as np
import pytest

from funsync.measure import (MeasureError, average_power, crossings, frequency, inl_and_range,
                             lock_cycles, min_pulse_fraction, periods, phase_errors, pulse_widths,
                             read_wrdata, reference_phase)

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def pulse_train(durations, start_high, edge=10e-12):
    """Clock with linear edges centred on each boundary, so mid-level widths equal durations."""
    bounds = np.cumsum(durations)[:-1]
    level = VDD if start_high else 0.0
    t, v = [0.0], [level]
    for bound in bounds:
        t += [bound - edge / 2, bound + edge / 2]
        v += [level, VDD - level]
        level = VDD - level
    t.append(float(np.sum(durations)))
    v.append(level)
    return np.array(t), np.array(v)


# READ_WRDATA

def test_wrdata_columns_and_aliases():
    data = read_wrdata(CASES / "measure_clock.txt")
    assert len(data["time"]) == 12
    assert data["v(ckv)"] is data["ckv"]
    assert data["time"][2] == pytest.approx(0.2e-9)
    assert data["v(ckv)"][2] == pytest.approx(1.8)
    assert np.all(data["i(vdd)"] == -1e-3)


def test_wrdata_feeds_measures():
    data = read_wrdata(CASES / "measure_clock.txt")
    t, ckv = data["time"], data["ckv"]
    assert frequency(t, ckv, VDD / 2) == pytest.approx(500e6, rel=1e-9)
    highs, lows = pulse_widths(t, ckv, VDD / 2)
    assert highs == pytest.approx([0.9e-9, 0.9e-9], rel=1e-9)
    assert lows == pytest.approx([1.1e-9, 1.1e-9], rel=1e-9)
    assert average_power(t, data["i(vdd)"], VDD, 0.0, 5e-9) == pytest.approx(1.8e-3, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("measure_missing.txt", "not found"),
    ("measure_empty.txt", "empty"),
    ("measure_noheader.txt", "header"),
    ("measure_truncated.txt", "line 8 has 2 columns"),
    ("measure_text.txt", "line 6 is not numeric"),
    ("measure_nan.txt", "line 6 holds a NaN"),
])
def test_wrdata_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


# CROSSINGS

def test_crossings_sine():
    f = 700e6
    t = np.linspace(0, 5 / f, 5001)
    v = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * f * t + 0.3)
    rise = crossings(t, v, VDD / 2, "rise")
    fall = crossings(t, v, VDD / 2, "fall")
    first_rise = (1 - 0.3 / (2 * np.pi)) / f
    assert rise == pytest.approx(first_rise + np.arange(5) / f, abs=1e-14)
    assert fall == pytest.approx(first_rise + (np.arange(5) - 0.5) / f, abs=1e-14)


def test_crossings_interpolates():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.8, 0.0])
    assert crossings(t, v, 0.45, "rise") == pytest.approx([0.25e-9])
    assert crossings(t, v, 0.45, "fall") == pytest.approx([1.75e-9])


def test_crossings_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="edge must be"):
        crossings(t, t, 0.5e-9, "rising")
    with pytest.raises(MeasureError, match="NaN"):
        crossings(t, np.where(t > 0.5e-9, np.nan, 0.0), 0.9)
    with pytest.raises(MeasureError, match="differ in length"):
        crossings(t, t[:-1], 0.5e-9)
    with pytest.raises(MeasureError, match="level"):
        crossings(t, t, float("nan"))


# PERIODS AND FREQUENCY

def test_periods_rise_to_rise():
    period = 1 / 700e6
    t, v = pulse_train([0.3 * period, 0.7 * period] * 4, start_high=False)
    assert periods(t, v, VDD / 2) == pytest.approx([period] * 3, rel=1e-9)
    assert frequency(t, v, VDD / 2) == pytest.approx(700e6, rel=1e-9)


def test_frequency_skips_startup():
    t, v = pulse_train([1e-9, 3e-9] + [0.5e-9, 1e-9] * 4, start_high=False)
    assert frequency(t, v, VDD / 2) == pytest.approx(4 / 8e-9, rel=1e-9)
    assert frequency(t, v, VDD / 2, skip=1) == pytest.approx(1 / 1.5e-9, rel=1e-9)
    assert periods(t, v, VDD / 2, skip=1) == pytest.approx([1.5e-9] * 3, rel=1e-9)


def test_frequency_needs_two_edges():
    t, v = pulse_train([1e-9, 1e-9, 1e-9], start_high=True)
    with pytest.raises(MeasureError, match="two rising edges"):
        frequency(t, v, VDD / 2)
    t, v = pulse_train([1e-9] * 6, start_high=False)
    with pytest.raises(MeasureError, match="after skipping 2"):
        periods(t, v, VDD / 2, skip=2)


# PULSE WIDTHS

def test_pulse_widths_drop_partial_pulses():
    t, v = pulse_train([0.2e-9, 0.5e-9, 0.3e-9, 0.5e-9, 0.3e-9, 0.1e-9], start_high=True)
    highs, lows = pulse_widths(t, v, VDD / 2)
    assert highs == pytest.approx([0.3e-9, 0.3e-9], rel=1e-9)
    assert lows == pytest.approx([0.5e-9, 0.5e-9], rel=1e-9)


@pytest.mark.parametrize("durations, start_high, narrow", [
    ([1, 0.2, 0.8, 0.5, 0.5, 0.5, 0.5, 1], True, 0.2),     # narrow low first
    ([1, 0.5, 0.5, 0.5, 0.5, 0.8, 0.2, 1], True, 0.2),     # narrow high last
    ([1, 0.3, 0.7, 0.5, 0.5, 0.5, 0.5, 1], False, 0.3),    # narrow high first
    ([1, 0.5, 0.5, 0.5, 0.5, 0.6, 0.4, 1], False, 0.4),    # narrow low last
])
def test_min_pulse_fraction_either_order(durations, start_high, narrow):
    t, v = pulse_train(np.array(durations) * 1e-9, start_high)
    assert min_pulse_fraction(t, v, VDD / 2, 1e-9) == pytest.approx(narrow, rel=1e-9)


def test_min_pulse_fraction_needs_whole_pulses():
    t, v = pulse_train([1e-9, 1e-9, 1e-9], start_high=False)
    with pytest.raises(MeasureError, match="whole high and one whole low"):
        min_pulse_fraction(t, v, VDD / 2, 1e-9)
    with pytest.raises(MeasureError, match="period must be positive"):
        min_pulse_fraction(t, v, VDD / 2, -1e-9)


# AVERAGE POWER

def test_average_power_constant_and_sign():
    t = np.linspace(0, 10e-9, 11)
    current = np.full_like(t, -2e-3)
    assert average_power(t, current, VDD, 1e-9, 9e-9) == pytest.approx(3.6e-3, rel=1e-12)
    with pytest.raises(MeasureError, match="absorbs"):
        average_power(t, -current, VDD, 1e-9, 9e-9)


def test_average_power_trapezoid_on_uneven_steps():
    t = np.array([0.0, 0.1e-9, 1.0e-9])
    current = np.array([0.0, 0.0, -0.9e-3])
    assert average_power(t, current, VDD, 0.0, 1e-9) == pytest.approx(VDD * 0.405e-3, rel=1e-12)
    assert average_power(t, current, VDD, 0.55e-9, 1e-9) == pytest.approx(VDD * 0.675e-3, rel=1e-12)


def test_average_power_window_errors():
    t = np.linspace(0, 10e-9, 11)
    current = np.full_like(t, -1e-3)
    with pytest.raises(MeasureError, match="empty power window"):
        average_power(t, current, VDD, 5e-9, 5e-9)
    with pytest.raises(MeasureError, match="outside the data"):
        average_power(t, current, VDD, 5e-9, 11e-9)
    with pytest.raises(MeasureError, match="differ in length"):
        average_power(t, current[:-1], VDD, 1e-9, 5e-9)
    current[4] = np.nan
    with pytest.raises(MeasureError, match="current holds a NaN"):
        average_power(t, current, VDD, 1e-9, 5e-9)


# INL AND RANGE

def spike(count, code, size):
    """Spike at one code, balanced at the end codes so the best line is unchanged."""
    error = np.zeros(count)
    error[code] = size
    error[-1] = -code * size / (count - 1)
    error[0] = -size - error[-1]
    return error


@pytest.mark.parametrize("code", [2, 6])
def test_inl_worst_code_either_end(code):
    codes = np.arange(9)
    delays = 4e-12 * codes + 20e-12 + spike(9, code, 5e-12)
    inl, span, lsb = inl_and_range(codes, delays)
    assert inl == pytest.approx(5e-12, rel=1e-6)
    assert lsb == pytest.approx(4e-12, rel=1e-6)
    assert span == pytest.approx(delays[-1] - delays[0], rel=1e-12)


def test_inl_gain_is_free_and_order_is_sorted():
    codes = np.arange(9)
    delays = 4.4e-12 * codes + spike(9, 3, -2e-12)
    order = np.random.default_rng(1).permutation(9)
    inl, span, lsb = inl_and_range(codes[order], delays[order])
    assert inl == pytest.approx(2e-12, rel=1e-6)
    assert lsb == pytest.approx(4.4e-12, rel=1e-6)
    assert span == pytest.approx(delays[8] - delays[0], rel=1e-12)


def test_inl_span_limits_the_fit():
    codes = np.arange(21)
    delays = 100e-12 * codes
    delays[15] += 50e-12
    inl, span, lsb = inl_and_range(codes, delays, span=1e-9)
    assert inl < 1e-16
    assert lsb == pytest.approx(100e-12, rel=1e-9)
    assert span == pytest.approx(2e-9, rel=1e-12)
    assert inl_and_range(codes, delays)[0] > 20e-12


def test_inl_span_includes_the_code_that_reaches_it():
    codes = np.arange(9)
    delays = 100e-12 * codes
    delays[4] += 10e-12
    delays[5] += 50e-12
    inl, _, lsb = inl_and_range(codes, delays, span=0.35e-9)
    assert inl == pytest.approx(4e-12, rel=1e-6)
    assert lsb == pytest.approx(102e-12, rel=1e-6)


def test_inl_rejects_bad_codes():
    with pytest.raises(MeasureError, match="code 2 appears more than once"):
        inl_and_range([0, 1, 2, 2], [0, 1e-12, 2e-12, 3e-12])
    with pytest.raises(MeasureError, match="at least 3"):
        inl_and_range([0, 1], [0, 1e-12])
    with pytest.raises(MeasureError, match="never span"):
        inl_and_range([0, 1, 2, 3], [0, 1e-12, 2e-12, 3e-12], span=1e-9)
    with pytest.raises(MeasureError, match="NaN"):
        inl_and_range([0, 1, 2, 3], [0, np.nan, 2e-12, 3e-12])
    with pytest.raises(MeasureError, match="differ in length"):
        inl_and_range([0, 1, 2, 3], [0, 1e-12, 2e-12])


# REFERENCE PHASE

def ideal_edges(fcw, offset, cycles=20, t_ref=20e-9, t_ref0=100e-9):
    period = t_ref / fcw
    count = int(cycles * fcw) + 2
    return t_ref0 + (np.arange(count) + offset) * period


def test_reference_phase_known_offset():
    edges = ideal_edges(14.55, 0.25)
    phases = reference_phase(edges, 100e-9, 20e-9, 14.55)
    assert len(phases) == 21
    assert phases == pytest.approx(np.full(21, 0.25), abs=1e-9)


def test_reference_phase_late_edge_is_larger():
    edges = ideal_edges(12.3, 0.25)
    edges[edges > 200e-9] += 0.1 * 20e-9 / 12.3
    phases = reference_phase(edges, 100e-9, 20e-9, 12.3)
    assert phases[:5] == pytest.approx(np.full(5, 0.25), abs=1e-9)
    assert phases[6:] == pytest.approx(np.full(len(phases) - 6, 0.35), abs=1e-9)


def test_reference_phase_missing_edges():
    edges = ideal_edges(16.0, 0.5)
    edges = edges[(edges < 140e-9) | (edges > 165e-9)]
    with pytest.raises(MeasureError, match="no CKV edge in reference cycle 2"):
        reference_phase(edges, 100e-9, 20e-9, 16.0)
    with pytest.raises(MeasureError, match="NaN"):
        reference_phase([1e-9, np.nan], 0.0, 20e-9, 16.0)


# PHASE ERRORS AND LOCK

def test_phase_errors_across_wrap():
    phases = np.array([0.3, 0.7, 0.1, 0.98, 0.02, 0.99, 0.01])
    errors = phase_errors(phases, settle_cycles=4)
    assert errors == pytest.approx([0.3, -0.3, 0.1, -0.02, 0.02, -0.01, 0.01], abs=1e-9)


def test_phase_errors_rejects_bad_input():
    with pytest.raises(MeasureError, match="exceeds"):
        phase_errors([0.1, 0.2], settle_cycles=10)
    with pytest.raises(MeasureError, match="not settled"):
        phase_errors(np.arange(10) / 10, settle_cycles=10)
    with pytest.raises(MeasureError, match="NaN"):
        phase_errors([0.1, np.nan, 0.1], settle_cycles=2)


@pytest.mark.parametrize("errors, count", [
    ([0.3, 0.01, -0.02, 0.0], 3),       # bad cycle early
    ([0.01, 0.02, -0.3, 0.01], 1),      # bad cycle late, negative
    ([0.01, 0.02, 0.0, 0.06], 0),       # last cycle out
    ([0.01, -0.05, 0.0, 0.04], 4),      # tolerance is inclusive
    ([0.3, 0.0, 0.2, 0.01, 0.0], 2),    # two bad cycles
])
def test_lock_cycles(errors, count):
    assert lock_cycles(errors, tolerance=0.05) == count


def test_lock_cycles_rejects_bad_input():
    with pytest.raises(MeasureError, match="NaN"):
        lock_cycles([0.0, np.nan, 0.0])
    with pytest.raises(MeasureError, match="no phase errors"):
        lock_cycles([])
