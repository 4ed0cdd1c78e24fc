import pathlib

import numpy as np
import pytest

from funsync import logic_bench
from funsync.logic_bench import (K_REF_RESET, RETIME_HIGH, STORED, STORED_WAIT_US, T_REF, band_steps, dco_with_gain,
                                 dtc_step, mean_gain, parse_case, ramp_arguments, read_tables, retime_lock, scale_dtc,
                                 step_word, stored_values, supply_slew, variant_tables)
from funsync.spice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"


def linear_tables():
    """DCO of 1100 MHz less 22 MHz a band and 0.4 MHz a FINE code, DTC of 2 ns plus 5 ps a code."""
    band, fine = np.meshgrid(np.arange(32), np.arange(256), indexing="ij")
    periods = 1e3 / (1100.0 - 22.0 * band - 0.4 * fine)
    codes = np.arange(512)
    delays = np.column_stack([2.0 + 0.005 * codes, 2.1 + 0.005 * codes])
    return periods, delays


# CASE LOGS
def test_parse_case_pass():
    count, misses = parse_case("cold_15.7", (CASES / "logic_case_pass.log").read_text())
    assert count == 0 and misses == []


def test_parse_case_counts_checks_and_assertions():
    count, misses = parse_case("gear_change", (CASES / "logic_case_fail.log").read_text())
    assert count == 2
    assert misses[0] == "FINE does not step at a gear change"
    assert misses[1].startswith("4120.500 ns: FINE averaged")


def test_parse_case_truncated_fails():
    with pytest.raises(SimulationError, match="did not reach its end"):
        parse_case("cold_15.7", (CASES / "logic_case_truncated.log").read_text())


def test_parse_case_other_name_fails():
    with pytest.raises(SimulationError, match="did not reach its end"):
        parse_case("slip", (CASES / "logic_case_pass.log").read_text())


def test_parse_case_count_mismatch_fails():
    text = (CASES / "logic_case_fail.log").read_text().replace("checks_failed = 1", "checks_failed = 0")
    with pytest.raises(SimulationError, match="1 failures counted but 2 lines"):
        parse_case("gear_change", text)


# TABLES
def test_read_tables_garbled_fails():
    with pytest.raises(SimulationError, match="unreadable table|codes, 512 expected"):
        read_tables(CASES / "logic_garbled")


def test_read_tables_missing_fails(tmp_path):
    with pytest.raises(SimulationError, match="tables missing"):
        read_tables(tmp_path)


def test_dco_with_gain_about_the_middle():
    periods, _ = linear_tables()
    scaled = dco_with_gain(periods, 0.8e6)
    assert scaled[:, 128] == pytest.approx(periods[:, 128])
    assert 1e3 / scaled[10, 100] - 1e3 / scaled[10, 101] == pytest.approx(0.8, rel=1e-6)
    assert mean_gain(scaled) == pytest.approx(np.full(32, 0.8e6), rel=1e-6)


def test_scale_dtc_keeps_code_zero():
    _, delays = linear_tables()
    scaled = scale_dtc(delays, 0.5)
    assert scaled[0] == pytest.approx(delays[0])
    assert dtc_step(scaled) == pytest.approx(0.0025)
    assert scaled[511, 1] - scaled[0, 1] == pytest.approx(0.5 * 511 * 0.005)


def test_variant_gain_off_reset(tmp_path):
    periods, delays = linear_tables()
    variant_tables(periods, delays, "setup 0.15\n", ("dtc_gain", 1.2), tmp_path)
    written = np.loadtxt(tmp_path / "dtc_delay.txt")
    codes_per_period = T_REF * 1e9 / dtc_step(written)
    assert codes_per_period / K_REF_RESET == pytest.approx(1.2, rel=1e-6)


def test_variant_range_short_of_a_period(tmp_path):
    periods, delays = linear_tables()
    variant_tables(periods, delays, "setup 0.15\n", ("dtc_range", 0.75), tmp_path)
    written = np.loadtxt(tmp_path / "dtc_delay.txt")
    assert written[511, 0] - written[0, 0] == pytest.approx(0.75 / 0.785, rel=1e-3)


def test_dco_with_gain_each_band():
    band, fine = np.meshgrid(np.arange(32), np.arange(256), indexing="ij")
    periods = 1e3 / (1100.0 - 22.0 * band - (0.3 + 0.01 * band) * fine)
    scaled = dco_with_gain(periods, 271e3)
    assert mean_gain(scaled) == pytest.approx(np.full(32, 271e3), rel=1e-6)
    assert mean_gain(periods)[[0, 31]] == pytest.approx([0.3e6, 0.61e6])


def test_variant_dco_gain_plusarg(tmp_path):
    periods, delays = linear_tables()
    extra = variant_tables(periods, delays, "setup 0.15\n", ("dco_gain", 271e3), tmp_path)
    assert extra == ["+kdco_khz=271.000"]
    assert (tmp_path / "blocks.txt").read_text() == "setup 0.15\n"


# SUPPLY SLEW
def test_supply_slew_one_stage():
    # KI * K_DCO = FREF / 128 and 1 V of relative pushing: 34 ps * (50 MHz)^2 / 128 = 664 V/s
    assert supply_slew(400e3, 800e6, 800e6, ratio=1.0) == pytest.approx(664.0625)
    assert supply_slew(300e3, 800e6, 800e6, ratio=1.0) == pytest.approx(664.0625)


def test_supply_slew_scales_with_pushing_and_gain():
    base = supply_slew(367e3, 800e6, 800e6)
    assert supply_slew(367e3, 1600e6, 800e6) == pytest.approx(base / 2)
    assert supply_slew(367e3, 800e6, 800e6, ratio=0.45) == pytest.approx(base / 2)
    assert supply_slew(367e3, 800e6, 800e6, ki_shift=8) == pytest.approx(base / 2)


def test_ramp_arguments():
    one = ramp_arguments("slew_367")
    three = ramp_arguments("slew3_367")
    assert float(three[0].split("=")[1]) == pytest.approx(3 * float(one[0].split("=")[1]), rel=1e-3)
    assert one[1] == three[1]
    assert ramp_arguments("supply_ramp") == [] and ramp_arguments("cold_15.7") == []


# STORED VALUES
def test_stored_values_nearest_mid_scale():
    periods, delays = linear_tables()
    band, point, k_ref, gain, supply = stored_values(periods, delays, 15.7, 610e6)
    assert band == 12 and point == pytest.approx(127.5, abs=0.01)
    assert k_ref == pytest.approx(4000.0, rel=1e-4)
    assert gain == pytest.approx(0.90 * 50 / 0.4, rel=1e-4)
    assert supply == 0.0


def test_stored_values_at_a_given_fine():
    periods, delays = linear_tables()
    band, point, _, _, supply = stored_values(periods, delays, 15.7, 610e6, fine=20)
    assert band == 14 and point == 20
    assert supply == pytest.approx(1e6 / 610e6, rel=1e-3)


def test_band_steps_of_linear_tables():
    periods, _ = linear_tables()
    up, down = band_steps(periods, 12, 127.5)
    assert up == pytest.approx(-55.0, abs=1e-6) and down == pytest.approx(55.0, abs=1e-6)


def test_band_steps_past_the_bank_end():
    periods, _ = linear_tables()
    up, down = band_steps(periods, 12, 250.0)
    assert up == pytest.approx(-55.0, abs=1e-6) and down == pytest.approx(55.0, abs=1e-6)


def test_band_steps_at_the_last_band():
    periods, _ = linear_tables()
    up, down = band_steps(periods, 31, 100.0)
    assert up == pytest.approx(-down) and down == pytest.approx(55.0, abs=1e-6)


def test_step_word_is_signed_with_seven_fractional_bits():
    assert step_word(-55.0) == 0xe480
    assert step_word(55.0) == 7040


def test_stored_values_out_of_range_fails():
    periods, delays = linear_tables()
    with pytest.raises(SimulationError, match="no band reaches"):
        stored_values(periods, delays, 30.0, 610e6)


# RETIMERS HIGH
def test_retime_cases_are_stored_starts_with_the_retimers_high():
    for name, parameters in RETIME_HIGH.items():
        assert name in logic_bench.CASES and name in STORED
        assert dict(parameters)["RETIME_START"] == 1


def test_retime_lock_takes_the_worst_and_a_miss_as_the_whole_wait():
    name = next(iter(RETIME_HIGH))
    assert retime_lock([(name, 19, [], 1.5, 16.06), ("stored_271", 0, [], 1.5, 2.66)]) == 16.06
    assert retime_lock([(name, 3, [], 1.5, None)]) == STORED_WAIT_US


def test_listed_misses_are_cases_with_reasons():
    assert set(logic_bench.LISTED_MISSES) <= set(logic_bench.CASES)
    assert all(reason.strip() for reason in logic_bench.LISTED_MISSES.values())
