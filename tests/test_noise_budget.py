import math
import pathlib

import numpy as np
import pytest

from funsync import noise_budget as nb
from funsync.spice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"
F0 = 796.5e6


# IMPULSE SENSITIVITY TO PHASE NOISE

F_FLICKER = np.logspace(3, 8, 11)


def test_white_noise_matches_hajimiri_lee():
    q_max, density = 100e-15, 1e-23
    grid = np.arange(64) / 64
    isf = (np.cos(2 * np.pi * grid) / q_max)[None]
    white = np.full((1, 1, 64), density)
    f = np.array([1e5, 1e6])
    spectrum = nb.ring_phase_noise(f, isf, white, np.zeros((1, 1, 64, F_FLICKER.size)), F_FLICKER)
    # Gamma_rms^2 = 1/2 for a cosine ISF
    expected = 0.5 * density / (2 * q_max ** 2 * (2 * np.pi * f) ** 2)
    assert spectrum == pytest.approx(expected, rel=1e-3)


def test_flicker_goes_through_the_dc_term_only():
    q_max = 100e-15
    grid = np.arange(64) / 64
    isf = ((0.3 + np.cos(2 * np.pi * grid)) / q_max)[None]
    flicker = np.broadcast_to(1e-17 / F_FLICKER, (1, 1, 64, F_FLICKER.size))
    f = np.array([1e4, 1e6])
    spectrum = nb.ring_phase_noise(f, isf, np.zeros((1, 1, 64)), flicker, F_FLICKER)
    expected = 0.3 ** 2 * (1e-17 / f) / (2 * q_max ** 2 * (2 * np.pi * f) ** 2)
    assert spectrum == pytest.approx(expected, rel=1e-3)
    assert spectrum[0] / spectrum[1] == pytest.approx(1e6, rel=1e-3)


def test_separate_devices_add_instead_of_cancelling():
    grid = np.arange(64) / 64
    isf = np.where(grid < 0.5, 1.0, -1.0)[None] * 1e13
    rising = np.where(grid < 0.5, 1e-20, 0.0)
    falling = np.where(grid < 0.5, 0.0, 1e-20)
    flicker = np.stack([rising, falling])[:, None, :, None] * np.ones(F_FLICKER.size)
    f = np.array([1e6])
    both = nb.ring_phase_noise(f, isf, np.zeros((2, 1, 64)), flicker, F_FLICKER)
    one = nb.ring_phase_noise(f, isf, np.zeros((1, 1, 64)), flicker[:1], F_FLICKER)
    assert both[0] == pytest.approx(2 * one[0], rel=1e-9)
    assert both[0] > 0


def test_bias_noise_follows_the_charging_direction():
    # a source that feeds both halves of a stage: pull-up while the ISF is positive, pull-down after
    grid = np.arange(64) / 64
    isf = np.where(grid < 0.5, 1.0, -1.0)[None] * 1e13
    sign = np.where(grid < 0.5, 1.0, -1.0)[None]
    flicker = np.full((1, 1, 64, F_FLICKER.size), 1e-20)
    f = np.array([1e6])
    coherent = nb.ring_phase_noise(f, isf, np.zeros((1, 1, 64)), flicker, F_FLICKER, sign)
    blind = nb.ring_phase_noise(f, isf, np.zeros((1, 1, 64)), flicker, F_FLICKER)
    assert coherent[0] == pytest.approx(1e26 * 1e-20 / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-6)
    assert blind[0] < 1e-6 * coherent[0]


def test_ring_noise_refuses_negative_density_and_bad_shapes():
    isf = np.ones((3, 8))
    zeros = np.zeros((1, 3, 8, F_FLICKER.size))
    with pytest.raises(nb.BudgetError, match="negative"):
        nb.ring_phase_noise([1e6], isf, -np.ones((1, 3, 8)), zeros, F_FLICKER)
    with pytest.raises(nb.BudgetError, match="shapes"):
        nb.ring_phase_noise([1e6], isf, np.ones((1, 2, 8)), zeros, F_FLICKER)
    with pytest.raises(nb.BudgetError, match="NaN"):
        nb.ring_phase_noise([1e6], isf * np.nan, np.ones((1, 3, 8)), zeros, F_FLICKER)
    with pytest.raises(nb.BudgetError, match="flicker known"):
        nb.ring_phase_noise([1e9], isf, np.ones((1, 3, 8)), zeros, F_FLICKER)


# LOOP TRANSFER

def test_loop_tracks_at_dc_and_lets_go_far_out():
    lowpass, highpass = nb.transfers([1.0, 25e6], delay=2.5e-9 + 1e-9)
    assert lowpass[0] == pytest.approx(1.0, abs=1e-6)
    assert highpass[0] < 1e-10
    assert lowpass[1] < 0.05
    assert highpass[1] == pytest.approx(1.0, abs=0.15)


def test_bandwidth_of_a_proportional_loop():
    # a proportional loop with no delay has its pole at 1 - alpha
    alpha = 0.125
    omega = math.acos(1 - alpha ** 2 / (2 * (1 - alpha)))
    assert nb.bandwidth(alpha=alpha, beta=0.0) == pytest.approx(omega * nb.F_REF / (2 * np.pi), rel=0.005)
    one = nb.bandwidth()
    two = nb.bandwidth(alpha=0.25, beta=0.25 ** 2 / 2)
    assert two / one == pytest.approx(2.0, rel=0.15)


def test_loop_delay_outside_a_period_fails():
    with pytest.raises(nb.BudgetError, match="outside one reference period"):
        nb.open_loop([1e6], delay=25e-9)


# INTEGRATION

def test_flat_spectrum_integrates_to_known_jitter():
    f = np.logspace(4, math.log10(25e6), 2000)
    jitter = nb.integrated_jitter(f, np.full_like(f, 1e-12), F0)
    expected = math.sqrt(2 * 1e-12 * (25e6 - 1e4)) / (2 * np.pi * F0)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_integration_needs_the_whole_band():
    f = np.logspace(5, math.log10(25e6), 100)
    with pytest.raises(nb.BudgetError, match="do not cover"):
        nb.integrated_jitter(f, np.ones_like(f), F0)
    f = np.logspace(4, math.log10(25e6), 100)
    with pytest.raises(nb.BudgetError, match="NaN"):
        nb.integrated_jitter(f, np.full_like(f, np.nan), F0)
    with pytest.raises(nb.BudgetError, match="increasing"):
        nb.integrated_jitter(f[::-1], np.ones_like(f), F0)


def test_wander_keeps_the_whole_code_variance():
    f = np.logspace(0, math.log10(25e6), 20000)
    spectrum = nb.wander_noise(f, 25e-12, F0)
    variance = 2 * nb._trapezoid(spectrum, f)
    assert math.sqrt(variance) / (2 * np.pi * F0) == pytest.approx(25e-12 / math.sqrt(12), rel=0.03)


def test_sigma_delta_is_flat_in_band():
    kdco = 367e3
    low = nb.sigma_delta_noise([1e3], kdco)[0]
    assert low == pytest.approx(kdco ** 2 * (1 / nb.F_REF) ** 3 * np.pi ** 2 / 3, rel=1e-3)


def test_edge_jitter_spectrum_holds_the_edge_variance():
    f = np.linspace(1, nb.F_REF / 2, 1000)
    spectrum = nb.edge_jitter_noise(f, 1e-12, F0)
    variance = 2 * nb._trapezoid(spectrum, f)
    assert math.sqrt(variance) / (2 * np.pi * F0) == pytest.approx(1e-12, rel=1e-3)


def test_stage_jitter_known_case():
    assert nb.stage_jitter(4e-23, 100e-12, 100e-6) == pytest.approx(math.sqrt(2e-25), rel=1e-9)
    with pytest.raises(nb.BudgetError):
        nb.stage_jitter(4e-23, 0.0, 100e-6)


def test_switching_window_of_a_ramp():
    t = np.linspace(0, 2e-9, 2001)
    falling = np.clip(1.8 - (t - 1e-9) * 1.8 / 200e-12, 0, 1.8)
    when, window = nb.switching_window(t, falling, 1.8, 0.9e-9)
    assert when == pytest.approx(1.1e-9, abs=1e-13)
    assert window == pytest.approx(80e-12, abs=1e-13)
    when, window = nb.switching_window(t, 1.8 - falling, 1.8, 0.9e-9)
    assert when == pytest.approx(1.1e-9, abs=1e-13)
    with pytest.raises(nb.BudgetError, match="does not switch"):
        nb.switching_window(t, np.full_like(t, 1.8), 1.8, 0.9e-9)


# SPURS

def test_spur_jitter_counts_both_sidebands_inside_the_band():
    expected = math.sqrt(2 * 1e-4) / (2 * np.pi * F0)
    assert nb.spur_jitter([(3.5e6, -40.0)], F0) == pytest.approx(expected, rel=1e-9)
    assert nb.spur_jitter([(3.5e6, -40.0), (40e6, -20.0)], F0) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(nb.BudgetError):
        nb.spur_jitter([(3.5e6,)], F0)
    with pytest.raises(nb.BudgetError):
        nb.spur_jitter([("3.5 MHz", -40)], F0)


def test_inl_spur_lands_at_the_fraction():
    (offset, level), = nb.inl_spur(15.93, F0, 4e-12)
    assert offset == pytest.approx(3.5e6, rel=1e-6)
    assert level < 20 * math.log10(np.pi * F0 * 4e-12)
    assert nb.inl_spur(16.0, F0, 4e-12) == []


# EDGE FITS

def test_phase_steps_recovers_each_kick():
    period = 1.25e-9
    n = np.arange(120)
    edges = 2e-9 + n * period + 1e-16 * n ** 2
    shifts = np.array([1e-12, -0.5e-12, 2e-12, 0.25e-12])
    kicks = []
    for index, fraction, shift in zip([10, 30, 55, 80], [0.3, 0.7, 0.2, 0.9], shifts):
        kicks.append(edges[index] + fraction * period)
        edges[index + 2:] += shift
    steps, phases, residual, fitted = nb.phase_steps(edges, kicks)
    assert steps == pytest.approx(shifts, abs=1e-16)
    assert phases == pytest.approx([0.3, 0.7, 0.2, 0.9], abs=1e-3)
    assert fitted == pytest.approx(period, rel=1e-6)
    assert residual < 1e-15


def test_phase_steps_refuses_kicks_outside_the_edges():
    edges = np.arange(20) * 1e-9
    with pytest.raises(nb.BudgetError, match="outside"):
        nb.phase_steps(edges, [0.5e-9])
    with pytest.raises(nb.BudgetError, match="closer"):
        nb.phase_steps(edges, [5.2e-9, 5.6e-9])


# TDC CODES

def test_code_edges_and_widths():
    positions = np.arange(250, 380, 5) * 1e-12
    edges_true = {3: 262.5e-12, 4: 302.5e-12, 5: 317.5e-12, 6: 372.5e-12}
    readings = np.array([2 + sum(x > edge for edge in edges_true.values()) for x in positions])
    edges = nb.code_edges(positions, readings)
    assert nb.code_width(edges, 4) == pytest.approx(15e-12, abs=1e-15)
    assert nb.code_width(edges, 5) == pytest.approx(55e-12, abs=1e-15)
    assert nb.code_width(edges, 3) == pytest.approx(40e-12, abs=1e-15)


def test_code_edges_refuse_garbled_input():
    with pytest.raises(nb.BudgetError, match="falls"):
        nb.code_edges([1e-12, 2e-12, 3e-12], [4, 3, 5])
    with pytest.raises(nb.BudgetError, match="do not bound"):
        nb.code_width({4: 300e-12}, 4)
    with pytest.raises(nb.BudgetError, match="runs from"):
        nb.code_width({4: 300e-12, 5: 290e-12}, 4)


# NOISE FILES

def test_device_noise_from_a_raw_file():
    vectors = nb.read_raw(CASES / "noise_frozen.txt")
    flicker, white, unread = nb.device_noise(vectors, 1e9)
    device = "xdco.xmn1.msky130_fd_pr__nfet_01v8"
    assert flicker[device] == pytest.approx([1e-20, 1e-21, 1e-26], rel=1e-9)
    assert white[device] == pytest.approx(4e-24, rel=1e-9)
    assert white["xbias.xr1a.x0.rend1"] == pytest.approx(9e-24, rel=1e-9)
    assert set(white) == {device, "xbias.xr1a.x0.rend1"}
    assert not unread


@pytest.mark.parametrize("name, message", [("noise_garbled.txt", "not a number"),
                                           ("noise_truncated.txt", "values for"),
                                           ("noise_missing.txt", "not found")])
def test_bad_raw_files_fail(name, message):
    with pytest.raises(nb.BudgetError, match=message):
        nb.read_raw(CASES / name)


def test_unreadable_thermal_noise_is_named_and_flicker_fails():
    vectors = nb.read_raw(CASES / "noise_frozen.txt")
    device = "xdco.xmn1.msky130_fd_pr__nfet_01v8"
    vectors[f"onoise.m.{device}.id"] = np.full(3, np.nan)
    flicker, white, unread = nb.device_noise(vectors, 1e9)
    assert unread == {device}
    assert device not in white
    assert flicker[device][0] == pytest.approx(1e-20, rel=1e-9)
    vectors[f"onoise.m.{device}.1overf"] = -vectors[f"onoise.m.{device}.1overf"]
    with pytest.raises(nb.BudgetError, match="negative"):
        nb.device_noise(vectors, 1e9)


def test_budget_needs_signoff():
    with pytest.raises(SimulationError, match="not started by signoff"):
        nb.budget(environ={})


def test_command_refuses_garbled_tdc_edges(capsys):
    with pytest.raises(SystemExit) as stop:
        nb.main(["--tdc-edges", "4=300", "5:320"])
    assert stop.value.code == 2
    assert "READING:PS" in capsys.readouterr().err


def test_command_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert nb.main([]) == 1
    assert "not started by signoff" in capsys.readouterr().err
