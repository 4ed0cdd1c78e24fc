import pathlib

import pytest

from funsync import dco_post
from funsync.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases" / "dco"
MHZ = 1e6


def linear_plan(step=20, span=50, top=1000):
    """Bands falling by step MHz, each spanning span MHz from fine 0 to 255."""
    freqs = {}
    for band in range(dco_post.BANDS):
        freqs[(band, 0)] = (top - step * band) * MHZ
        freqs[(band, 255)] = (top - step * band - span) * MHZ
    return freqs


def add_presets(freqs, powers, band, f128, f112, f144, watts=1.2e-3):
    freqs[(band, 128)] = f128 * MHZ
    freqs[(band, 112)] = f112 * MHZ
    freqs[(band, 144)] = f144 * MHZ
    powers[(band, 128)] = watts


def linear_scan(top=790, lsb=0.4):
    """A fine bank whose every code lowers the frequency by lsb MHz."""
    return {fine: (top - lsb * fine) * MHZ for fine in range(256)}


def write(tmp_path, freqs, powers, scan=None, band=10):
    path = tmp_path / "dco_sweep.txt"
    scan = linear_scan() if scan is None else scan
    lines = [f"end 1 31 128 {freqs[(31, 255)]:.6E}", f"end 1 0 128 {freqs[(0, 0)]:.6E}", "trim 1"]
    lines += [f"freq {b} {f} {v:.6E}" for (b, f), v in freqs.items()]
    lines += [f"power {b} {f} {v:.6E}" for (b, f), v in powers.items()]
    lines += [f"scan {band} {f} {v:.6E}" for f, v in scan.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWERS

def test_linear_plan(tmp_path):
    freqs, powers = linear_plan(), {}
    add_presets(freqs, powers, 10, 785.5, 791.0, 779.0)
    values = dco_post.figures(*dco_post.read_sweep(write(tmp_path, freqs, powers)))
    assert values["fmax_mhz"] == pytest.approx(1000)
    assert values["fmin_mhz"] == pytest.approx(1000 - 20 * 31 - 50)
    assert values["ceiling_mhz"] == pytest.approx(1000)
    # Shared width 30 MHz over a 20 MHz step
    assert values["overlap_pct"] == pytest.approx(150)
    assert values["kdco_fine_mhz"] == pytest.approx(12 / 32)
    assert values["power_mw"] == pytest.approx(1.2)
    assert values["band_785"] == 10
    assert values["f785_mhz"] == pytest.approx(785.5)
    assert values["fine_carry_min_lsb"] == pytest.approx(1)
    assert values["fine_lsb_mhz"] == pytest.approx(0.4)


def test_ceiling_from_any_code():
    freqs, powers = linear_plan(), {}
    add_presets(freqs, powers, 0, 1210, 1220, 1200)
    add_presets(freqs, powers, 10, 785, 791, 779)
    values = dco_post.plan_figures(freqs, powers, linear_scan())
    assert values["ceiling_mhz"] == pytest.approx(1220)
    assert values["fmax_mhz"] == pytest.approx(1000)


def test_fine_gain_sign():
    freqs, powers = linear_plan(), {}
    add_presets(freqs, powers, 10, 785, 779, 791)
    assert dco_post.fine_gain(freqs, 10) == pytest.approx(-12 / 32)


def test_gap_is_negative():
    freqs = linear_plan(step=60, span=50, top=900)
    shares = dco_post.band_overlaps(freqs)
    assert min(shares.values()) == pytest.approx(-10 / 60)


def test_reversed_pair_counts_as_minus_one():
    freqs = linear_plan()
    freqs[(10, 0)], freqs[(11, 0)] = freqs[(11, 0)], freqs[(10, 0)]
    freqs[(10, 255)], freqs[(11, 255)] = freqs[(11, 255)], freqs[(10, 255)]
    assert min(dco_post.band_overlaps(freqs).values()) == -1.0


# WORST PAIR IN BOTH ORDERS

@pytest.mark.parametrize("narrow, narrower", [(8, 12), (12, 8)])
def test_worst_pair_either_order(narrow, narrower):
    freqs = linear_plan()
    # Raising the fine-255 end of a band shrinks its overlap with the band below
    freqs[(narrow, 255)] += 20 * MHZ
    freqs[(narrower, 255)] += 25 * MHZ
    shares = dco_post.band_overlaps(freqs)
    assert shares[narrow] == pytest.approx(0.5)
    assert shares[narrower] == pytest.approx(0.25)
    assert min(shares.values()) == pytest.approx(0.25)


def test_pairs_outside_window_ignored():
    freqs = linear_plan()
    # Bands 1 and 2 sit near 960 MHz, well above 800 MHz
    freqs[(1, 255)] += 40 * MHZ
    shares = dco_post.band_overlaps(freqs)
    assert 1 not in shares
    assert min(shares.values()) == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(784, 790), (790, 784)])
def test_nearest_band_either_order(first, second):
    freqs, powers = linear_plan(), {}
    add_presets(freqs, powers, 10, first, 0, 0)
    add_presets(freqs, powers, 11, second, 0, 0)
    band, f785 = dco_post.nearest_band(freqs)
    assert band == (10 if first == 784 else 11)
    assert f785 == pytest.approx(784 * MHZ)


def test_gain_from_the_deck_band():
    # band 10 is nearest 785 MHz at fine 128, but the deck ran the gain codes on band 11
    freqs, powers = linear_plan(), {}
    add_presets(freqs, powers, 11, 770, 776, 764)
    freqs[(10, 128)] = 790 * MHZ
    powers[(10, 128)] = 1.1e-3
    values = dco_post.plan_figures(freqs, powers, linear_scan())
    assert values["band_785"] == 10
    assert values["kdco_fine_mhz"] == pytest.approx(12 / 32)
    assert values["power_mw"] == pytest.approx(1.1)


# FINE CARRIES

def stepped_scan(steps):
    """Frequencies from code 0 at 790 MHz and the drop into each later code, in MHz."""
    scan, frequency = {0: 790 * MHZ}, 790 * MHZ
    for fine in range(1, 256):
        frequency -= steps.get(fine, 0.4) * MHZ
        scan[fine] = frequency
    return scan


def test_carry_known_answer():
    # a thermometer carry of 1.5 mean steps and one MOS carry of 2
    steps = {64: 0.4 * 1.5, 66: 0.8}
    scan = stepped_scan(steps)
    mean = (scan[0] - scan[255]) / 255
    carries = dco_post.carry_steps(scan)
    assert carries[64] == pytest.approx(0.6 * MHZ / mean)
    assert carries[66] == pytest.approx(0.8 * MHZ / mean)
    assert min(carries.values()) == pytest.approx(0.4 * MHZ / mean)
    assert 65 not in carries


def test_carry_the_wrong_way_reads_negative():
    # the landed binary bank: code 127 to 128 raised the frequency by 1.17 steps
    scan = stepped_scan({128: -1.17 * 0.4})
    carries = dco_post.carry_steps(scan)
    worst = min(carries, key=carries.get)
    assert worst == 128
    assert carries[128] < 0
    assert carries[128] == pytest.approx(-1.17 * 0.4 * MHZ / ((scan[0] - scan[255]) / 255))


@pytest.mark.parametrize("order", ["up", "down"])
def test_scan_in_either_order(tmp_path, order):
    scan = stepped_scan({32: 0.2, 200: 0.9})
    codes = sorted(scan, reverse=order == "down")
    freqs, powers = linear_plan(), {}
    add_presets(freqs, powers, 10, 785.5, 791.0, 779.0)
    path = write(tmp_path, freqs, powers, {fine: scan[fine] for fine in codes})
    values = dco_post.figures(*dco_post.read_sweep(path))
    assert values["fine_carry_worst_code"] == 32
    assert values["fine_carry_min_lsb"] == pytest.approx(0.2 * MHZ / ((scan[0] - scan[255]) / 255))


def test_flat_scan_fails():
    with pytest.raises(MeasureError, match="same frequency"):
        dco_post.carry_steps({fine: 790 * MHZ for fine in range(256)})


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no sweep file"):
        dco_post.read_sweep(tmp_path / "absent.txt")


def test_garbled_line():
    with pytest.raises(MeasureError, match="cannot read"):
        dco_post.read_sweep(CASES / "sweep_garbled.txt")


def test_truncated_sweep():
    with pytest.raises(MeasureError, match="band ends missing"):
        dco_post.read_sweep(CASES / "sweep_truncated.txt")


def test_failed_measure():
    with pytest.raises(MeasureError, match="not measured"):
        dco_post.read_sweep(CASES / "sweep_failed_measure.txt")


def test_scan_missing_code():
    with pytest.raises(MeasureError, match="codes of the fine scan missing, first 131"):
        dco_post.read_sweep(CASES / "scan_missing_code.txt")


def test_scan_garbled():
    with pytest.raises(MeasureError, match="cannot read"):
        dco_post.read_sweep(CASES / "scan_garbled.txt")


def test_scan_on_two_bands(tmp_path):
    path = write(tmp_path, linear_plan(), {})
    path.write_text(path.read_text() + "scan 11 0 7.900000E+08\n")
    with pytest.raises(MeasureError, match="scanned twice"):
        dco_post.read_sweep(path)


def test_no_gain_runs():
    freqs, powers = linear_plan(), {}
    freqs[(10, 128)] = 785 * MHZ
    powers[(10, 128)] = 1.1e-3
    with pytest.raises(MeasureError, match="no band has the fine gain runs"):
        dco_post.plan_figures(freqs, powers, linear_scan())


def test_missing_presets(tmp_path):
    path = write(tmp_path, linear_plan(), {})
    with pytest.raises(MeasureError, match="fine code 128"):
        dco_post.figures(*dco_post.read_sweep(path))


def test_main_fails_loudly(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco_post.main(["dco_post"]) == 1
    assert "no sweep file" in capsys.readouterr().err


# TRIM CODES

def write_plans(tmp_path, plans, ends, fine_trim):
    """A sweep file with a band plan at each code of plans, the fine runs last at fine_trim."""
    path = tmp_path / "dco_sweep.txt"
    lines = [f"end {t} {b} 128 {v * MHZ:.6E}" for (t, b), v in ends.items()]
    for trim in [t for t in plans if t != fine_trim] + [fine_trim]:
        freqs, powers = plans[trim], {}
        lines.append(f"trim {trim}")
        if trim == fine_trim:
            add_presets(freqs, powers, 10, 785.5, 791.0, 779.0)
            lines += [f"power {b} {f} {v:.6E}" for (b, f), v in powers.items()]
            lines += [f"scan 10 {f} {v:.6E}" for f, v in linear_scan().items()]
        lines += [f"freq {b} {f} {v:.6E}" for (b, f), v in freqs.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trim_up_for_a_slow_ring():
    ends = {(1, 31): 300, (1, 0): 700, (2, 0): 790, (3, 0): 820}
    assert dco_post.trim_codes({k: v * MHZ for k, v in ends.items()}) == (1, 3, 2)


def test_trim_down_for_a_fast_ring():
    ends = {(1, 31): 650, (1, 0): 1300, (0, 31): 560}
    assert dco_post.trim_codes({k: v * MHZ for k, v in ends.items()}) == (0, 1, 1)


def test_trim_stops_at_the_top_code():
    ends = {(1, 31): 300, (1, 0): 500}
    ends.update({(t, 0): 500 + 10 * t for t in range(2, 8)})
    assert dco_post.trim_codes({k: v * MHZ for k, v in ends.items()}) == (1, 7, 7)


def test_trim_search_run_missing():
    with pytest.raises(MeasureError, match="no TRIM search run at TRIM 2"):
        dco_post.trim_codes({(1, 31): 300 * MHZ, (1, 0): 700 * MHZ})


def test_figures_over_every_code(tmp_path):
    slow, fast = linear_plan(top=790), linear_plan(step=15, span=20, top=880)
    ends = {(1, 31): 100, (1, 0): 780, (2, 0): 880}
    path = write_plans(tmp_path, {1: slow, 2: fast}, ends, fine_trim=2)
    values = dco_post.figures(*dco_post.read_sweep(path))
    assert values["fmax_mhz"] == pytest.approx(880)
    assert values["fmin_mhz"] == pytest.approx(790 - 20 * 31 - 50)
    # 5 MHz shared over a 15 MHz step at TRIM 2
    assert values["overlap_pct"] == pytest.approx(100 / 3)
    assert (values["trim_low"], values["trim_high"], values["trim_785"]) == (1, 2, 2)


def test_plans_short_of_the_reach(tmp_path):
    ends = {(1, 31): 100, (1, 0): 780, (2, 0): 880}
    path = write_plans(tmp_path, {1: linear_plan(top=790)}, ends, fine_trim=1)
    with pytest.raises(MeasureError, match="the search reaches 1 to 2"):
        dco_post.figures(*dco_post.read_sweep(path))


def test_fine_runs_at_the_wrong_code(tmp_path):
    ends = {(1, 31): 100, (1, 0): 780, (2, 0): 880}
    path = write_plans(tmp_path, {1: linear_plan(top=790), 2: linear_plan(top=880)}, ends, fine_trim=1)
    with pytest.raises(MeasureError, match="a search for 785 MHz leaves 2"):
        dco_post.figures(*dco_post.read_sweep(path))


def test_scan_outside_the_last_plan(tmp_path):
    ends = {(1, 31): 100, (1, 0): 780, (2, 0): 880}
    path = write_plans(tmp_path, {1: linear_plan(top=790), 2: linear_plan(top=880)}, ends, fine_trim=1)
    text = path.read_text().replace("trim 2\n", "trim 2\nscan 10 3 7.9E+08\n")
    path.write_text(text)
    with pytest.raises(MeasureError, match="fine scan outside the last TRIM code"):
        dco_post.read_sweep(path)


def test_run_before_any_code(tmp_path):
    path = tmp_path / "dco_sweep.txt"
    path.write_text("freq 0 0 1.0E+09\ntrim 1\n")
    with pytest.raises(MeasureError, match="before the first TRIM code"):
        dco_post.read_sweep(path)
