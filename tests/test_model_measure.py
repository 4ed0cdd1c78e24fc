from pathlib import Path

import numpy as np
import pytest

from funsync.measure import MeasureError
from funsync.model_measure import (dtc_gain_errors, phase_error, read_edges, settle_time, spur_levels,
                                   spur_search, table_k_ref, tone_dbc)

CASES = Path(__file__).parent / "cases"
F_REF = 50e6


def modulated_edges(fcw, tones, duration=40e-6, start=1e-6, noise=0.0, seed=1):
    """CKV edges of fcw x 50 MHz with sinusoidal phase tones given as (frequency, peak radians), and
    white phase noise of the given rms radians."""
    period = 1 / (fcw * F_REF)
    ideal = start + np.arange(int(duration / period)) * period
    phase = sum(peak * np.sin(2 * np.pi * frequency * ideal + 0.3) for frequency, peak in tones)
    phase = phase + np.random.default_rng(seed).normal(0.0, noise, len(ideal))
    return ideal + phase / (2 * np.pi) * period


def spur_dbc(edges, fcw, offset):
    """Worst harmonic of offset as (dBc, frequency)."""
    frequency, level = max(spur_levels(edges, fcw, offset), key=lambda item: item[1])
    return level, frequency


def peak(dbc):
    return 2 * 10 ** (dbc / 20)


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


def test_line_between_harmonics():
    # 3 MHz lies between the 2 MHz offset's harmonics, where the harmonic reading sees nothing
    edges = modulated_edges(12.04, [(3e6, peak(-31))], duration=500e-6, noise=0.003)
    result = spur_search([(edges, 12.04)])
    assert result["level"] == pytest.approx(-31.0, abs=0.5)
    assert result["frequency"] == pytest.approx(3e6, abs=2e3)
    assert result["low"] == pytest.approx(10e3)
    assert spur_dbc(edges, 12.04, 2e6)[0] < -60


def test_worse_line_either_order():
    low_first = modulated_edges(15.9, [(1.3e6, peak(-40)), (7.7e6, peak(-50))], duration=500e-6, noise=0.003)
    high_first = modulated_edges(15.9, [(1.3e6, peak(-50)), (7.7e6, peak(-40))], duration=500e-6, noise=0.003)
    first = spur_search([(low_first, 15.9)])
    second = spur_search([(high_first, 15.9)])
    assert (first["level"], first["frequency"]) == pytest.approx((-40.0, 1.3e6), abs=0.5)
    assert (second["level"], second["frequency"]) == pytest.approx((-40.0, 7.7e6), abs=0.5)
    assert [round(frequency / 1e5) for frequency, _ in first["lines"]] == [13, 77]
    assert [round(frequency / 1e5) for frequency, _ in second["lines"]] == [77, 13]


def test_noise_reads_below_a_planted_line():
    quiet = spur_search([(modulated_edges(12.01, [], duration=500e-6, noise=0.003), 12.01)])
    planted = spur_search([(modulated_edges(12.01, [(0.8e6, peak(-60))], duration=500e-6, noise=0.003), 12.01)])
    assert quiet["frequency"] is None and quiet["lines"] == []
    assert quiet["level"] == quiet["threshold"]
    assert quiet["level"] < -60
    assert planted["level"] == pytest.approx(-60.0, abs=0.5)


def test_leakage_is_no_line():
    # a strong tone below the search and a strong line inside it leave nothing else standing
    edges = modulated_edges(15.3, [(2e3, 0.5), (1e6, peak(-20))], duration=500e-6, noise=0.003)
    result = spur_search([(edges, 15.3)])
    assert [round(frequency / 1e3) for frequency, _ in result["lines"]] == [1000]


def test_low_line_and_short_record():
    edges = modulated_edges(12.3, [(15e3, peak(-50))], duration=500e-6, noise=0.001)
    assert spur_search([(edges, 12.3)])["frequency"] == pytest.approx(15e3, abs=0.5e3)
    # 50 us resolves lines only from 5/T, 100 kHz
    short = spur_search([(modulated_edges(12.3, [], duration=50e-6, noise=0.001), 12.3)])
    assert short["low"] == pytest.approx(100e3, rel=0.01)


def test_line_must_stand_in_every_record():
    records = [(modulated_edges(12.2, [(2.1e6, peak(-45))], duration=300e-6, noise=0.003, seed=seed), 12.2)
               for seed in (1, 2, 3)]
    loud = modulated_edges(12.2, [(2.1e6, peak(-45)), (4.4e6, peak(-30))], duration=300e-6, noise=0.003, seed=4)
    result = spur_search(records[:2] + [(loud, 12.2)])
    assert (result["level"], result["frequency"]) == pytest.approx((-45.0, 2.1e6), abs=0.5)
    assert spur_search([(loud, 12.2)] + records[:2])["frequency"] == pytest.approx(2.1e6, abs=2e3)


def test_spur_search_bad_input_fails():
    with pytest.raises(MeasureError, match="no records"):
        spur_search([])
    edges = modulated_edges(12.04, [], duration=100e-6)
    edges[1000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        spur_search([(edges, 12.04)])
    with pytest.raises(MeasureError, match="missing or extra"):
        spur_search([(np.delete(modulated_edges(12.04, [], duration=100e-6), 500), 12.04)])
    with pytest.raises(MeasureError, match="resolves nothing"):
        spur_search([(modulated_edges(12.04, [], duration=0.1e-6), 12.04)])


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


def test_table_k_ref():
    # a linear 5 ps table: 20 ns over 5 ps is 4000 codes a reference period on any channel
    delays = 1e-9 + np.arange(512) * 5e-12
    assert table_k_ref(delays, 15.99) == pytest.approx(4000, rel=1e-9)
    assert table_k_ref(delays, 13.02) == pytest.approx(4000, rel=1e-9)


def test_table_k_ref_short_table():
    with pytest.raises(MeasureError):
        table_k_ref(np.arange(100) * 5e-12, 12.0)
    with pytest.raises(MeasureError):
        table_k_ref(np.arange(512) * 1e-9, 12.0)


def test_table_k_ref_code_stepping_back():
    # one code 2 ps below its neighbour, as mismatch can leave it, moves the fitted slope very little
    delays = 1e-9 + np.arange(512) * 5e-12
    delays[160] -= 7e-12
    assert table_k_ref(delays, 15.99) == pytest.approx(4000, rel=2e-3)
