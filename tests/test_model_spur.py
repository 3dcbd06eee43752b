import math

import numpy as np
import pytest

from telsil import measure, model
from telsil.measure import MeasureError

PERIOD = 1000.0  # ps
REFERENCE = 20


def edges(cycles, depth=0.0, phase=0.3, drift=0.0, harmonic=0.0, offset=123.0):
    """1 GHz edges in ps with a 50 MHz phase modulation of peak depth ps, a slow drift in ps a
    reference cycle and a 100 MHz component."""
    count = np.arange(cycles * REFERENCE)
    return (offset + count * PERIOD + depth * np.sin(2 * np.pi * count / REFERENCE + phase)
            + drift * count / REFERENCE + harmonic * np.cos(4 * np.pi * count / REFERENCE))


# SIDEBANDS

def test_sideband_level_of_a_known_modulation():
    assert model.sideband_dbc(0.02) == pytest.approx(-40.0, abs=1e-9)
    assert model.sideband_dbc(2e-3) == pytest.approx(-60.0, abs=1e-9)


def test_sideband_of_no_modulation_fails():
    with pytest.raises(MeasureError):
        model.sideband_dbc(0.0)


def test_spur_of_a_synthetic_modulation():
    depth = 10.0
    theta = 2 * np.pi * depth / PERIOD
    spur, measured = model.reference_spur(edges(128, depth))
    assert measured == pytest.approx(theta, rel=1e-4)
    assert spur == pytest.approx(20 * math.log10(theta / 2), abs=1e-3)
    assert spur == pytest.approx(-30.06, abs=0.01)


def test_spur_tracks_depth_by_6_db_a_factor_of_two():
    small, _ = model.reference_spur(edges(64, 2.0))
    large, _ = model.reference_spur(edges(64, 4.0))
    assert large - small == pytest.approx(20 * math.log10(2), abs=1e-4)


def test_spur_ignores_drift_harmonic_and_start():
    clean, _ = model.reference_spur(edges(128, 5.0))
    busy, _ = model.reference_spur(edges(128, 5.0, phase=2.0, drift=0.5, harmonic=20.0, offset=-400.0))
    assert busy == pytest.approx(clean, abs=0.01)


def test_spur_drops_a_partial_reference_cycle():
    whole, _ = model.reference_spur(edges(64, 5.0))
    extra, _ = model.reference_spur(edges(65, 5.0)[:64 * REFERENCE + 7])
    assert extra == pytest.approx(whole, abs=1e-6)


def test_tone_needs_whole_cycles():
    with pytest.raises(MeasureError):
        model.tone_amplitude(np.zeros(REFERENCE * 4 + 3))


@pytest.mark.parametrize("broken", [
    np.array([]),
    edges(1),
    np.where(np.arange(REFERENCE * 8) == 40, np.nan, edges(8)),
    np.delete(edges(8), 50),
    edges(8)[::-1],
])
def test_garbled_edges_fail(broken):
    with pytest.raises(MeasureError):
        model.reference_spur(broken)


# EDGES FROM THE INTEGRATED PHASE

def modulated_phase(t, frequency=1e9, start=0.3, depth=5e-12):
    """DCO phase in cycles with a 50 MHz modulation of peak depth s."""
    return start + frequency * (t + depth * np.sin(2 * np.pi * 50e6 * t))


def test_edges_of_a_plain_ramp():
    t = np.arange(0, 10e-9, 3.5e-12)
    found = model.phase_edges(t, 0.3 + 1.05e9 * t)
    assert found.size == 10
    assert np.allclose(found, (np.arange(1, 11) - 0.3) / 1.05e9, rtol=0, atol=1e-18)


def test_edges_carry_the_phase_modulation_into_the_spur():
    t = np.arange(0, 2.6e-6, 7e-12)
    found = model.phase_edges(t, modulated_phase(t)) * 1e12
    spur, theta = model.reference_spur(found)
    assert theta == pytest.approx(2 * np.pi * 5.0 / PERIOD, rel=1e-3)
    assert spur == pytest.approx(-36.08, abs=0.01)


def test_edges_agree_with_the_output_crossings():
    t = np.arange(0, 200e-9, 0.25e-12)
    phase = modulated_phase(t)
    output = 0.9 * (1 + np.tanh(20 * np.sin(2 * np.pi * phase)))
    crossings = measure.crossings(t, output, 0.9, "rise")
    assert np.allclose(model.phase_edges(t, phase), crossings, rtol=0, atol=1e-15)


def test_repeated_time_points_are_read_once():
    t = np.array([0.0, 0.4e-9, 0.4e-9, 0.9e-9, 1.3e-9])
    phase = np.array([0.6, 1.0 - 0.2, 1.0 - 0.2, 1.3, 1.7])
    assert model.phase_edges(t, phase) == pytest.approx([0.4e-9 + 0.2 / 0.5 * 0.5e-9], abs=1e-18)


@pytest.mark.parametrize("t, phase", [
    (np.array([0.0]), np.array([0.5])),
    (np.arange(4) * 1e-10, np.array([0.1, 0.6, np.nan, 1.6])),
    (np.array([0.0, 2e-10, 1e-10, 3e-10]), np.array([0.1, 0.3, 0.5, 0.7])),
    (np.arange(3) * 1e-9, np.array([0.1, 1.5, 3.2])),
    (np.arange(4) * 1e-10, np.arange(3) * 0.1),
])
def test_garbled_phase_fails(t, phase):
    with pytest.raises(MeasureError):
        model.phase_edges(t, phase)


# INJECTION TRANSFER

def test_transfer_of_full_pull_passes_everything():
    assert model.injection_transfer(1.0) == pytest.approx(1.0)


def test_transfer_falls_with_weaker_pull():
    weak, strong = model.injection_transfer(0.1), model.injection_transfer(0.25)
    assert weak < strong < 1
    # |1 - 0.9 exp(-j 2 pi / 10)| by hand
    assert weak == pytest.approx(0.1 / math.hypot(1 - 0.9 * math.cos(0.2 * math.pi), 0.9 * math.sin(0.2 * math.pi)))


def test_transfer_refuses_rho_beta_outside_one():
    with pytest.raises(ValueError):
        model.injection_transfer(0.0)
    with pytest.raises(ValueError):
        model.injection_transfer(1.5)


def test_estimate_of_one_late_path():
    p = dict(model.PARAMETERS, tap_errors=[0.0] * 10, path_delays=[150.0] * 9 + [180.0],
             pull_table=[(-500.0, 250.0), (0.0, 0.0), (500.0, -250.0)])
    spur, component, ring = model.spur_estimate(p, 1.0)
    # a 30 ps step on one phase of ten has a reference-rate component of 2 x 30 / 10
    assert component == pytest.approx(6.0)
    assert ring == pytest.approx(6.0 * model.injection_transfer(0.5))
    assert spur == pytest.approx(20 * math.log10(np.pi * ring / PERIOD), abs=1e-9)


# PULL ZERO AND CALIBRATION RESIDUAL

def test_pull_zero_and_slope():
    zero, beta = model.pull_zero([(-300.0, 64.0), (20.0, 0.0), (200.0, -36.0), (600.0, 40.0)])
    assert zero == pytest.approx(20.0)
    assert beta == pytest.approx(0.2)
    late_weak = model.pull_zero([(-300.0, 64.0), (20.0, 0.0), (200.0, -18.0), (600.0, 40.0)])
    assert late_weak[1] == pytest.approx(0.15)


def test_pull_zero_takes_the_stable_zero_nearest_zero_offset():
    table = [(-1400.0, -50.0), (-1200.0, 50.0), (-1000.0, 0.0), (-800.0, -50.0),
             (-200.0, 50.0), (40.0, 0.0), (200.0, -50.0)]
    assert model.pull_zero(table)[0] == pytest.approx(40.0)


@pytest.mark.parametrize("table", [[(0.0, 1.0)], [(0.0, 1.0), (10.0, 2.0)], [(10.0, 1.0), (0.0, -1.0)],
                                   [(0.0, math.nan), (10.0, -1.0)]])
def test_pull_zero_of_a_broken_table_fails(table):
    with pytest.raises(MeasureError):
        model.pull_zero(table)


def test_residual_is_the_trim_error_in_ps():
    p = dict(model.PARAMETERS)
    coarse, fine = model.dll_code(p)
    ideal = model.ideal_trim(p, coarse, fine)
    for trims in (3, -2):
        trim = round(ideal) + trims
        assert model.calibration_residual(p, trim, coarse, fine) == pytest.approx(
            (trim - ideal) * p["trim_lsb"])


def test_residual_counts_a_whole_ring_period_as_none():
    p = dict(model.PARAMETERS, trim_lsb=10.0)
    coarse, fine = model.dll_code(p)
    ideal = model.ideal_trim(p, coarse, fine)
    assert model.calibration_residual(p, ideal + 100 + 2, coarse, fine) == pytest.approx(20.0)


def test_ideal_trim_follows_the_pfd_zero():
    p = dict(model.PARAMETERS, tdc_zero=0.0)
    coarse, fine = model.dll_code(p)
    later = dict(p, tdc_zero=16.0)
    assert model.ideal_trim(later, coarse, fine) - model.ideal_trim(p, coarse, fine) == pytest.approx(2.0)


# STEP BANDWIDTH

def first_order(pole, cycles=80):
    return 1 - pole ** (np.arange(cycles) + 1)


def first_order_bandwidth(pole, period=20e-9):
    # |(1 - a) / (1 - a exp(-jw))|^2 = 1/2
    cosine = (1 + pole ** 2 - 2 * (1 - pole) ** 2) / (2 * pole)
    return math.acos(cosine) / (2 * math.pi * period)


@pytest.mark.parametrize("pole", [0.8, 0.9, 0.95])
def test_bandwidth_of_a_first_order_loop(pole):
    step = 150.0
    measured = model.step_bandwidth(step * first_order(pole, 200), step)
    assert measured == pytest.approx(first_order_bandwidth(pole), rel=0.01)


def test_bandwidth_halves_for_a_slower_loop():
    fast = model.step_bandwidth(first_order(0.9, 200), 1.0)
    slow = model.step_bandwidth(first_order(0.9 ** 0.5, 200), 1.0)
    assert slow / fast == pytest.approx(0.5, rel=0.05)


def test_bandwidth_of_a_negative_step():
    assert model.step_bandwidth(-50 * first_order(0.9, 200), -50.0) == pytest.approx(
        first_order_bandwidth(0.9), rel=0.01)


@pytest.mark.parametrize("response, step", [
    (first_order(0.9, 5), 1.0),
    (first_order(0.99, 40), 1.0),
    (first_order(0.9, 40), 0.0),
    (np.where(np.arange(40) == 3, np.nan, first_order(0.9, 40)), 1.0),
])
def test_bandwidth_of_a_bad_response_fails(response, step):
    with pytest.raises(MeasureError):
        model.step_bandwidth(response, step)


# SETTLING

def test_settling_counts_cycles_to_the_last_sample_outside_the_band():
    response = np.array([50.0, 120.0, 170.0, 250.0, 230.0, 210.0, 195.0, 200.0])
    assert model.settling_cycles(response, 200.0) == 4
    assert model.settling_cycles(np.full(6, 190.0), 200.0) == 0


def test_settling_of_a_negative_step():
    assert model.settling_cycles(np.array([-20.0, -90.0, -95.0, -100.0]), -100.0) == 1


def test_a_response_outside_the_band_at_its_end_has_no_settling():
    assert model.settling_cycles(np.array([100.0, 190.0, 200.0, 245.0]), 200.0) is None


@pytest.mark.parametrize("response, step", [(np.array([]), 200.0), (np.array([1.0, np.nan]), 200.0),
                                            (np.array([1.0, 2.0]), 0.0)])
def test_settling_of_a_bad_response_fails(response, step):
    with pytest.raises(MeasureError):
        model.settling_cycles(response, step)


# COLD START

def test_start_positions_spread_over_two_dco_periods():
    positions = [model.start_position(index) for index in range(model.START_PHASES)]
    assert positions[0] == (0, 0.0)
    assert positions[1] == (0, 0.25)
    assert positions[5] == (1, 0.25)
    assert sorted(half + phase for half, phase in positions) == pytest.approx(np.arange(8) * 0.25)


def log(steps, injection):
    return {"time_ns": 20.0 + 20.0 * np.arange(len(steps)), "step": np.array(steps, dtype=float),
            "injection": np.array(injection, dtype=float)}


def test_lock_time_is_the_first_held_run_cycle():
    steps = [0, 0, 3, 3, 4, 4, 5, 5, 3, 4, 5, 5, 5]
    injection = [0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 1, 1, 1]
    assert model.lock_time(log(steps, injection)) == pytest.approx(0.22)


def test_lock_time_needs_injection_on():
    assert model.lock_time(log([0, 3, 4, 5, 5], [0, 0, 1, 0, 0])) is None


def test_lock_time_of_a_run_that_ends_unlocked():
    assert model.lock_time(log([0, 3, 4, 5, 3], [0, 0, 1, 1, 0])) is None
