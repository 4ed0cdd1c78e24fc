import pathlib

import numpy as np
import pytest

from funsync import outbuf_post
from funsync.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 1.25e-9
EDGE = 20e-12


def square(t, period, start=0.0):
    """Clock of the given period, high for the first half of each cycle after start."""
    phase = np.mod(t - start, period) / period
    return np.where((t >= start) & (phase < 0.5), VDD, 0.0)


def run(narrow_at=None, width=0.3, high=True, ckv_period=PERIOD):
    """CKV and a CKOUT copy of it, one of whose pulses is cut to width periods."""
    t = np.arange(0, 40 * PERIOD, EDGE)
    ckv = square(t, ckv_period)
    ckout = square(t, PERIOD, start=0.2e-9)
    if narrow_at is not None:
        begin = 0.2e-9 + narrow_at * PERIOD + (0 if high else PERIOD / 2)
        inside = (t >= begin) & (t < begin + PERIOD / 2)
        cut = inside & (t >= begin + width * PERIOD)
        ckout[cut] = 0.0 if high else VDD
    return {"time": t, "vdd": np.full_like(t, VDD), "ckv": ckv, "ckout": ckout}


def write(path, data):
    names = ["time", "v(vdd)", "v(ckv)", "v(ckout)"]
    columns = [data["time"], data["vdd"], data["ckv"], data["ckout"]]
    rows = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


# KNOWN ANSWERS

def test_clean_copy_is_half_a_period():
    assert outbuf_post.narrowest_pulse_pct(run()) == pytest.approx(50, abs=2)


@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("narrow_at", [3, 30])
def test_narrow_pulse_either_level_and_place(high, narrow_at):
    data = run(narrow_at=narrow_at, width=0.3, high=high)
    assert outbuf_post.narrowest_pulse_pct(data) == pytest.approx(30, abs=2)


def test_period_comes_from_ckv():
    data = run(narrow_at=10, width=0.3, ckv_period=2 * PERIOD)
    assert outbuf_post.narrowest_pulse_pct(data) == pytest.approx(15, abs=1)


# FILES AND BAD INPUT

def test_main_on_file(tmp_path, monkeypatch, capsys):
    write(tmp_path / "outbuf.dat", run(narrow_at=12, width=0.25))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert outbuf_post.main(["outbuf_post"]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(25, abs=2)


@pytest.mark.parametrize("name", ["vpa_garbled.dat", "no_such_file.dat"])
def test_main_fails_on_bad_file(name, capsys):
    assert outbuf_post.main(["outbuf_post", str(CASES / name)]) == 1
    assert "outbuf_post:" in capsys.readouterr().err


def test_missing_vector():
    data = run()
    del data["ckout"]
    with pytest.raises(MeasureError, match="ckout"):
        outbuf_post.narrowest_pulse_pct(data)


def test_stuck_output():
    data = run()
    data["ckout"][:] = 0.0
    with pytest.raises(MeasureError, match="whole high"):
        outbuf_post.narrowest_pulse_pct(data)
