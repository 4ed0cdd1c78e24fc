import pathlib

import pytest

from funsync import drift
from funsync.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases" / "drift"
MHZ = 1e6


def linear_ring(f0, mhz_per_v, ppm_per_c, band=8):
    """Frequencies that move linearly with supply and temperature around f0 at 27 C and 1.8 V."""
    freqs = {}
    for temp in drift.TEMPERATURES:
        for vdd in drift.SUPPLIES:
            value = f0 * MHZ + mhz_per_v * MHZ * (vdd - 1.8)
            value *= 1 + ppm_per_c * 1e-6 * (temp - 27)
            freqs[(float(temp), vdd, band, drift.FINE)] = value
    return freqs


def write(tmp_path, freqs):
    path = tmp_path / "drift_runs.txt"
    lines = [f"run {t:g} {v:g} {b} {f} {drift.CYCLES / value:.9e}" for (t, v, b, f), value in freqs.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWERS

def test_pushing_of_the_present_ring(tmp_path):
    # 708 to 848 MHz over 1.71 to 1.89 V
    freqs = drift.read_runs(write(tmp_path, linear_ring(778, 777.8, 0)))
    mhz_v, pct = drift.pushing(freqs, 27, 8)
    assert mhz_v == pytest.approx(777.8, rel=1e-6)
    assert pct == pytest.approx(777.8 * 1.8 / 778, rel=1e-6)


def test_falling_frequency_gives_negative_pushing():
    mhz_v, pct = drift.pushing(linear_ring(800, -120, 0), 27, 8)
    assert mhz_v == pytest.approx(-120)
    assert pct == pytest.approx(-0.27)


def test_temperature_drift():
    ppm, spread = drift.drift(linear_ring(800, 0, -500), 1.8, 8)
    assert ppm == pytest.approx(-500)
    # 800 MHz x 500 ppm/C x 165 C
    assert spread == pytest.approx(66)


def test_figures_for_both_bands():
    freqs = linear_ring(780, 780, 0, band=8)
    freqs.update(linear_ring(800, 80, 100, band=6))
    values = drift.figures(freqs, 6)
    assert values["band_800"] == 6
    assert values["push_pct"] == pytest.approx(1.8)
    assert values["b800_f_mhz"] == pytest.approx(800)
    assert values["b800_push_pct"] == pytest.approx(0.18)
    assert values["b800_drift_ppm_c"] == pytest.approx(100)
    assert values["drift_ppm_c"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("hot_first", [False, True])
def test_worst_pushing_over_temperature(hot_first):
    freqs = linear_ring(800, 100, 0)
    steep, gentle = (125.0, -40.0) if hot_first else (-40.0, 125.0)
    for vdd in drift.SUPPLIES:
        freqs[(steep, vdd, 8, drift.FINE)] = 800 * MHZ - 400 * MHZ * (vdd - 1.8)
        freqs[(gentle, vdd, 8, drift.FINE)] = 800 * MHZ + 200 * MHZ * (vdd - 1.8)
    values = drift.figures(freqs, 8)
    assert values["push_worst_pct"] == pytest.approx(-0.9)
    assert values["push_pct"] == pytest.approx(0.225)


def test_band_near_800_mhz():
    # periods linear in band: 1.25 ns at band 8 and 2.05 ns at band 24, 0.05 ns a band
    assert drift.nearest_band(1 / 1.25e-9, 1 / 2.05e-9) == 8
    assert drift.nearest_band(1 / 1.15e-9, 1 / 1.95e-9) == 10
    assert drift.nearest_band(1 / 1.5e-9, 1 / 2.3e-9) == 3


def test_control_sets_code_and_supply():
    lines = drift.control([(125, 1.71, 8, 128, 3e-11, 3e-8)])
    assert "option temp = 125" in lines
    assert "alter vdco dc = 1.71" in lines
    # band 8 drives BAND3 high through its inverter, fine 128 drives FINE7
    assert "alter vb3 dc = 0.0000" in lines and "alter vb2 dc = 1.7100" in lines
    assert "alter vf7 dc = 0.0000" in lines and "alter vf6 dc = 1.7100" in lines


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        drift.read_runs(tmp_path / "none.txt")


def test_garbled_line():
    with pytest.raises(MeasureError, match="garbled.txt:2"):
        drift.read_runs(CASES / "garbled.txt")


def test_failed_measure():
    with pytest.raises(MeasureError, match="did not run"):
        drift.read_runs(CASES / "failed_measure.txt")


def test_empty_file():
    with pytest.raises(MeasureError, match="no runs"):
        drift.read_runs(CASES / "empty.txt")


def test_missing_condition():
    freqs = linear_ring(800, 100, 0)
    del freqs[(125.0, 1.89, 8, drift.FINE)]
    with pytest.raises(MeasureError, match="125 C, 1.89 V"):
        drift.figures(freqs, 8)


def test_band_order_checked():
    with pytest.raises(MeasureError, match="not slower"):
        drift.nearest_band(500e6, 800e6)


# HOLD AT A FIXED CODE

def write_hold(tmp_path, durations):
    path = tmp_path / "drift_hold.txt"
    path.write_text("".join(f"hold 1 134 {start:.4e} {duration:.9e}\n" for start, duration in durations.items()))
    return path


def hold_windows(settled=800e6, start=801e6, early=None):
    """Frequencies of the hold windows: start at cycle 12, settled from 50 ns, early at 50 ns if given."""
    windows = {0.0: start}
    windows.update({time: settled for time in drift.HOLD_TIMES})
    if early is not None:
        windows[drift.HOLD_TIMES[0]] = early
    return {time: drift.HOLD_CYCLES / frequency for time, frequency in windows.items()}


def test_hold_known_answer(tmp_path):
    # 0.25% slow at the start, 0.01% fast at 50 ns, settled after
    windows = drift.read_hold(write_hold(tmp_path, hold_windows(800e6, 798e6, 800.08e6)))
    settled, start = drift.hold_figures(windows)
    assert settled == pytest.approx(0.01, rel=1e-6)
    assert start == pytest.approx(100 * (800 / 798 - 1), rel=1e-6)


@pytest.mark.parametrize("early", [799.6e6, 800.4e6])
def test_hold_drift_either_way(tmp_path, early):
    windows = drift.read_hold(write_hold(tmp_path, hold_windows(800e6, 800e6, early)))
    settled, _ = drift.hold_figures(windows)
    assert settled == pytest.approx(0.05, rel=1e-6)


def test_hold_order_free(tmp_path):
    durations = hold_windows(800e6, 798e6, 800.08e6)
    backwards = dict(reversed(list(durations.items())))
    assert drift.hold_figures(drift.read_hold(write_hold(tmp_path, backwards))) == pytest.approx(
        drift.hold_figures(drift.read_hold(write_hold(tmp_path, durations))))


def test_hold_garbled():
    with pytest.raises(MeasureError, match="hold_garbled.txt:4"):
        drift.read_hold(CASES / "hold_garbled.txt")


def test_hold_missing_window():
    with pytest.raises(MeasureError, match="expected hold windows"):
        drift.read_hold(CASES / "hold_missing_window.txt")


def test_hold_failed_measure():
    with pytest.raises(MeasureError, match="from 500 ns was not read"):
        drift.read_hold(CASES / "hold_failed_measure.txt")


def test_hold_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read the hold file"):
        drift.read_hold(tmp_path / "none.txt")
