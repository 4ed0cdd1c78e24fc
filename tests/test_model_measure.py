from pathlib import Path

import numpy as np
import pytest

from funsync.measure import MeasureError
from funsync.model_measure import (dtc_gain_errors, phase_error, read_edges, settle_time, spur_dbc,
                                   tone_dbc)

CASES = Path(__file__).parent / "cases"
F_REF = 50e6


def modulated_edges(fcw, tones, duration=40e-6, start=1e-6):
    """CKV edges of fcw x 50 MHz with sinusoidal phase tones given as (frequency, peak radians)."""
    period = 1 / (fcw * F_REF)
    ideal = start + np.arange(int(duration / period)) * period
    phase = sum(peak * np.sin(2 * np.pi * frequency * ideal + 0.3) for frequency, peak in tones)
    return ideal + phase / (2 * np.pi) * period


# SPURS
def test_known_spur_level():
    # 0.02 rad peak is -40 dBc in each sideband; a factor of 2 would read -34 or -46 dBc
    edges = modulated_edges(12.004, [(0.2e6, 0.02)], duration=45e-6)
    level, frequency = spur_dbc(edges, 12.004, 0.2e6)
    assert level == pytest.approx(-40.0, abs=0.3)
    assert frequency == pytest.approx(0.2e6)


def test_worst_harmonic_either_order():
    quiet_first = modulated_edges(15.9, [(5e6, 0.002), (10e6, 0.01)], duration=10e-6)
    loud_first = modulated_edges(15.9, [(5e6, 0.01), (10e6, 0.002)], duration=10e-6)
    assert spur_dbc(quiet_first, 15.9, 5e6) == pytest.approx((-46.0, 10e6), abs=0.3)
    assert spur_dbc(loud_first, 15.9, 5e6) == pytest.approx((-46.0, 5e6), abs=0.3)


def test_phase_error_sign():
    # a late edge has a positive phase error
    edges = modulated_edges(15.7, [])
    edges[500] += 5e-12
    phase, _ = phase_error(edges, 15.7)
    assert phase[500] == pytest.approx(2 * np.pi * 5e-12 * 15.7 * F_REF, rel=0.01)


def test_clean_clock_has_no_spur():
    level, _ = spur_dbc(modulated_edges(12.01, []), 12.01, 0.5e6)
    assert level < -120


def test_short_record_fails():
    with pytest.raises(MeasureError, match="periods of the 0.2 MHz offset"):
        spur_dbc(modulated_edges(12.004, [], duration=10e-6), 12.004, 0.2e6)


def test_missing_edge_fails():
    edges = np.delete(modulated_edges(12.1, []), 300)
    with pytest.raises(MeasureError, match="missing or extra"):
        spur_dbc(edges, 12.1, 5e6)


def test_wrong_channel_fails():
    with pytest.raises(MeasureError, match="not at the channel"):
        spur_dbc(modulated_edges(15.7, []), 12.004, 5e6)


def test_tone_level_direct():
    times = np.arange(20000) * 1e-9
    assert tone_dbc(0.1 * np.cos(2 * np.pi * 1e6 * times), times, 1e6) == pytest.approx(-26.02, abs=0.05)


# EDGE FILES
def test_read_edges(tmp_path):
    path = tmp_path / "ckv.txt"
    path.write_text("# fcw 1028915 start 100.0\n100.5\n101.77\n")
    assert read_edges(path) == pytest.approx([100.5e-9, 101.77e-9])


def test_missing_edge_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_edges(tmp_path / "none.txt")


def test_garbled_edge_file_fails():
    with pytest.raises(MeasureError, match="line 3 is not a time"):
        read_edges(CASES / "model_edges_garbled.txt")


def test_edges_out_of_order_fail():
    with pytest.raises(MeasureError, match="rise strictly"):
        read_edges(CASES / "model_edges_unordered.txt")


# DTC GAIN
def loop_codes(fcw, codes_per_period, cycles=400):
    fraction = np.mod(np.arange(cycles) * fcw, 1.0)
    return np.round((1 - fraction) * codes_per_period)


def test_dtc_gain_known_error():
    lsb = 5e-12
    period = 1 / (15.7 * F_REF)
    delays = 2e-9 + lsb * np.arange(512)
    # 2% too many codes for a period reads +2%, and too few reads negative
    high = dtc_gain_errors(loop_codes(15.7, 1.02 * period / lsb), 15.7, delays)
    low = dtc_gain_errors(loop_codes(15.7, 0.98 * period / lsb), 15.7, delays)
    assert np.median(high) == pytest.approx(2.0, abs=0.2)
    assert np.median(low) == pytest.approx(-2.0, abs=0.2)


def test_dtc_gain_other_fraction():
    lsb = 6e-12
    period = 1 / (12.3 * F_REF)
    delays = 2e-9 + lsb * np.arange(512)
    errors = dtc_gain_errors(loop_codes(12.3, period / lsb), 12.3, delays)
    assert np.max(np.abs(errors)) < 0.3


def test_dtc_gain_code_outside_table_fails():
    with pytest.raises(MeasureError, match="inside the delay table"):
        dtc_gain_errors(np.full(100, 600.0), 15.7, np.arange(512) * 1e-12)


def test_settle_time():
    times = np.arange(6.0)
    assert settle_time(times, [5, 3, 0.5, 2, 0.2, 0.1]) == 4.0
    assert settle_time(times, [0.5, 0.2, 0.1, 0.1, 0.1, 0.1]) == 0.0
    assert settle_time(times, [0.5, 0.2, 0.1, 0.1, 0.1, 3]) is None
