import tomllib
from pathlib import Path

import numpy as np
import pytest

from funsync import snapshot_post
from funsync.measure import MeasureError, crossings, read_wrdata
from funsync.snapshot_post import analyse, counter_edges, judge_gate, main, sample_margin, summarise, thermometer

CASES = Path(__file__).parent / "cases"
CONFIG = Path(__file__).parent.parent / "signoff" / "funsync.toml"
VDD = 1.8
EDGE = 20e-12
STEP = 100e-12  # coarse phase step keeps the synthetic sweeps short
GAP = 150e-12


# SYNTHETIC SWEEP

class Sweep:
    """Waveforms of an ideal snapshot and TDC, with faults planted in chosen cycles."""

    def __init__(self, cycles=15, setup=150e-12, ckvs_delay=300e-12, comp=150e-12, start_to_tap=330e-12,
                 stage=30e-12, aperture=40e-12, ckr_delay=200e-12, snapshot_current=1e-4, tdc_current=5e-5,
                 periods=8, high=None, faults=None, phases=None, counter_delay=100e-12):
        self.faults = faults or {}
        self.tref = 10e-9
        self.period = (self.tref - STEP) / periods
        if phases is None:
            fref_rise = 2e-9 + self.tref * np.arange(cycles + 1)
        else:
            # each reference edge the first after whole CKV periods that gives the next phase
            steps = np.mod(np.diff(phases), -self.period)
            fref_rise = 2e-9 + np.concatenate(([0.0], np.cumsum(periods * self.period - steps)))
        fref_fall = fref_rise + (self.tref / 2 if high is None else high * self.period)
        ckv_rise = 0.3e-9 + self.period * np.arange(int(fref_rise[-1] / self.period) + 8)
        self.end = fref_rise[-1] + 1e-9

        self.signals = {}
        self.steps = {}
        self.digital("fref_dly", np.sort(np.concatenate((fref_rise, fref_fall))), low=True)
        self.digital("ckv", np.sort(np.concatenate((ckv_rise, ckv_rise + self.period / 2))), low=True)

        count_times = ckv_rise + counter_delay
        counts = np.arange(1, len(ckv_rise) + 1) % 32
        self.words("qword", count_times, counts)
        for bit in range(5):
            levels = (np.concatenate(([0], counts)) >> bit) & 1
            self.digital(f"q{bit}", count_times[np.diff(levels) != 0], low=True)

        ckvs, ckr, start, vpa, tdc = [], [], [], [], []
        taps = [[] for _ in range(8)]
        for k, (rise, fall) in enumerate(zip(fref_rise, fref_fall)):
            edge = int(np.flatnonzero(ckv_rise - rise >= setup)[0])
            if self.faults.get(k) == "second edge":
                edge += 1
            ckvs_rise = ckv_rise[edge] + ckvs_delay
            ckvs_fall = ckvs_rise + self.period / 2
            ckvs += [ckvs_rise, ckvs_fall]
            if self.faults.get(k) == "runt":
                ckvs += [ckvs_fall + 100e-12, ckvs_fall + 130e-12]

            retime = edge + (3 if self.faults.get(k) == "late ckr" else 2)
            ckr += [ckv_rise[retime] + ckr_delay, fall + 150e-12]

            counted = int(np.sum(count_times < ckvs_fall)) % 32
            if self.faults.get(k) == "vpa":
                counted = (counted + 1) % 32
            vpa.append((ckvs_fall + 50e-12, counted))

            begin = rise + comp
            start += [begin, fall + comp]
            crossings = begin + start_to_tap + stage * np.arange(8)
            for bit in range(8):
                taps[bit] += [crossings[bit], fall + comp + start_to_tap + stage * bit]
            code = int(np.sum(crossings < ckvs_rise + aperture))
            word = (1 << code) - 1
            if self.faults.get(k) == "bubble" and 0 < code < 7:
                word ^= 0b11 << (code - 1)
            if self.faults.get(k) == "tdc code":
                word = (1 << min(code + 2, 8)) - 1
            tdc.append((ckvs_rise + 80e-12, word))

        self.digital("ckvs", np.array(sorted(ckvs)), low=True)
        self.digital("xsnap.vck_b", np.array(sorted(ckvs)) - 10e-12, low=True)
        self.digital("ckr", np.array(ckr), low=True)
        self.digital("tdc_start", np.array(start), low=True)
        for bit in range(8):
            self.digital(f"xtdc.l{bit}", np.array(taps[bit]), low=bit % 2 == 0)
            self.digital(f"xtdc.lb{bit}", np.array(taps[bit]), low=bit % 2 == 1)
        self.words("vword", *zip(*vpa))
        self.words("tword", *zip(*tdc))
        self.snapshot_current = snapshot_current
        self.tdc_current = tdc_current

    def digital(self, name, toggles, low):
        times, levels = [0.0], [0.0 if low else VDD]
        level = levels[0]
        for toggle in toggles:
            times += [toggle - EDGE / 2, toggle + EDGE / 2]
            levels += [level, VDD - level]
            level = VDD - level
        self.signals[name] = (np.array(times), np.array(levels))

    def words(self, name, times, values):
        self.steps[name] = (np.array(times, dtype=float), np.array(values, dtype=float))

    def data(self):
        grid = [np.array([0.0, self.end])]
        grid += [times for times, _ in self.signals.values()]
        grid += [np.concatenate((times, times - 1e-15)) for times, _ in self.steps.values()]
        t = np.unique(np.concatenate(grid))
        t = t[(t >= 0) & (t <= self.end)]
        data = {"time": t, "v(vsnap)": np.full_like(t, VDD),
                "i(vsnap)": np.full_like(t, -self.snapshot_current), "i(vtdc)": np.full_like(t, -self.tdc_current)}
        for name, (times, levels) in self.signals.items():
            data[name] = np.interp(t, times, levels)
        for name, (times, values) in self.steps.items():
            index = np.searchsorted(times, t, side="right") - 1
            data[name] = np.where(index >= 0, values[np.maximum(index, 0)], 0.0)
        return data

    def write(self, path):
        data = self.data()
        names = list(data)
        header = ["time"] + [name if name.startswith(("i(", "v(")) or name.endswith("word") else f"v({name})"
                             for name in names[1:]]
        table = np.column_stack([data[name] for name in names])
        np.savetxt(path, table, header=" ".join(header), comments="", fmt="%.12e")


def run(sweep):
    return analyse(sweep.data(), max_gap=GAP, fine_gap=GAP)


def count(result, key):
    return sum(1 for cycle in result["cycles"] if cycle[key])


# CLEAN SWEEP

def test_clean_sweep_has_no_errors():
    result = run(Sweep())
    assert len(result["cycles"]) == 13
    assert count(result, "problems") == 0
    assert count(result, "tdc_problem") == 0


def test_clean_sweep_figures():
    figures, notes = summarise({800: run(Sweep()), 600: run(Sweep())})
    assert notes == []
    assert figures["errors"] == 0
    assert figures["tdc_errors"] == 0
    assert figures["tdc_stage_ps"] == pytest.approx(30, abs=0.1)
    assert figures["comp_delay_ps"] == pytest.approx(150, abs=0.1)
    assert figures["ckvs_delay_ps"] == pytest.approx(300, abs=0.1)
    assert figures["ckr_delay_800_ps"] == pytest.approx(2 * 1.2375e3 + 200 - 300, abs=0.5)
    assert 150 <= figures["gate_window_ps"] < 150 + STEP * 1e12
    assert figures["gate_refused_ps"] < 150
    assert 20 <= figures["tdc_aperture_ps"] <= 60
    assert figures["power_800_uw"] == pytest.approx(180, rel=1e-6)
    assert figures["tdc_energy_pj"] == pytest.approx(0.9, rel=1e-3)
    assert figures["tdc_power_uw"] == pytest.approx(45, rel=1e-3)
    assert figures["count_margin_ps"] == pytest.approx(1.2375e3 / 2 + 100 - 300 + 10, abs=0.5)


def test_late_counter_shrinks_the_count_margin():
    # a counter clocked half a CKV period late switches just ahead of the VPA sample and counts no error
    figures, notes = summarise({800: run(Sweep(counter_delay=100e-12 + 1.2375e-9 / 2))})
    assert figures["errors"] == 0
    assert figures["count_margin_ps"] == pytest.approx(300 - 10 - 100, abs=0.5)


def test_window_code_follows_the_start_delay():
    early = summarise({800: run(Sweep(start_to_tap=270e-12))})[0]
    late = summarise({800: run(Sweep(start_to_tap=390e-12))})[0]
    assert early["window_code"] > late["window_code"]


# PLANTED FAULTS

@pytest.mark.parametrize("fault", ["second edge", "runt", "late ckr", "vpa"])
def test_snapshot_fault_costs_one_cycle(fault):
    # in cycle 3 the first CKV edge comes 475 ps after FREF_DLY, far past any allowed setup
    result = run(Sweep(faults={3: fault}))
    wrong = [cycle["index"] for cycle in result["cycles"] if cycle["problems"]]
    assert wrong == [3]


@pytest.mark.parametrize("fault", ["bubble", "tdc code"])
def test_tdc_fault_costs_one_cycle(fault):
    # cycle 5 reads code 5, inside the line
    result = run(Sweep(faults={5: fault}))
    assert count(result, "problems") == 0
    wrong = [cycle["index"] for cycle in result["cycles"] if cycle["tdc_problem"]]
    assert wrong == [5]


@pytest.mark.parametrize("fault", [None, "second edge", "late ckr", "vpa"])
def test_short_reference_cycle(fault):
    # six CKV periods a cycle, 3.625 of them with FREF_DLY high, as in the bench
    result = run(Sweep(cycles=19, periods=6, high=3.625, faults={3: fault}))
    wrong = [cycle["index"] for cycle in result["cycles"] if cycle["problems"]]
    assert wrong == ([] if fault is None else [3])


def test_setup_outside_its_range_is_an_error():
    result = run(Sweep(setup=40e-12))
    assert count(result, "problems") > 0


def test_late_ckvs_outside_the_window_is_an_error():
    sweep = Sweep()
    data = sweep.data()
    result = analyse(data, max_gap=GAP, fine_gap=GAP)
    far = max(result["cycles"], key=lambda cycle: cycle["passed"])
    shifted = data["ckvs"].copy()
    moving = (data["time"] > far["ckvs_rise"] - 50e-12) & (data["time"] < far["ckvs_rise"] + 100e-12)
    shifted[moving] = np.interp(data["time"][moving] - 40e-12, data["time"], data["ckvs"])
    data["ckvs"] = shifted
    result = analyse(data, max_gap=GAP, fine_gap=GAP)
    assert [cycle["index"] for cycle in result["cycles"] if cycle["problems"]] == [far["index"]]


def test_gate_threshold_judged_on_both_sides():
    cycles = [{"passed": p, "refused": p - 1000e-12, "problems": []} for p in (300e-12, 200e-12, 160e-12)]
    cycles += [{"passed": 1100e-12, "refused": 140e-12, "problems": []}]
    assert 140e-12 < judge_gate(cycles) < 160e-12
    assert all(not cycle["problems"] for cycle in cycles)
    cycles.append({"passed": 1120e-12, "refused": 170e-12, "problems": []})
    judge_gate(cycles)
    assert sum(1 for cycle in cycles if cycle["problems"]) == 1


# WORST OF THE TWO SWEEPS

def test_worst_sweep_in_either_order():
    narrow = run(Sweep(setup=150e-12, tdc_current=5e-5, start_to_tap=270e-12))
    wide = run(Sweep(setup=200e-12, tdc_current=8e-5, start_to_tap=390e-12))
    alone = [summarise({800: narrow})[0], summarise({800: wide})[0]]
    assert alone[0]["gate_window_ps"] != alone[1]["gate_window_ps"]
    assert alone[0]["window_code"] != alone[1]["window_code"]
    first = summarise({800: narrow, 600: wide})[0]
    second = summarise({800: wide, 600: narrow})[0]
    for figures in (first, second):
        assert figures["gate_window_ps"] == min(one["gate_window_ps"] for one in alone)
        assert figures["gate_refused_ps"] == max(one["gate_refused_ps"] for one in alone)
        assert figures["window_code"] == max(one["window_code"] for one in alone)
        assert figures["tdc_energy_pj"] == pytest.approx(1.44, rel=1e-3)


def test_thermometer_codes():
    assert thermometer(0b00000111) == (3, True)
    assert thermometer(0b00000101) == (2, False)
    assert thermometer(0b11111111) == (8, True)


# BAD INPUT

def test_missing_vector_is_named():
    data = Sweep().data()
    del data["xtdc.lb3"]
    with pytest.raises(MeasureError, match="xtdc.lb3"):
        analyse(data, max_gap=GAP, fine_gap=GAP)


def test_sweep_with_a_phase_hole_fails():
    with pytest.raises(MeasureError, match="hole"):
        analyse(Sweep(cycles=8).data(), max_gap=GAP, fine_gap=GAP)


def fine_near_threshold(hole=None):
    """CKV phases after FREF_DLY from 775 ps, 100 ps apart down the period and 10 ps apart from 215 to 85 ps."""
    coarse = list(np.arange(775e-12, 214e-12, -100e-12))
    fine = [phase for phase in np.arange(215e-12, 84e-12, -10e-12) if hole is None or abs(phase - hole) > 9e-12]
    return coarse + fine + list(np.arange(-15e-12, -720e-12, -100e-12))


def test_sweep_fine_near_the_threshold_passes():
    result = analyse(Sweep(phases=fine_near_threshold()).data())
    assert 140e-12 < result["threshold"] < 160e-12
    assert count(result, "problems") == 0


def test_sweep_with_a_hole_near_the_threshold_fails():
    with pytest.raises(MeasureError, match="of the gate threshold"):
        analyse(Sweep(phases=fine_near_threshold(hole=165e-12)).data())
    with pytest.raises(MeasureError, match="of the gate threshold"):
        analyse(Sweep().data(), max_gap=GAP)


def test_sweep_with_a_coarse_hole_fails():
    phases = [phase for phase in fine_near_threshold() if abs(phase - 475e-12) > 1e-12]
    with pytest.raises(MeasureError, match="200 ps hole in the CKV phase"):
        analyse(Sweep(phases=phases).data())


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "snapshot_garbled.txt")


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(snapshot_post, "MAX_COARSE_GAP", GAP)
    monkeypatch.setattr(snapshot_post, "MAX_PHASE_GAP", GAP)
    for name in snapshot_post.SWEEPS.values():
        Sweep().write(tmp_path / name)
    assert main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "errors = 0" in printed
    assert "tdc_errors = 0" in printed


# RECORDED MARGIN

def recorded_margin(name):
    data = read_wrdata(CASES / "snapshot_margin" / name)
    t = data["time"]
    half = float(np.mean(data["v(vsnap)"])) / 2
    edges = counter_edges(t, data, half)
    closes = crossings(t, data[snapshot_post.SAMPLE_ENABLE], half, "fall")
    assert len(closes) >= 1
    return 1e12 * min(sample_margin(edges, close) for close in closes)


def margin_row():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    return next(row for row in rows if row["figure"] == "snapshot.count_margin_ps")["min"]


# Each case is 8 ns of the 800 MHz sweep around its VPA sample nearest a counter transition, cut by
# tests/cases/snapshot_margin/excerpt.py from a signoff sim run of the snapshot bench at tt (commit
# 1d66b20): clean_tt.txt from the bench as committed, late_counter_tt.txt from a copy with
# tests/faults/snapshot_late_counter.patch applied.
def test_recorded_clean_counter_keeps_its_margin():
    assert recorded_margin("clean_tt.txt") == pytest.approx(509.656, abs=0.01)
    assert recorded_margin("clean_tt.txt") >= margin_row()


def test_recorded_late_counter_misses_the_margin():
    assert recorded_margin("late_counter_tt.txt") == pytest.approx(60.58, abs=0.01)
    assert recorded_margin("late_counter_tt.txt") < margin_row()


def test_main_fails_without_data(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err
