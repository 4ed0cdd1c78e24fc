import pathlib

import numpy as np
import pytest

from funsync import vpa_post
from funsync.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 1e-9 / 1.5
RAMP = 20e-12


# SYNTHETIC COUNTER

def _ramp(points, time, old, new):
    if old != new:
        points += [(time, old), (time + RAMP, new)]


def counter(words=40, reset_words=4, delay=100e-12, late=None, wrong=None, skip=None, stuck=None,
            period=PERIOD):
    """Ideal counter waveforms. late maps a word to its delay, wrong to a false count."""
    late = late or {}
    wrong = wrong or {}
    start = 1e-9
    rises = start + period * np.arange(words + reset_words + 1)
    release = start + (reset_words - 0.45) * period

    clock = [(0.0, 0.0)]
    for rise in rises:
        _ramp(clock, rise - RAMP / 2, 0.0, VDD)
        _ramp(clock, rise + period / 2 - RAMP / 2, VDD, 0.0)
    reset = [(0.0, 0.0)]
    _ramp(reset, release, 0.0, VDD)

    bits = [[(0.0, 0.0)] for _ in range(vpa_post.BITS)]
    state = [0.0] * vpa_post.BITS
    count = 0
    for word, rise in enumerate(rises):
        if rise > release:
            count += 2 if skip is not None and word == skip else 1
        value = wrong.get(word, stuck if stuck is not None and rise < release else count) % 32
        for bit in range(vpa_post.BITS):
            new = VDD * ((value >> bit) & 1)
            _ramp(bits[bit], rise + late.get(word, delay), state[bit], new)
            state[bit] = new

    end = rises[-1] + period
    waves = [clock, reset] + bits
    grid = np.unique(np.concatenate([[point[0] for point in wave] for wave in waves] + [[end]]))
    sample = [np.interp(grid, *np.array(wave).T) for wave in waves]
    return grid, sample[0], sample[1], sample[2:]


def check(hertz=None, **options):
    t, ckv, rst_n, bits = counter(**options)
    return vpa_post.check_counter(t, VDD, ckv, rst_n, bits, bits[4], hertz)


def as_data(tags):
    waves = {tag: counter(**options) for tag, options in tags.items()}
    grid = np.unique(np.concatenate([wave[0] for wave in waves.values()]))
    data = {"time": grid, "vdd": np.full_like(grid, VDD)}
    for tag, (t, ckv, rst_n, bits) in waves.items():
        names = ["ckv", "rst_n", "div32"] + [f"q{bit}" for bit in range(vpa_post.BITS)]
        for name, wave in zip(names, [ckv, rst_n, bits[4]] + bits):
            data[f"{tag}.{name}"] = np.interp(grid, t, wave)
    return data


# KNOWN ANSWERS

def test_clean_counter():
    result = check()
    assert result["errors"] == 0
    assert result["words"] == 44
    assert result["settle"] == pytest.approx(100e-12 + 0.9 * RAMP, abs=0.5e-12)


def test_late_word_is_missampled():
    late = 0.6 * PERIOD
    result = check(late={10: late})
    assert result["errors"] == 1
    assert result["settle"] == pytest.approx(late + 0.9 * RAMP, abs=0.5e-12)


def test_word_before_falling_edge_is_fine():
    result = check(late={10: 0.4 * PERIOD})
    assert result["errors"] == 0


def test_wrong_word():
    assert check(wrong={12: 3})["errors"] == 1


def test_skipped_count_shifts_every_later_word():
    assert check(words=40, skip=20)["errors"] == 44 - 20


def test_reset_not_clearing():
    assert check(stuck=5)["errors"] == 4


def test_divider_copy_checked():
    t, ckv, rst_n, bits = counter()
    result = vpa_post.check_counter(t, VDD, ckv, rst_n, bits, np.zeros_like(t))
    assert result["errors"] == 16


@pytest.mark.parametrize("first, second", [(150e-12, 200e-12), (200e-12, 150e-12)])
def test_worst_settle_either_order(first, second):
    result = check(late={8: first, 30: second})
    assert result["settle"] == pytest.approx(200e-12 + 0.9 * RAMP, abs=0.5e-12)


@pytest.mark.parametrize("slow", ["xa", "xb"])
def test_worst_counter_either_order(slow):
    tags = {"xa": {"delay": 120e-12}, "xb": {"delay": 120e-12, "wrong": {9: 1}}}
    tags[slow]["delay"] = 180e-12
    results = vpa_post.counters(as_data(tags))
    assert results["xb"]["errors"] == 1
    assert max(result["settle"] for result in results.values()) == pytest.approx(198e-12, abs=0.5e-12)


# FILES AND BAD INPUT

def write_run(path, **options):
    t, ckv, rst_n, bits = counter(**options)
    names = ["time", "v(vdd)", "v(xrun.ckv)", "v(xrun.rst_n)"] + [f"v(xrun.q{bit})" for bit in range(4, -1, -1)]
    columns = [t, np.full_like(t, VDD), ckv, rst_n] + bits[::-1] + [bits[4]]
    names.append("v(xrun.div32)")
    rows = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_main_on_case(capsys):
    assert vpa_post.main(["vpa_post", str(CASES / "vpa" / "vpa_1500.dat")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "# 1500 MHz: 44 words, 0 errors, settled 118.0 ps" in lines
    assert "errors = 0" in lines
    assert "settle_ps = 118.0" in lines


def test_main_on_three_runs(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "vpa_600.dat", period=1e-6 / 600)
    write_run(tmp_path / "vpa_800.dat", period=1e-6 / 800, wrong={12: 3})
    write_run(tmp_path / "vpa_1500.dat", period=1e-6 / 1500, delay=150e-12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vpa_post.main(["vpa_post"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "# 800 MHz: 44 words, 1 errors, settled 118.0 ps" in lines
    assert "errors = 1" in lines
    assert "settle_ps = 168.0" in lines


def test_main_needs_every_clock(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "vpa_600.dat", period=1e-6 / 600)
    write_run(tmp_path / "vpa_1500.dat", period=1e-6 / 1500)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vpa_post.main(["vpa_post"]) == 1
    assert "vpa_800.dat" in capsys.readouterr().err


def test_clock_checked_against_file_name(tmp_path, capsys):
    path = tmp_path / "vpa_800.dat"
    write_run(path, period=1e-6 / 1500)
    assert vpa_post.main(["vpa_post", str(path)]) == 1
    assert "expected 800.0 MHz" in capsys.readouterr().err


@pytest.mark.parametrize("hertz, good", [(1.5e9, True), (1.5e9 * 1.02, False), (1.5e9 / 1.02, False)])
def test_clock_tolerance(hertz, good):
    if good:
        assert check(hertz=hertz)["errors"] == 0
    else:
        with pytest.raises(MeasureError, match="CKV runs at 1500.0 MHz"):
            check(hertz=hertz)


@pytest.mark.parametrize("name", ["vpa_garbled.dat", "no_such_file.dat"])
def test_main_fails_on_bad_file(name, capsys):
    assert vpa_post.main(["vpa_post", str(CASES / name)]) == 1
    assert "vpa_post:" in capsys.readouterr().err


def test_missing_bit():
    data = as_data({"xa": {}})
    del data["xa.q3"]
    with pytest.raises(MeasureError, match="xa.q3"):
        vpa_post.counters(data)


def test_no_counter():
    with pytest.raises(MeasureError, match="no counter"):
        vpa_post.counters({"time": np.arange(3.0), "vdd": np.full(3, VDD)})


def test_reset_never_released():
    t, ckv, rst_n, bits = counter()
    with pytest.raises(MeasureError, match="RST_N"):
        vpa_post.check_counter(t, VDD, ckv, np.zeros_like(t), bits, bits[4])


def test_too_few_words():
    with pytest.raises(MeasureError, match="need 33"):
        check(words=20)


def test_no_reset_word():
    with pytest.raises(MeasureError, match="reset is not checked"):
        check(reset_words=0)
