import numpy as np
import pytest

from telsil import measure
from telsil.measure import (
    MeasureError,
    crossings,
    duty_cycle,
    edge_offsets,
    flat_span,
    frequency,
    injection_errors,
    periods,
    phase_error,
    pull_curve,
    pull_points,
    tap_errors,
    worst,
    worst_tap,
)

PS = 1e-12
NS = 1e-9


def square(period, duty, cycles, edge=50 * PS, high=1.8, step=1 * PS):
    """Trapezoid clock sampled every step; duty is measured at half swing."""
    corners_t, corners_v = [], []
    for k in range(cycles):
        start = k * period
        width = duty * period
        corners_t += [start, start + edge, start + width, start + width + edge]
        corners_v += [0.0, high, high, 0.0]
    t = np.arange(0.0, cycles * period + step / 2, step)
    return t, np.interp(t, corners_t, corners_v)


# CROSSINGS

def test_crossings_of_a_triangle():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 0.0, 1.0]
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75])
    assert crossings(t, v, 0.25, "both") == pytest.approx([0.25, 1.75, 2.25])


def test_sample_on_level_counts_once_each_way():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 0.5, 0.0, 0.0]
    assert crossings(t, v, 0.5, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([1.0])


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, np.nan], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_crossings_rejects_bad_waveforms(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# FREQUENCY AND DUTY

def test_1ghz_clock_at_40_percent():
    t, v = square(1 * NS, 0.4, 8)
    assert frequency(t, v, 0.9) == pytest.approx(1.000e9, rel=1e-6)
    assert duty_cycle(t, v, 0.9) == pytest.approx(40.0, abs=0.01)
    assert duty_cycle(t, 1.8 - v, 0.9) == pytest.approx(60.0, abs=0.01)


def test_skip_drops_the_start():
    t_slow, v_slow = square(2 * NS, 0.5, 3)
    t_fast, v_fast = square(1 * NS, 0.25, 5)
    t = np.concatenate([t_slow, t_fast[1:] + t_slow[-1]])
    v = np.concatenate([v_slow, v_fast[1:]])

    assert frequency(t, v, 0.9) < 0.8e9
    assert frequency(t, v, 0.9, skip=3) == pytest.approx(1e9, rel=1e-6)
    assert duty_cycle(t, v, 0.9, skip=3) == pytest.approx(25.0, abs=0.01)


def test_periods():
    assert periods([0.0, 1 * NS, 3 * NS]) == pytest.approx([1 * NS, 2 * NS])
    with pytest.raises(MeasureError):
        periods([1 * NS])
    with pytest.raises(MeasureError):
        periods([2 * NS, 1 * NS])


def test_too_few_edges():
    t, v = square(1 * NS, 0.4, 3)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.9, skip=2)
    with pytest.raises(MeasureError):
        duty_cycle(t, v, 0.9, skip=2)
    with pytest.raises(MeasureError):
        frequency(t, np.zeros_like(t), 0.9)


# DIVIDER PHASE

def test_divider_late_is_positive():
    ref = np.arange(12) * 20 * NS
    assert edge_offsets(ref, ref + 30 * PS) == pytest.approx(np.full(12, 30 * PS))
    assert edge_offsets(ref, ref - 30 * PS) == pytest.approx(np.full(12, -30 * PS))


def test_edges_beyond_half_a_period_stay_unpaired():
    ref = np.arange(4) * 20 * NS
    div = np.array([ref[0] + 5 * PS, ref[2] + 12 * NS, ref[3] - 8 * PS])
    offsets = edge_offsets(ref, div)
    assert offsets[0] == pytest.approx(5 * PS)
    assert np.isnan(offsets[1]) and np.isnan(offsets[2])
    assert offsets[3] == pytest.approx(-8 * PS)


def test_phase_error_over_the_last_edges():
    ref = np.arange(15) * 20 * NS
    offsets = np.full(15, 10 * PS)
    offsets[0] = 900 * PS
    offsets[9] = -40 * PS
    offsets[12] = 25 * PS
    assert phase_error(ref, ref + offsets, last=10) == pytest.approx(40 * PS)
    assert phase_error(ref, ref + offsets, last=15) == pytest.approx(900 * PS)

    with pytest.raises(MeasureError):
        phase_error(ref, ref[:8] + offsets[:8], last=10)


# DLL TAPS

def test_tap_errors_and_one_late_tap():
    step = 2 * NS
    skew = np.zeros(11)
    skew[1:] = np.linspace(-3, 6, 10) * PS
    skew[7] = 30 * PS

    starts = np.arange(4) * 20 * NS
    taps = [starts + k * step + skew[k] for k in range(11)]
    taps[0] = starts

    # cycle 3 misses tap 4, so only cycles 0 to 2 count
    taps[4] = taps[4][:3]
    taps[4][1] += 0.1 * PS
    errors = tap_errors(taps, step)

    expected = skew[1:].copy()
    expected[3] += 0.1 * PS / 3
    assert errors == pytest.approx(expected, abs=1e-15)
    k, value = worst_tap(errors)
    assert k == 7
    assert value == pytest.approx(30 * PS)


def test_tap_errors_without_a_whole_cycle():
    step = 2 * NS
    taps = [np.array([0.0])] + [np.array([k * step]) for k in range(1, 11)]
    taps[10] = np.array([10 * step + 1.5 * NS])
    with pytest.raises(MeasureError):
        tap_errors(taps, step)


@pytest.mark.parametrize("values, index, value", [
    ([3.0, -7.0], 1, -7.0),
    ([-7.0, 3.0], 0, -7.0),
    ([5.0, -5.0], 0, 5.0),
    ([-5.0, 5.0], 0, -5.0),
    ([0.0, 2.0, -2.0, 1.0], 1, 2.0),
])
def test_worst_in_either_order(values, index, value):
    assert worst(values) == (index, value)
    assert worst_tap(values) == (index + 1, value)


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_rejects_bad_input(values):
    with pytest.raises(MeasureError):
        worst(values)


# PULL CURVE

def kinked_pull(offsets, zero=25 * PS, early=0.3, late=0.4):
    return np.where(offsets < zero, early * (zero - offsets), -late * (offsets - zero))


def test_pull_curve_zero_and_slopes():
    offsets = np.arange(-500, 501, 10) * PS
    order = np.random.default_rng(1).permutation(offsets.size)
    result = pull_curve(offsets[order], kinked_pull(offsets)[order])

    assert result["zero"] == pytest.approx(25 * PS, rel=0.01)
    assert result["beta_early"] == pytest.approx(0.3, rel=0.01)
    assert result["beta_late"] == pytest.approx(0.4, rel=0.01)
    assert result["zero_crossings"] == 1
    assert result["stable_zeros"] == 1
    assert result["flat"] == 0.0


def test_reversed_pull_has_no_stable_zero():
    offsets = np.arange(-500, 501, 10) * PS
    with pytest.raises(MeasureError):
        pull_curve(offsets, -kinked_pull(offsets))


def test_pull_over_two_periods():
    offsets = np.arange(-1000, 1000, 10) * PS
    shifts = -100 * PS * np.sin(2 * np.pi * (offsets - 25 * PS) / NS)
    result = pull_curve(offsets, shifts)
    assert result["zero_crossings"] == 4
    assert result["stable_zeros"] == 2
    assert result["zero"] == pytest.approx(25 * PS, rel=0.01)


def test_pull_curve_plateau():
    offsets = np.arange(-500, 501, 10) * PS
    shifts = kinked_pull(offsets)
    shifts[(offsets >= -400 * PS) & (offsets <= -200 * PS)] = 0.3 * PS
    result = pull_curve(offsets, shifts)
    assert result["flat"] == pytest.approx(200 * PS)
    assert result["zero_crossings"] == 1


@pytest.mark.parametrize("offsets, shifts", [
    ([], []),
    ([0.0, 1.0], [1.0]),
    ([0.0, np.nan], [1.0, -1.0]),
])
def test_pull_curve_rejects_bad_input(offsets, shifts):
    with pytest.raises(MeasureError):
        pull_curve(offsets, shifts)


def pulsed_ring(centres, advances, period=NS, count=200):
    """Ring crossings every period, each pulse moving every later crossing earlier by its advance."""
    free = np.arange(count) * period
    moved = free.copy()
    for centre, advance in zip(centres, advances):
        moved[free > centre] -= advance
    return moved


def test_pull_points_offsets_and_shifts():
    centres = np.array([10.2, 20.9, 31.45, 40.0]) * NS + np.array([0, 0, 0, 30]) * PS
    advances = np.array([20, -35, 5, -10]) * PS
    offsets, shifts = pull_points(pulsed_ring(centres, advances), centres)

    # each pulse lands on the ring as already moved by the pulses before it
    landed = centres + np.cumsum(np.append(0, advances[:-1]))
    expected = (landed / NS + 0.5) % 1 * NS - 0.5 * NS
    assert offsets == pytest.approx(expected, abs=1e-3 * PS)
    assert shifts == pytest.approx(advances, abs=1e-3 * PS)


def test_pull_points_skip_pulses_without_crossings():
    centres = np.array([1.2, 10.3, 198.5]) * NS
    offsets, shifts = pull_points(pulsed_ring(centres, [0, 15 * PS, 0]), centres)
    assert offsets == pytest.approx([0.3 * NS])
    assert shifts == pytest.approx([15 * PS])


@pytest.mark.parametrize("crossings, centres", [
    (np.arange(50) * NS, []),
    (np.arange(50)[::-1] * NS, [10.2 * NS]),
    (np.arange(50) * NS, [np.nan]),
])
def test_pull_points_reject_bad_input(crossings, centres):
    with pytest.raises(MeasureError):
        pull_points(crossings, centres)


# INJECTION ERRORS

def test_injection_errors_per_phase():
    ring = np.arange(200) * NS
    zero = -20 * PS
    phase_error_by_index = np.array([5, 7, 2, 5, 9, 5, 5, 5, 1, 0]) * PS
    phases = np.array([k % 9 for k in range(180)])
    pulses = ring[10:190] + zero + phase_error_by_index[phases]

    errors, common, spread = injection_errors(pulses, phases, ring, zero)

    assert errors[:9] == pytest.approx(phase_error_by_index[:9], abs=1e-16)
    assert np.isnan(errors[9])
    assert common == pytest.approx(np.mean(phase_error_by_index[:9]))
    assert spread == pytest.approx(9 * PS - common)


@pytest.mark.parametrize("phases", [[0, 10], [-1, 0], [0]])
def test_injection_errors_rejects_bad_phase_index(phases):
    with pytest.raises(MeasureError):
        injection_errors([1 * NS, 2 * NS], phases, [1 * NS, 2 * NS], 0.0)


def test_injection_errors_rejects_empty_input():
    with pytest.raises(MeasureError):
        injection_errors([], [], [1 * NS], 0.0)
    with pytest.raises(MeasureError):
        injection_errors([1 * NS], [0], [], 0.0)


def test_flat_span_picks_widest_quiet_run_in_offset_order():
    offsets = np.array([30e-12, 0.0, 10e-12, 20e-12, 40e-12, 50e-12, 60e-12])
    shifts = np.array([0.5e-12, 5e-12, 0.2e-12, 0.3e-12, 3e-12, 0.1e-12, 0.4e-12])
    assert flat_span(offsets, shifts) == pytest.approx(20e-12)
    assert flat_span(offsets[::-1], shifts[::-1]) == pytest.approx(20e-12)


# CLOSED-LOOP FIGURES

def _injection_train(trim_offset, references, latency=1.3e-9, tap_step=2e-9):
    """Pulses of phases 1 to 10 after each reference edge, every one trim_offset off its ideal."""
    centres, phases = [], []
    for reference in references[:-1]:
        for k in range(1, 11):
            centres.append(reference + k * tap_step + latency + trim_offset)
            phases.append(k)
    return np.array(centres), np.array(phases)


def test_reference_injection_errors_follow_a_trim_offset():
    references = 5e-9 + 20e-9 * np.arange(6)
    ideal = 0.3e-9  # latency less the whole ring periods
    base = measure.reference_injection_errors(*_injection_train(0.0, references), references, ideal)
    planted = measure.reference_injection_errors(*_injection_train(40e-12, references), references, ideal)
    assert base[1] == pytest.approx(0.0, abs=1e-15)
    assert planted[1] - base[1] == pytest.approx(40e-12)
    assert np.all(planted[3] == 5)


def test_reference_injection_errors_do_not_follow_a_pulled_ring():
    # The ring sits on the pulses whatever the trim, so only the reference can show the offset.
    references = 5e-9 + 20e-9 * np.arange(4)
    centres, phases = _injection_train(40e-12, references)
    errors, common, spread, _ = measure.reference_injection_errors(centres, phases, references, 0.3e-9)
    assert common == pytest.approx(40e-12)
    assert spread == pytest.approx(0.0, abs=1e-15)


def test_reference_injection_errors_fail_on_a_phase_that_never_fired():
    references = 5e-9 + 20e-9 * np.arange(4)
    centres, phases = _injection_train(0.0, references)
    keep = phases != 7
    with pytest.raises(measure.MeasureError, match="phase 7 never fired"):
        measure.reference_injection_errors(centres[keep], phases[keep], references, 0.3e-9)


def test_reference_injection_errors_take_the_launching_edge_of_phase_10():
    # Phase 10 lands after the next reference edge; a step at that edge must not move it.
    references = np.array([5e-9, 25e-9, 45.02e-9])
    centres = np.array([references[0] + k * 2e-9 + 1.3e-9 for k in range(1, 11)])
    errors, *_ = measure.reference_injection_errors(centres, np.arange(1, 11), references, 0.3e-9)
    assert np.allclose(errors, 0.0, atol=1e-15)


def test_cycle_counts_show_a_slip():
    references = 20e-9 * np.arange(6)
    ring = np.arange(0.1e-9, 110e-9, 1e-9)
    assert list(measure.cycle_counts(ring, references)) == [20] * 5
    slipped = np.concatenate([ring[ring < 50e-9], ring[ring > 50e-9] + 1e-9])
    counts = measure.cycle_counts(slipped, references)
    assert np.count_nonzero(counts != 20) == 1


def test_correction_errors_from_the_pfd_zero():
    zero = 8e-12
    offsets = zero + np.array([-20e-12, 20e-12, 5e-12, -25e-12, 30e-12])
    right = np.sign(offsets - zero)
    assert measure.correction_errors(offsets, right, zero) == (0, 2, 2)
    # measured from zero skew, the +5 ps cycle would count and look wrong
    assert measure.correction_errors(offsets, right * np.array([1, 1, -1, 1, 1]), zero)[0] == 0
    assert measure.correction_errors(offsets, -right, zero)[0] == 4


def test_correction_errors_need_both_signs():
    errors, late, early = measure.correction_errors([30e-12, 40e-12], [1.0, 1.0], 0.0)
    assert errors is None and (late, early) == (2, 0)


# MODEL AGREEMENT

def pulled_back(beta, lead_in=4, cycles=10, step=-20.0):
    """Divider offsets in ps of a loop whose injection takes back beta of the offset each cycle,
    after a reference step at the end of the lead-in."""
    offsets = np.zeros(lead_in + cycles)
    value = 0.0
    for k in range(lead_in, lead_in + cycles):
        value = step if k == lead_in else value * (1 - beta)
        offsets[k] = value
    return offsets


def test_equal_trajectories_with_different_dither_agree():
    measured = pulled_back(0.6) + 7.0
    replayed = pulled_back(0.6) - 3.0
    assert measure.trajectory_gap(replayed, measured, 4, 10, 20.0) == pytest.approx(0.0, abs=1e-9)


def test_pull_forty_percent_low_is_over_twenty_percent():
    gap = measure.trajectory_gap(pulled_back(0.6 * 0.6), pulled_back(0.6), 4, 10, 20.0)
    assert gap > 20.0


def test_trajectory_gap_counts_only_measured_cycles():
    replayed = pulled_back(0.6)
    measured = replayed.copy()
    measured[-1] += 50.0
    assert measure.trajectory_gap(replayed, measured[:-1], 4, 9, 20.0) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("replayed, lead_in, cycles, step", [
    (pulled_back(0.6)[:10], 4, 10, 20.0),
    (np.full(14, np.nan), 4, 10, 20.0),
    (pulled_back(0.6), 0, 10, 20.0),
    (pulled_back(0.6), 4, 10, 0.0),
])
def test_trajectory_gap_refuses_bad_input(replayed, lead_in, cycles, step):
    with pytest.raises(MeasureError):
        measure.trajectory_gap(replayed, pulled_back(0.6), lead_in, cycles, step)


def off_mode_loop(step=160.0, lead_in=3, cycles=12, ps_per_code=20.0, lsb=35.0, codes=None):
    """Divider offsets in ps of a type-II loop with a mid-rise TDC after a reference step at the
    end of the lead-in, and the fine codes its PI filter drove. With codes given, the loop replays
    them as a model fed recorded TDC values does, at its own DCO gain (ps_per_code)."""
    offsets, driven = np.zeros(lead_in + cycles), []
    value, integral = 0.0, 0.0
    for k in range(lead_in + cycles):
        if k == lead_in:
            value -= step
        offsets[k] = value
        if codes is None:
            tdc = np.sign(value) * (np.floor(abs(value) / lsb) + 0.5) if value else 0.5
            integral += tdc / 64
            code = tdc / 4 + integral
        else:
            code = codes[k]
        driven.append(code)
        value -= ps_per_code * code
    return offsets, np.array(driven)


def test_off_mode_replay_with_the_same_gain_agrees():
    measured, codes = off_mode_loop()
    replayed, _ = off_mode_loop(codes=codes)
    assert measure.trajectory_gap(replayed, measured, 3, 10, 160.0) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("gain", [0.8, 1.2])
def test_kdco_twenty_percent_off_is_over_ten_percent(gain):
    measured, codes = off_mode_loop()
    replayed, _ = off_mode_loop(ps_per_code=20.0 * gain, codes=codes)
    assert measure.trajectory_gap(replayed, measured, 3, 10, 160.0) > 10.0


def injected_decay(beta, start=100.0, cycles=5, pulses=5, lock=-6.0):
    """Divider offsets in ps of a ring that each of `pulses` pulses a cycle pulls beta of the way
    to its lock point, from `start` above it."""
    return lock + start * (1 - beta) ** (pulses * np.arange(cycles))


def test_equal_decays_agree():
    gap, area = measure.decay_comparison(injected_decay(0.2) + 3.0, injected_decay(0.2), 5)
    assert gap == pytest.approx(0.0, abs=1e-9) and area == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("pull", [0.8, 1.25])
def test_pull_twenty_percent_off_fails_the_decay_row(pull):
    gap, area = measure.decay_comparison(injected_decay(0.2 * pull), injected_decay(0.2), 5)
    assert area > 20.0
    # the largest gap alone would pass a 20% weak pull
    assert gap < 20.0 or pull > 1


def test_decay_area_counts_cycles_after_the_first():
    measured = injected_decay(0.2)
    replayed = measured.copy()
    replayed[0] += 40.0
    gap, area = measure.decay_comparison(replayed, measured, 5)
    assert area == pytest.approx(0.0, abs=1e-9) and gap > 30.0


@pytest.mark.parametrize("replayed, lead_in", [
    (injected_decay(0.2)[:3], 5),
    (np.full(5, np.nan), 5),
    (injected_decay(0.2), 2),
])
def test_decay_comparison_refuses_bad_input(replayed, lead_in):
    with pytest.raises(MeasureError):
        measure.decay_comparison(replayed, injected_decay(0.2), lead_in)


def test_decay_comparison_refuses_a_flat_trajectory():
    with pytest.raises(MeasureError):
        measure.decay_comparison(injected_decay(0.2), np.zeros(5), 5)
