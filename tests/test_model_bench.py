import sys

import numpy as np
import pytest

import funsync
from funsync import model_blocks
from funsync.model_bench import (F_REF, GAIN_TIME, RETIME_HIGH, T_RELEASE, binary_name, gain_figures, held_lock,
                                 lock_kept, read_events, spur_channels, spur_offset, table_faults, word)
from funsync.spice import SimulationError

START = """fcw_refused 0 1.000000
lock_lost 0 1.000000
lock 0 1.000000
out_en 0 1.000000
"""


def events_file(tmp_path, text):
    path = tmp_path / "events.txt"
    path.write_text(text)
    return path


# LOCK EVENTS
def test_lock_that_holds(tmp_path):
    path = events_file(tmp_path, START + "lock 1 16100.0\nout_en 1 16120.0\nend 0 26100.0\n")
    locked, held = held_lock(read_events(path))
    assert locked == pytest.approx(16e-6)
    assert held == pytest.approx(10e-6)


def test_lost_lock_is_no_lock(tmp_path):
    path = events_file(tmp_path, START + "lock 1 16100.0\nlock_lost 1 16300.0\nlock 0 16300.0\nend 0 56100.0\n")
    assert held_lock(read_events(path)) == (None, 0.0)


def test_loss_flag_under_lock_is_no_lock(tmp_path):
    path = events_file(tmp_path, START + "lock 1 16100.0\nlock_lost 1 18000.0\nend 0 26100.0\n")
    assert held_lock(read_events(path)) == (None, 0.0)


def test_relock_counts_from_the_last_rise(tmp_path):
    text = START + "lock 1 16100.0\nlock_lost 1 16300.0\nlock 0 16300.0\nlock 1 22100.0\nend 0 32100.0\n"
    locked, held = held_lock(read_events(events_file(tmp_path, text)))
    assert locked == pytest.approx(22e-6)
    assert held == pytest.approx(10e-6)


def test_lock_before_a_hop(tmp_path):
    text = START + "lock 1 16100.0\nhop 0 789053 20100.0\nlock 0 20120.0\nhop_lock 0 0 60100.0\nend 0 60100.0\n"
    locked, held = held_lock(read_events(events_file(tmp_path, text)))
    assert locked == pytest.approx(16e-6)
    assert held == pytest.approx(4e-6)


def test_lock_kept_through_the_record(tmp_path):
    hop = START + "lock 1 16100.0\nhop 0 789053 100100.0\nlock 0 100120.0\nlock 1 112000.0\nhop_lock 0 1 112010.0\n"
    kept = read_events(events_file(tmp_path, hop + "end 0 612000.0\n"))
    dropped = read_events(events_file(tmp_path, hop + "lock 0 300000.0\nlock 1 300500.0\nend 0 612000.0\n"))
    flagged = read_events(events_file(tmp_path, hop + "lock_lost 1 300000.0\nend 0 612000.0\n"))
    assert lock_kept(kept)
    assert not lock_kept(dropped)
    assert not lock_kept(flagged)


def test_truncated_events_fail(tmp_path):
    with pytest.raises(SimulationError, match="did not reach its end"):
        read_events(events_file(tmp_path, START + "lock 1 16100.0\n"))


@pytest.mark.parametrize("line", ["lock 1\n", "lock one 16100.0\n", "lock 1 nan\n", "spark 1 16100.0\n",
                                  "lock 1 0.5\n"])
def test_garbled_events_fail(tmp_path, line):
    with pytest.raises(SimulationError, match="line 5 unreadable"):
        read_events(events_file(tmp_path, START + line + "end 0 26100.0\n"))


def test_missing_events_fail(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        read_events(tmp_path / "events.txt")


# TABLE CHECKS
def test_table_faults():
    assert table_faults(0.004, 1, 12) == []
    assert table_faults(-0.004, 0, 12) == []
    assert len(table_faults(0.006, 0, 12)) == 1
    assert len(table_faults(-0.006, 0, 12)) == 1
    assert len(table_faults(0.0, 2, 12)) == 1
    assert len(table_faults(float("nan"), 0, 12)) == 1
    assert len(table_faults(0.01, 3, 12)) == 2


def test_dtc_table_import_failure_fails(monkeypatch):
    # a module set to None in sys.modules raises ImportError on import
    monkeypatch.delattr(funsync, "dtc_table", raising=False)
    monkeypatch.setitem(sys.modules, "funsync.dtc_table", None)
    with pytest.raises(SimulationError, match="cannot be imported"):
        model_blocks.dtc_delays(None)


# DTC GAIN WINDOWS
def gain_trace(path, fcw, codes_per_period, cycles=6000):
    """Trace of a loop whose DTC codes take codes_per_period for one DCO period, as a list of
    (start cycle, codes_per_period) pieces."""
    fraction = np.mod(np.arange(cycles) * fcw, 1.0)
    scale = np.empty(cycles)
    for start, value in codes_per_period:
        scale[start:] = value
    codes = np.round((1 - fraction) * scale)
    times = (T_RELEASE + 20e-9 * (np.arange(cycles) + 1)) * 1e9
    rows = np.column_stack([times, codes, np.full(cycles, 9), np.full(cycles, 128), np.ones(cycles)])
    np.savetxt(path, rows, fmt="%.6f %d %d %d %d")
    return path


def test_gain_error_known_answer(tmp_path):
    # the table's delay steps are exactly 2% longer than those the codes were computed for
    # 500 codes a period put every code of a 0.1 fraction on a whole number
    period = 1 / (15.7 * F_REF)
    lsb = period / 500
    rise = 2e-9 + 1.02 * lsb * np.arange(512)
    trace = gain_trace(tmp_path / "trace.txt", 15.7, [(0, period / lsb)])
    error, settled, end = gain_figures(trace, 15.7, rise)
    assert error == pytest.approx(2.0, abs=0.01)
    assert settled is None
    assert end > GAIN_TIME


def test_gain_error_window_and_settling(tmp_path):
    # 5% short until cycle 2000 (40 us), exact after it; every window ending later reads zero
    period = 1 / (12.3 * F_REF)
    lsb = period / 500
    rise = 2e-9 + lsb * np.arange(512)
    trace = gain_trace(tmp_path / "trace.txt", 12.3, [(0, 0.95 * period / lsb), (2000, period / lsb)])
    error, settled, _ = gain_figures(trace, 12.3, rise)
    assert error == pytest.approx(0.0, abs=0.01)
    assert 40e-6 < settled < 40e-6 + 64 * 20e-9


def test_short_trace_fails(tmp_path):
    lsb = 1 / (12.3 * F_REF) / 500
    trace = gain_trace(tmp_path / "trace.txt", 12.3, [(0, 1 / (12.3 * F_REF) / lsb)], cycles=3000)
    with pytest.raises(SimulationError, match="the trace ends"):
        gain_figures(trace, 12.3, 2e-9 + lsb * np.arange(512))


# SPUR CHANNELS
def test_spur_channels_and_offsets():
    channels = spur_channels()
    offsets = (0.2e6, 0.5e6, 1e6, 2e6, 5e6)
    assert channels[0::2] == pytest.approx([12 + offset / F_REF for offset in offsets])
    assert channels[1::2] == pytest.approx([16 - offset / F_REF for offset in offsets])
    for channel, offset in zip(channels, np.repeat(offsets, 2)):
        assert spur_offset(channel) == pytest.approx(offset, abs=F_REF / 2**17)
        assert 12 * 2**16 < word(channel) < 16 * 2**16


# BINARIES
def test_binary_names_its_parameters():
    assert binary_name(12.0) == "model_786432.vvp"
    assert binary_name(12.0, RETIME_HIGH) == "model_786432_retime_start_1.vvp"

