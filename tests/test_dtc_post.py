import numpy as np
import pytest

from funsync import dtc_post
from funsync.measure import MeasureError, read_wrdata

VDD = 1.8
CURRENT = 0.2e-3
RAMP = 40e-12
SWEEP = 320


# SYNTHETIC BENCH OUTPUT

def schedule(sweep, first=0, listed=None):
    if listed is not None:
        codes = np.array([dtc_post.FULL_CODE, dtc_post.FULL_CODE] + list(listed))
    else:
        codes = np.concatenate(([dtc_post.FULL_CODE], dtc_post.schedule(sweep + 1, first)))
    edges = dtc_post.FULL_EDGE - dtc_post.PERIOD + dtc_post.PERIOD * np.arange(len(codes))
    return edges, codes


def linear_delay(codes, d0=2.0e-9, lsb=4e-12):
    return d0 + lsb * np.asarray(codes, dtype=float)


def ramp(points, t, start, end, width):
    points += [(t - width / 2, start), (t + width / 2, end)]


def write_wave(path, delay=linear_delay, fall_extra=0.0, dips=(), shift_codes=0, drop=(), sweep=SWEEP,
               swap_bits=None, first=0, listed=None):
    edges, codes = schedule(sweep, first, listed)
    rise_delay = delay(codes)
    ref, out = [(0.0, VDD)], [(0.0, 0.0)]
    bits = [[(0.0, VDD)] for _ in range(dtc_post.BITS)]
    wires = list(range(dtc_post.BITS))
    if swap_bits:
        first, second = swap_bits
        wires[first], wires[second] = second, first
    applied = np.roll(codes, shift_codes)
    for index, (edge, code) in enumerate(zip(edges, codes)):
        ramp(ref, edge, VDD, 0.0, 100e-12)
        ramp(ref, edge + dtc_post.PERIOD / 2, 0.0, VDD, 100e-12)
        if index not in drop:
            ramp(out, edge + rise_delay[index], 0.0, VDD, RAMP)
        for start, low in dips:
            if start == index:
                ramp(out, edge + 6e-9, VDD, low, RAMP)
                ramp(out, edge + 6.5e-9, low, VDD, RAMP)
        if index not in drop:
            ramp(out, edge + dtc_post.PERIOD / 2 + rise_delay[index] + fall_extra, VDD, 0.0, RAMP)
        if index:
            before = edge - dtc_post.PERIOD / 2
            for points, bit in zip(bits, wires):
                old = VDD * ((applied[index - 1] >> bit) & 1)
                new = VDD * ((applied[index] >> bit) & 1)
                if old != new:
                    ramp(points, before, old, new, 100e-12)
    end = edges[-1] + dtc_post.PERIOD
    signals = [np.array(points + [(end, points[-1][1])]) for points in [ref, out] + bits]
    time = np.unique(np.concatenate([signal[:, 0] for signal in signals]))
    columns = [time] + [np.interp(time, signal[:, 0], signal[:, 1]) for signal in signals]
    columns += [np.full_like(time, VDD), np.full_like(time, -CURRENT)]
    with open(path, "w") as handle:
        handle.write(" ".join(dtc_post.COLUMNS) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    return path


def figures(path):
    return dtc_post.analyse(read_wrdata(str(path)))[0]


# KNOWN ANSWERS

def test_linear_dtc(tmp_path):
    result = figures(write_wave(tmp_path / "wave.txt"))
    assert result["d0_ns"] == pytest.approx(2.0, abs=1e-5)
    assert result["lsb_ps"] == pytest.approx(4.0, abs=1e-3)
    assert result["range_ns"] == pytest.approx(511 * 4e-3, abs=1e-5)
    assert result["inl_ps"] == pytest.approx(0.0, abs=0.01)
    assert result["step_min_ps"] == pytest.approx(4.0, abs=1e-3)
    assert result["glitches"] == 0
    assert result["power_mw"] == pytest.approx(VDD * CURRENT * 1e3, rel=1e-6)


def test_rising_edge_is_timed(tmp_path):
    result = figures(write_wave(tmp_path / "wave.txt", fall_extra=0.5e-9))
    assert result["d0_ns"] == pytest.approx(2.0, abs=1e-5)


def test_inl_bump_and_sign(tmp_path):
    def bumped(codes):
        delays = linear_delay(codes)
        delays[np.asarray(codes) == 100] += 3e-12
        return delays

    result = figures(write_wave(tmp_path / "wave.txt", delay=bumped))
    assert 2.9 < result["inl_ps"] < 3.0
    assert result["step_min_ps"] == pytest.approx(1.0, abs=1e-3)


def test_inl_fundamental_of_a_cosine():
    # At 4 ps a code the span ends at code 313, so the window holds exactly one period
    codes = np.arange(352)
    delays = linear_delay(codes) + 1e-12 * np.cos(2 * np.pi * codes / 314)
    assert dtc_post.inl_fundamental(codes, delays) == pytest.approx(1e-12, rel=0.05)


@pytest.mark.parametrize("first, second", [(100, 200), (200, 100)])
def test_worst_step_in_both_orders(tmp_path, first, second):
    def dented(codes):
        delays = linear_delay(codes)
        codes = np.asarray(codes)
        delays[codes == first] -= 5e-12
        delays[codes == second] -= 7e-12
        return delays

    assert figures(write_wave(tmp_path / "wave.txt", delay=dented))["step_min_ps"] == pytest.approx(-3.0, abs=1e-3)


@pytest.mark.parametrize("shallow, deep", [(10, 300), (300, 10)])
def test_glitches_worst_level_in_both_orders(tmp_path, shallow, deep):
    path = write_wave(tmp_path / "wave.txt", dips=[(shallow, 1.2), (deep, 0.1)])
    # The shallow dip crosses 80 % only, the deep one all three levels
    assert figures(path)["glitches"] == 4


# BAD INPUT

def test_missing_file_fails(tmp_path, capsys):
    assert dtc_post.main(["dtc_post", str(tmp_path / "absent.txt")]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert dtc_post.main(["dtc_post", "tests/cases/dtc_garbled.txt"]) == 1
    assert "not numeric" in capsys.readouterr().err


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="lacks i\\(vdut\\)"):
        dtc_post.analyse(read_wrdata("tests/cases/dtc_no_current.txt"))


@pytest.mark.parametrize("end, message", [(3e-6, "never span"), (90e-9, "whole reference periods")])
def test_truncated_run_fails(tmp_path, end, message):
    data = read_wrdata(str(write_wave(tmp_path / "wave.txt")))
    keep = data["time"] < end
    with pytest.raises(MeasureError, match=message):
        dtc_post.analyse({name: values[keep] for name, values in data.items()})


def test_sweep_length_follows_the_run(tmp_path):
    result, delays = dtc_post.analyse(read_wrdata(str(write_wave(tmp_path / "wave.txt", sweep=330))))
    assert len(delays) == 331
    assert delays[-1] == pytest.approx(linear_delay(511), abs=1e-15)
    assert result["range_ns"] == pytest.approx(511 * 4e-3, abs=1e-5)


def test_missing_output_edge_fails(tmp_path):
    with pytest.raises(MeasureError, match="no FREF_DLY rising edge"):
        figures(write_wave(tmp_path / "wave.txt", drop=(50,)))


def test_shifted_codes_fail(tmp_path):
    with pytest.raises(MeasureError, match="schedule"):
        figures(write_wave(tmp_path / "wave.txt", shift_codes=1))


def test_swapped_code_bits_fail(tmp_path):
    with pytest.raises(MeasureError, match="edge 3 reads 4, the bench schedule applies 2"):
        figures(write_wave(tmp_path / "wave.txt", swap_bits=(1, 2)))


def test_short_span_fails(tmp_path):
    with pytest.raises(MeasureError, match="never span"):
        figures(write_wave(tmp_path / "wave.txt", delay=lambda codes: linear_delay(codes, lsb=1e-12)))


# SWEEP IN PARTS

def bumped_at_250(codes):
    delays = linear_delay(codes)
    delays[np.asarray(codes) == 250] += 2e-12
    return delays


def part(path, first, sweep, measured_from=None):
    data = read_wrdata(str(write_wave(path, delay=bumped_at_250, sweep=sweep, first=first)))
    return dtc_post.measure_part(data, first if measured_from is None else measured_from)


def test_parts_match_one_run(tmp_path):
    whole, whole_delays = dtc_post.analyse(read_wrdata(str(write_wave(tmp_path / "whole.txt", delay=bumped_at_250,
                                                                         sweep=330))))
    parts = [part(tmp_path / "a.txt", 0, 160), part(tmp_path / "b.txt", 159, 171)]
    split, split_delays = dtc_post.combine(parts)
    assert split["junction_ps"] == pytest.approx(0.0, abs=1e-6)
    assert len(split_delays) > 314 and len(whole_delays) > 314
    for name in ("range_ns", "inl_ps", "lsb_ps", "d0_ns", "step_min_ps"):
        assert split[name] == pytest.approx(whole[name], rel=1e-6, abs=1e-6)
    assert 1.9 < split["inl_ps"] < 2.0


@pytest.mark.parametrize("second", [160, 158])
def test_parts_without_one_shared_code_fail(tmp_path, second):
    parts = [part(tmp_path / "a.txt", 0, 160), part(tmp_path / "b.txt", second, 170)]
    with pytest.raises(MeasureError, match="last code of the run before"):
        dtc_post.combine(parts)


def test_junction_step_is_reported(tmp_path):
    def raised(codes):
        return linear_delay(codes) + 2.5e-12

    later = dtc_post.measure_part(read_wrdata(str(write_wave(tmp_path / "b.txt", delay=raised, sweep=171,
                                                             first=159))), 159)
    figures = dtc_post.combine([part(tmp_path / "a.txt", 0, 160), later])[0]
    assert figures["junction_ps"] == pytest.approx(2.5, abs=1e-3)


def test_part_checks_its_own_schedule(tmp_path):
    with pytest.raises(MeasureError, match="schedule applies 160"):
        part(tmp_path / "b.txt", 150, 170, measured_from=160)


# SEGMENT RUN

def segmented_delay(codes):
    """A DTC whose fine bank bows by 1.5 ps, reads 2 ps slower with coarse cell 1 off, and whose coarse
    steps differ, so that the INL window holds several segments of one shape."""
    codes = np.asarray(codes)
    units, fine = codes // 32, codes % 32
    bow = 1.5e-12 * np.sin(np.pi * fine / 32)
    coarse = 32 * 4e-12 * units + 1e-12 * np.sin(1.7 * units)
    gain = 1 + 0.004 * units
    return 2.0e-9 + coarse + (4e-12 * fine + bow) * gain - 2e-12 * (units == 0) * fine / 31


def test_segment_schedule_reads_three_codes_of_each_later_segment():
    codes = dtc_post.segment_schedule(154)
    assert codes[:64] == list(range(64))
    assert codes[64:] == [64, 80, 95, 96, 112, 127, 128, 144, 159]


def segment_wave(path, delay=segmented_delay, last=330, **options):
    end = dtc_post.segment_schedule(last)[-1]
    return read_wrdata(str(write_wave(path, delay=delay, sweep=end + 1, **options)))


def test_segments_give_the_sweep_figures(tmp_path):
    data = segment_wave(tmp_path / "wave.txt")
    whole = dtc_post.analyse(data)[0]
    result, delays = dtc_post.analyse_segments(data, 330, ordered=True)
    assert len(delays) == 353
    assert delays[:-1] == pytest.approx(segmented_delay(np.arange(352)), abs=1e-15)
    for name in ("range_ns", "inl_ps", "lsb_ps", "d0_ns", "step_min_ps"):
        assert result[name] == pytest.approx(whole[name], rel=1e-6, abs=1e-6)
    assert result["segment_miss_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["inl_ps"] > 1


def test_loose_readings_do_not_count(tmp_path):
    def shifted(codes):
        delays = segmented_delay(codes)
        delays[np.asarray(codes) == 100] += 5e-12
        return delays

    result = dtc_post.analyse_segments(segment_wave(tmp_path / "wave.txt", delay=shifted), 330, ordered=True)[1]
    assert result[100] == pytest.approx(segmented_delay(100), abs=1e-15)


def test_segment_miss_is_reported(tmp_path):
    def kinked(codes):
        delays = segmented_delay(codes)
        delays[np.asarray(codes) == 144] -= 0.8e-12
        return delays

    result = dtc_post.analyse_segments(segment_wave(tmp_path / "wave.txt", delay=kinked), 330, ordered=True)[0]
    assert result["segment_miss_ps"] == pytest.approx(0.8, abs=1e-6)
    assert result["segment_miss_code"] == 144


def test_gross_segment_miss_fails(tmp_path):
    def kinked(codes):
        delays = segmented_delay(codes)
        delays[np.asarray(codes) == 144] -= 3.5e-12
        return delays

    with pytest.raises(MeasureError, match="misses code 144 by 3.50 ps"):
        dtc_post.analyse_segments(segment_wave(tmp_path / "wave.txt", delay=kinked), 330, ordered=True)


def test_segment_run_short_of_its_last_segment_fails(tmp_path):
    with pytest.raises(MeasureError, match="the bench schedule applies 353 codes"):
        dtc_post.analyse_segments(segment_wave(tmp_path / "wave.txt", last=300), 330, ordered=True)


def test_segment_run_off_its_schedule_fails(tmp_path):
    with pytest.raises(MeasureError, match="schedule applies"):
        dtc_post.analyse_segments(segment_wave(tmp_path / "wave.txt", shift_codes=1), 330, ordered=True)


def test_segment_run_missing_an_edge_fails(tmp_path):
    with pytest.raises(MeasureError, match="no FREF_DLY rising edge"):
        dtc_post.analyse_segments(segment_wave(tmp_path / "wave.txt", drop=(70,)), 330, ordered=True)


@pytest.mark.parametrize("codes, message", [
    (list(range(63)) + [64, 80, 95], "no reading of code 63"),
    (list(range(64)) + [63, 80, 95], "code 63 is read twice"),
    (list(range(64)) + [96, 112, 127], "code 96 lies outside"),
    (list(range(64)) + [64, 95], "has no reading of code 80"),
])
def test_reconstruction_needs_every_reading(codes, message):
    with pytest.raises(MeasureError, match=message):
        dtc_post.reconstruct(codes, segmented_delay(codes))


def test_segments_alone_give_the_sweep_figures(tmp_path):
    whole = dtc_post.analyse(segment_wave(tmp_path / "whole.txt"))[0]
    path = write_wave(tmp_path / "alone.txt", delay=segmented_delay, listed=dtc_post.segment_schedule(330))
    result = dtc_post.analyse_segments(read_wrdata(str(path)), 330)[0]
    for name in ("range_ns", "inl_ps", "lsb_ps", "d0_ns", "step_min_ps"):
        assert result[name] == pytest.approx(whole[name], rel=1e-6, abs=1e-6)


def test_segments_alone_off_their_schedule_fail(tmp_path):
    listed = dtc_post.segment_schedule(154)
    path = write_wave(tmp_path / "wave.txt", delay=segmented_delay, listed=listed[:-2] + [160, 159])
    with pytest.raises(MeasureError, match="reads 160, the bench schedule applies 144"):
        dtc_post.analyse_segments(read_wrdata(str(path)), 154)
