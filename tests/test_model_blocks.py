import pathlib
import re

import numpy as np
import pytest

from funsync.model_bench import table_faults
from funsync.model_blocks import LINE_STEP, PUSH_STEP, code_edges, dco_settings, dco_table, line_start, tdc_edges
from funsync.spice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases" / "model_sweeps"

EDGES = np.array([210.0, 250.0, 275.0, 315.0, 340.0, 376.0, 406.0, 442.0]) * 1e-12


def line_sweep(edges, first=150e-12, step=5e-12, cycles=80):
    delays = first + step * np.arange(cycles)
    return delays, np.sum(delays[:, None] >= edges[None, :], axis=1)


# CODE EDGES
def test_code_edges_known():
    delays, readings = line_sweep(EDGES)
    assert code_edges(delays, readings) == pytest.approx(EDGES, abs=3e-12)


def test_code_edges_bubble_moves_one_step():
    delays, readings = line_sweep(EDGES)
    readings[30] = readings[30] - 1
    assert np.max(np.abs(code_edges(delays, readings) - EDGES)) <= 5e-12 + 3e-12


def test_code_edges_short_sweep_fails():
    delays, readings = line_sweep(EDGES, cycles=40)
    with pytest.raises(SimulationError, match="does not cross code"):
        code_edges(delays, readings)


def gate_rows(setup, offset, edges, first=93e-12, step=20e-12, cycles=11, t_ckv=1.25e-9):
    rows = []
    for k in range(cycles):
        x = first + k * step
        taken = x if x >= setup else x + t_ckv
        rows.append((x, taken, taken - offset, np.sum(taken >= edges), 243e-12))
    return np.array(rows)


def line_and_gate():
    # the line is timed at the TDC pins, 167 ps after the CKV edge that the gate passes
    delays, readings = line_sweep(EDGES + 167e-12, first=300e-12)
    return delays, readings, gate_rows(152e-12, -167e-12, EDGES)


def distance_to_edges(rows, k):
    return np.min(np.abs(rows[k, 2] - (EDGES + 167e-12)))


def test_tdc_edges_setup_and_offset():
    delays, readings, rows = line_and_gate()
    setup, edges, ckr, misses, offset_misses = tdc_edges(delays, readings, rows)
    assert setup == pytest.approx(152e-12, abs=10e-12)
    assert edges == pytest.approx(EDGES, abs=3e-12)
    assert ckr == pytest.approx(243e-12)
    assert len(misses) == 0
    assert len(offset_misses) == 0


def test_tdc_edges_reading_off_far_from_edges():
    delays, readings, rows = line_and_gate()
    # 233 ps after FREF_DLY is 400 ps at the pins, 17 ps from the nearest edge
    k = 7
    assert distance_to_edges(rows, k) > 2 * LINE_STEP
    rows[k, 3] += 1
    _, _, _, misses, offset_misses = tdc_edges(delays, readings, rows)
    assert list(misses) == [k]
    assert list(offset_misses) == [k]


def test_tdc_edges_reading_off_near_an_edge():
    delays, readings, rows = line_and_gate()
    # 213 ps after FREF_DLY is 380 ps at the pins, 3 ps past the first edge
    k = 6
    assert distance_to_edges(rows, k) < LINE_STEP
    assert rows[k, 3] == 1
    rows[k, 3] = 0
    _, _, _, misses, offset_misses = tdc_edges(delays, readings, rows)
    assert len(misses) == 0
    assert list(offset_misses) == [k]

    # two codes off is a miss, near an edge or not
    rows[k, 3] = 2
    _, _, _, misses, _ = tdc_edges(delays, readings, rows)
    assert list(misses) == [k]


def test_tdc_edges_late_decision():
    # the first cycle past the setup reaches the pins 140 ps late and reads code 3 there, as at slow
    delays, readings, rows = line_and_gate()
    late = int(np.flatnonzero(rows[:, 1] == rows[:, 0])[0])
    rows[late, 2] += 140e-12
    rows[late, 3] = 3
    assert distance_to_edges(rows, late) > LINE_STEP
    _, edges, _, misses, offset_misses = tdc_edges(delays, readings, rows)
    assert edges == pytest.approx(EDGES, abs=3e-12)
    assert len(misses) == 0
    assert list(offset_misses) == [late]


def test_tdc_edges_two_misses_fail_the_table():
    delays, readings, rows = line_and_gate()
    rows[7, 3] += 1
    _, _, _, misses, _ = tdc_edges(delays, readings, rows)
    assert table_faults(0.0, len(misses), len(rows)) == []
    rows[10, 3] -= 1
    _, _, _, misses, _ = tdc_edges(delays, readings, rows)
    assert list(misses) == [7, 10]
    faults = table_faults(0.0, len(misses), len(rows))
    assert len(faults) == 1 and "miss 2 of 11" in faults[0]


def test_tdc_edges_slow_sweeps():
    # the gate and line sweeps of the slow corner (schematic); the row at 222 ps decided late
    gate = [(82, 1332, 1561, 8), (102, 1352, 1582, 8), (122, 1372, 1601, 8), (142, 1392, 1621, 8),
            (162, 1412, 1642, 8), (182, 1432, 1662, 8), (202, 1452, 1681, 8), (222, 222, 596, 3),
            (242, 242, 478, 0), (262, 262, 487, 0), (282, 282, 507, 0)]
    rows = np.array([(a * 1e-12, b * 1e-12, c * 1e-12, n, 323e-12) for a, b, c, n in gate])
    counts = [8, 10, 5, 8, 6, 8, 6, 8, 9]
    readings = np.repeat(np.arange(9), counts)
    delays = (466 + 6 * np.arange(len(readings))) * 1e-12
    _, edges, _, misses, offset_misses = tdc_edges(delays, readings, rows)
    assert edges[0] == pytest.approx(286e-12, abs=1e-12)
    assert len(misses) == 0
    assert list(offset_misses) == [7]


def logged_sweeps(name):
    text = (CASES / name).read_text()
    gate = re.search(r"^snapshot gate \(first, taken, at the TDC pins, reading, CKR\) ps: (.+)$", text, re.M)
    line = re.search(r"^tdc line \(delay ps:reading\): (.+)$", text, re.M)
    assert gate and line, f"{name}: a sweep line is missing"
    rows = np.array([[float(value) for value in item.split("/")] for item in gate.group(1).split()])
    assert rows.shape == (11, 5)
    rows[:, [0, 1, 2, 4]] *= 1e-12
    pairs = np.array([[float(value) for value in item.split(":")] for item in line.group(1).split()])
    assert pairs.shape == (68, 2)
    return pairs[:, 0] * 1e-12, pairs[:, 1].astype(int), rows


def test_tdc_edges_logged_sample_3():
    # tt sample 3 (schematic): the row at 162 ps decided late and the one at 242 ps sits 1 ps
    # from an edge at the pins, so the offset misses both and the pins miss none
    delays, readings, rows = logged_sweeps("tt_sample_3.log")
    _, _, _, misses, offset_misses = tdc_edges(delays, readings, rows)
    assert len(misses) == 0
    assert list(rows[offset_misses, 0] * 1e12) == pytest.approx([162, 242])
    assert table_faults(0.0, len(misses), len(rows)) == []


def test_tdc_edges_logged_sample_2():
    # tt sample 2 (schematic), where the two decks drew different TDC mismatch: at the pins the
    # gate reads a code high 10 to 21 ps below the line edges, and the table fails
    delays, readings, rows = logged_sweeps("tt_sample_2.log")
    _, _, _, misses, offset_misses = tdc_edges(delays, readings, rows)
    assert list(rows[misses, 0] * 1e12) == pytest.approx([222, 242, 282])
    assert list(rows[offset_misses, 0] * 1e12) == pytest.approx([222, 242, 262, 282])
    assert len(table_faults(0.0, len(misses), len(rows))) == 1


def test_tdc_edges_logged_sample_2_tdc_first():
    # the same sample with the TDC first in both decks: the row at 183 ps decided late
    delays, readings, rows = logged_sweeps("tt_sample_2_tdc_first.log")
    _, _, _, misses, offset_misses = tdc_edges(delays, readings, rows)
    assert len(misses) == 0
    assert list(rows[offset_misses, 0] * 1e12) == pytest.approx([183])
    assert table_faults(0.0, len(misses), len(rows)) == []


def test_tdc_edges_offset_sign():
    # a wrong sign on the offset would put every edge 334 ps off and miss the gate readings
    delays, readings, rows = line_and_gate()
    _, edges, _, _, _ = tdc_edges(delays, readings, rows)
    assert np.all(edges < 500e-12)


def test_tdc_edges_without_setup_crossing_fails():
    delays, readings = line_sweep(EDGES + 167e-12, first=300e-12)
    with pytest.raises(SimulationError, match="did not cross the gate setup"):
        tdc_edges(delays, readings, gate_rows(152e-12, -167e-12, EDGES, first=200e-12))


def test_line_start_below_first_code():
    rows = gate_rows(152e-12, -167e-12, EDGES)
    # the highest gate cycle that reads 0 is 193 ps after FREF_DLY, 360 ps at the pins
    assert line_start(rows) == pytest.approx(360e-12 - 40e-12)
    assert line_start(rows) < EDGES[0] + 167e-12


def test_line_start_without_zero_reading():
    rows = gate_rows(152e-12, -167e-12, EDGES - 60e-12)
    passed = rows[:, 1] - rows[:, 0] <= 1e-12
    assert line_start(rows) == pytest.approx(rows[passed, 2].min() - 150e-12)


# DCO TABLE
def survey(base=0.9e-9, band_unit=40e-12, fine_unit=0.6e-12, curve=0.0, pushing=0.6e9, supply=1.8):
    def period(band, fine):
        added = band * band_unit + fine * fine_unit
        return base + added + curve * added**2 / base
    frequencies = [1 / period(band, fine) for band, fine in dco_settings()]
    centre = frequencies[-1]
    frequencies += [centre - pushing * PUSH_STEP * supply, centre + pushing * PUSH_STEP * supply]
    return frequencies, period


def test_dco_table_additive():
    frequencies, period = survey()
    table, misfit, pushing = dco_table(frequencies, 1.8)
    assert table[13, 77] == pytest.approx(period(13, 77), rel=1e-9)
    assert abs(misfit) < 1e-9
    assert pushing == pytest.approx(0.6e9, rel=1e-6)


def test_dco_table_curve():
    frequencies, period = survey(curve=0.05)
    table, misfit, _ = dco_table(frequencies, 1.8)
    # the curve is fitted at (31, 255) and checked at (16, 128)
    assert table[31, 255] == pytest.approx(period(31, 255), rel=1e-6)
    assert abs(misfit) < 0.01
    _, plain_misfit, _ = dco_table(survey()[0], 1.8)
    assert abs(plain_misfit) < 1e-9


def test_dco_table_thermometer_units_equal():
    # the upper fine bits read 1, 2, 4 and 8 units with a 2% scatter, the lower ones weigh 0.5,
    # 2.1, 4.2 and 8.4 gates, and a unit is the lower bits plus 2 gates
    gate, unit = 0.25e-12, 17.2 * 0.25e-12
    weights = [0.5 * gate, 2.1 * gate, 4.2 * gate, 8.4 * gate, 1.02 * unit, 1.98 * unit, 4.04 * unit, 7.96 * unit]
    base = 1.2e-9

    def period(band, fine):
        return base + band * 40e-12 + sum(weight for bit, weight in enumerate(weights) if fine >> bit & 1)
    frequencies = [1 / period(band, fine) for band, fine in dco_settings()]
    frequencies += [frequencies[-1] * 0.99, frequencies[-1] * 1.01]
    table, _, _ = dco_table(frequencies, 1.8)
    steps = np.diff(table[8])
    carries = steps[15::16]
    assert np.allclose(carries, carries[0])
    assert carries[0] == pytest.approx(unit - 15.2 * gate, rel=0.01)
    assert np.all(steps > 0)


def test_dco_table_bit_that_speeds_up_fails():
    frequencies, _ = survey()
    frequencies[3] = frequencies[0] * 1.01
    with pytest.raises(SimulationError, match="does not slow the ring"):
        dco_table(frequencies, 1.8)


def test_dco_table_wrong_count_fails():
    frequencies, _ = survey()
    with pytest.raises(SimulationError, match="expected"):
        dco_table(frequencies[:-1], 1.8)
