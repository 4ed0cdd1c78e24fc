import numpy as np
import pytest

from funsync import dtc_post, dtc_table
from funsync.measure import MeasureError, read_wrdata

VDD = 1.8
ZERO_CODE = 2.0e-9
UNIT = 4e-12
DEFICIT = 2e-12


# SYNTHETIC DTC

def known_table(deficit=DEFICIT, cell_one=0.0, last_step=0.0):
    """Exact delays of a DTC whose fine bits lose a fixed deficit when the rest of the bank is clear."""
    codes = np.arange(dtc_table.CODES)
    units = codes // dtc_table.COARSE_STEP
    fine = codes % dtc_table.COARSE_STEP
    bank = fine * UNIT - deficit * (fine > 0)
    bank = bank + cell_one * (units > 0) * (fine >= 16)
    coarse = units * dtc_table.COARSE_STEP * UNIT * (1 + 0.01 * np.sin(units))
    coarse = coarse - last_step * (units == dtc_table.COARSE_UNITS)
    return ZERO_CODE + coarse + bank


def measure(table, codes=None):
    codes = [dtc_post.FULL_CODE] + dtc_table.SCHEDULE if codes is None else codes
    return {code: table[code] for code in codes}


def ramp(points, t, start, end, width=100e-12):
    points += [(t - width / 2, start), (t + width / 2, end)]


def write_wave(path, table, swap_bits=None, drop=(), stop_edges=None):
    codes = [dtc_post.FULL_CODE, dtc_post.FULL_CODE] + dtc_table.SCHEDULE
    edges = dtc_post.FULL_EDGE + dtc_post.PERIOD * (np.arange(len(codes)) - 1)
    wires = list(range(dtc_post.BITS))
    if swap_bits:
        first, second = swap_bits
        wires[first], wires[second] = second, first
    ref, out = [(0.0, VDD)], [(0.0, 0.0)]
    bits = [[(0.0, VDD)] for _ in range(dtc_post.BITS)]
    for index, (edge, code) in enumerate(zip(edges, codes)):
        ramp(ref, edge, VDD, 0.0)
        ramp(ref, edge + dtc_post.PERIOD / 2, 0.0, VDD)
        if index not in drop:
            ramp(out, edge + table[code], 0.0, VDD, 40e-12)
            ramp(out, edge + dtc_post.PERIOD / 2 + table[code], VDD, 0.0, 40e-12)
        if index:
            for points, bit in zip(bits, wires):
                old = VDD * ((codes[index - 1] >> bit) & 1)
                new = VDD * ((code >> bit) & 1)
                if old != new:
                    ramp(points, edge - dtc_post.PERIOD / 2, old, new)
    end = edges[-1] + dtc_post.PERIOD if stop_edges is None else edges[stop_edges]
    signals = [np.array(points + [(end, points[-1][1])]) for points in [ref, out] + bits]
    time = np.unique(np.concatenate([signal[:, 0] for signal in signals]))
    time = time[time <= end]
    columns = [time] + [np.interp(time, signal[:, 0], signal[:, 1]) for signal in signals]
    columns += [np.full_like(time, VDD), np.full_like(time, -0.1e-3)]
    with open(path, "w") as handle:
        handle.write(" ".join(dtc_post.COLUMNS) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    return path


# KNOWN ANSWERS

@pytest.mark.parametrize("deficit", [0.0, DEFICIT])
def test_unit_steps_rebuild_the_table(deficit):
    table = known_table(deficit, last_step=7e-12)
    rebuilt = dtc_table.reconstruct(measure(table))
    assert len(rebuilt) == 512
    assert np.max(np.abs(rebuilt - table)) < 1e-16


def test_first_codes_take_the_bank_measured_with_cell_one_on():
    table = known_table(cell_one=1.5e-12)
    miss = dtc_table.reconstruct(measure(table)) - table
    assert np.max(np.abs(miss[32:])) < 1e-16
    assert miss[:32] == pytest.approx([1.5e-12 * (fine >= 16) for fine in range(32)], abs=1e-16)


def test_bits_alone_would_miss_the_bank():
    # Summing the five bits measured alone loses the deficit four times over at code 63
    table = known_table()
    alone = sum(table[32 + (1 << bit)] - table[32] for bit in range(dtc_table.FINE_BITS))
    assert table[32] + alone - table[63] == pytest.approx(-4 * DEFICIT, abs=1e-16)
    assert dtc_table.reconstruct(measure(table))[63] == pytest.approx(table[63], abs=1e-16)


def test_figures_of_a_linear_dtc():
    table = ZERO_CODE + UNIT * np.arange(dtc_table.CODES)
    result = dtc_table.figures(dtc_table.reconstruct(measure(table)), measure(table))
    assert result["zero_code_ns"] == pytest.approx(2.0, abs=1e-9)
    assert result["lsb_ps"] == pytest.approx(4.0, abs=1e-6)
    assert result["range_ns"] == pytest.approx(511 * 4e-3, abs=1e-9)
    assert result["inl_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["superposition_ps"] == pytest.approx(0.0, abs=1e-6)


def test_full_code_is_a_check():
    table = known_table()
    measured = measure(table)
    measured[dtc_post.FULL_CODE] += 3e-12
    code, miss = dtc_table.check_superposition(dtc_table.reconstruct(measured), measured)
    assert (code, miss) == (dtc_post.FULL_CODE, pytest.approx(-3e-12, abs=1e-16))


@pytest.mark.parametrize("first, second", [(85, 131), (131, 85)])
def test_worst_miss_in_both_orders(first, second):
    table = known_table()
    measured = measure(table)
    measured[first] += 1.2e-12
    measured[second] -= 2.5e-12
    result = dtc_table.figures(dtc_table.reconstruct(measured), measured)
    assert result["superposition_code"] == second
    assert result["superposition_ps"] == pytest.approx(2.5, abs=1e-6)


# BAD MEASUREMENTS

@pytest.mark.parametrize("low, high", [(40, 48), (33, 34), (47, 55), (61, 62)])
def test_swapped_fine_bits_fail(low, high):
    measured = measure(known_table())
    measured[low], measured[high] = measured[high], measured[low]
    with pytest.raises(MeasureError, match="cleared from the whole bank, more than 0.75"):
        dtc_table.reconstruct(measured)


def test_unchecked_table_takes_bits_apart():
    # at the crossings the two steps of a fine bit lie further apart than a swap would put them
    measured = measure(known_table())
    measured[40], measured[48] = measured[48], measured[40]
    table = dtc_table.reconstruct(measured, checked=False)
    assert table.shape == (dtc_table.CODES,)
    assert np.all(np.isfinite(table))


@pytest.mark.parametrize("low, high", [(3, 4), (0, 1)])
def test_bits_swapped_in_both_sets_miss_the_checks(low, high):
    measured = measure(known_table())
    for base in (32, 63):
        sign = 1 if base == 32 else -1
        first, second = base + sign * (1 << low), base + sign * (1 << high)
        measured[first], measured[second] = measured[second], measured[first]
    with pytest.raises(MeasureError, match="more than 0.75 of the"):
        dtc_table.check_superposition(dtc_table.reconstruct(measured), measured)


def test_msb_as_weak_as_the_bit_below_is_tabled():
    # A fine MSB built from 8 units must reach the model as it is
    table = known_table()
    codes = np.arange(dtc_table.CODES)
    table = table - 8 * UNIT * ((codes % dtc_table.COARSE_STEP) >= 16)
    rebuilt = dtc_table.reconstruct(measure(table))
    assert np.max(np.abs(rebuilt - table)) < 1e-16
    assert rebuilt[16] - rebuilt[15] == pytest.approx(-7 * UNIT, abs=1e-16)


def test_gross_miss_fails():
    measured = measure(known_table())
    measured[108] += 6e-12
    with pytest.raises(MeasureError, match="miss code 108 by -6.00 ps"):
        dtc_table.check_superposition(dtc_table.reconstruct(measured), measured)


def test_no_check_code_fails():
    table = known_table()
    measured = measure(table, dtc_table.UNIT_CODES)
    with pytest.raises(MeasureError, match="no mixed code"):
        dtc_table.check_superposition(dtc_table.reconstruct(measured), measured)


def test_missing_code_fails():
    measured = measure(known_table())
    del measured[64]
    with pytest.raises(MeasureError, match="no delay measured for code 64"):
        dtc_table.reconstruct(measured)


@pytest.mark.parametrize("value, message", [(float("nan"), "outside"), ("2e-9 s", "not a number"),
                                            (-1e-12, "outside"), (None, "not a number")])
def test_garbled_delay_fails(value, message):
    measured = measure(known_table())
    measured[33] = value
    with pytest.raises(MeasureError, match=message):
        dtc_table.reconstruct(measured)


def test_shrinking_coarse_step_fails():
    measured = measure(known_table())
    measured[224] = measured[192]
    with pytest.raises(MeasureError, match="coarse unit 7 adds 0.00 ps"):
        dtc_table.reconstruct(measured)


# WAVE FILES

def test_wave_gives_every_scheduled_delay(tmp_path):
    table = known_table()
    measured = dtc_table.measure_wave(read_wrdata(str(write_wave(tmp_path / "wave.txt", table))))
    assert sorted(measured) == sorted(dtc_table.SCHEDULE + [dtc_post.FULL_CODE])
    assert max(abs(measured[code] - table[code]) for code in measured) < 1e-15


def test_swapped_code_wires_fail(tmp_path):
    data = read_wrdata(str(write_wave(tmp_path / "wave.txt", known_table(), swap_bits=(3, 4))))
    with pytest.raises(MeasureError, match="edge 2 reads 11, the run applies 19"):
        dtc_table.measure_wave(data)


def test_truncated_wave_fails(tmp_path):
    data = read_wrdata(str(write_wave(tmp_path / "wave.txt", known_table(), stop_edges=20)))
    with pytest.raises(MeasureError, match="whole reference periods"):
        dtc_table.measure_wave(data)


def test_missing_output_edge_fails(tmp_path):
    data = read_wrdata(str(write_wave(tmp_path / "wave.txt", known_table(), drop=(12,))))
    with pytest.raises(MeasureError, match="no FREF_DLY rising edge"):
        dtc_table.measure_wave(data)


# TABLE FILE

def test_table_file_round_trip(tmp_path):
    table = known_table()
    dtc_table.write_table(tmp_path / dtc_table.TABLE_FILE, table)
    assert dtc_table.read_table(tmp_path / dtc_table.TABLE_FILE) == pytest.approx(list(table), abs=1e-15)


def test_garbled_table_file_fails():
    with pytest.raises(MeasureError, match="line 4 is not numeric"):
        dtc_table.read_table("tests/cases/dtc_table_garbled.txt")


def test_short_table_file_fails(tmp_path):
    dtc_table.write_table(tmp_path / "short.txt", known_table()[:300])
    with pytest.raises(MeasureError, match="codes must run from 0 to 511"):
        dtc_table.read_table(tmp_path / "short.txt")
