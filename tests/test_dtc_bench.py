import re

import pytest

from funsync import dtc_bench
from funsync.measure import MeasureError
from funsync.spice import SimulationError


def levels(first, count, bit):
    line = next(line for line in dtc_bench.code_sources(first, count).splitlines() if line.startswith(f"VC{bit} "))
    pairs = re.findall(r"(\S+) \{(\S+)\*vdd\}", line[line.index("PWL(") + 4:-1])
    return [(float(time), float(level)) for time, level in pairs]


def test_sources_hold_the_full_code_then_count_from_first():
    # Codes 511, 255, 256, 257: bit 8 reads 1, 0, 1, 1 and its low-active source 0, 1, 0, 0
    assert levels(255, 3, 8) == [(0.0, 0.0), (pytest.approx(47.95e-9), 0.0), (pytest.approx(48.05e-9), 1.0),
                                 (pytest.approx(67.95e-9), 1.0), (pytest.approx(68.05e-9), 0.0)]


def test_unchanged_bit_has_one_level():
    # Bit 1 of 511, 2 and 3 stays 1
    assert levels(2, 2, 1) == [(0.0, 0.0)]


def test_timed_edges_run_on_tight_tolerances():
    lines = dtc_bench.phase_control([20e-9, 40e-9])
    assert lines[0] == f"option {dtc_bench.LOOSE}"
    stops = [(float(line.split()[-1]), lines[index + 3]) for index, line in enumerate(lines)
             if line.startswith("stop when time > ")]
    assert stops == [(pytest.approx(19.5e-9), f"option {dtc_bench.TIGHT}"),
                     (pytest.approx(27.5e-9), f"option {dtc_bench.LOOSE}"),
                     (pytest.approx(39.5e-9), f"option {dtc_bench.TIGHT}"),
                     (pytest.approx(47.5e-9), f"option {dtc_bench.LOOSE}")]
    assert [line for line in lines if line in ("run", "resume")] == ["run"] + ["resume"] * 4


def test_phased_deck_runs_its_own_transient():
    deck = dtc_bench.schedule_deck("* test", "", [0, 1], phased=True)
    assert ".tran 1n 1.10000e-07" in deck.splitlines()
    assert not any(line.startswith("tran ") for line in deck.splitlines())
    sweep = dtc_bench.schedule_deck("* test", "", [0, 1])
    assert "tran 1n 1.10000e-07" in sweep.splitlines()
    assert "run" not in sweep.splitlines()


def test_edge_past_the_tight_window_fails():
    dtc_bench.check_timed([2e-9, 7.4e-9])
    with pytest.raises(MeasureError, match="past the tight window"):
        dtc_bench.check_timed([2e-9, 7.6e-9])


def test_only_listed_codes_run_tight():
    deck = dtc_bench.schedule_deck("* test", "", range(4), phased=True, timed={0, 3})
    starts = [float(line.split()[-1]) for line in deck.splitlines() if line.startswith("stop when time > ")][::2]
    # The two full-code edges, then the edges of codes 0 and 3
    assert starts == [pytest.approx(time) for time in (19.5e-9, 39.5e-9, 59.5e-9, 119.5e-9)]


@pytest.mark.parametrize("temperature, ordered", [("125", True), ("85", True), ("27", False), ("-40", False)])
def test_hot_corners_keep_the_sweep_order(temperature, ordered):
    assert dtc_bench.in_order({"SIGNOFF_TEMP": temperature}) is ordered


def test_missing_temperature_fails():
    with pytest.raises(SimulationError, match="SIGNOFF_TEMP"):
        dtc_bench.in_order({})
