import numpy as np
import pytest

from telsil import characterize, model


def line_delay(p, coarse, fine):
    return p["dll_delay_min"] + coarse * p["dll_coarse_step"] + fine * p["dll_fine_step"]


def test_walk_fit_passes_both_codes():
    p = dict(model.PARAMETERS, dll_fine_step=14.0, dll_coarse_step=171 * 14.0, dll_delay_min=-5000.0)
    fitted = characterize.walk_fit(p, 10, 79, 9000.0)
    assert line_delay(fitted, 0, 128) == pytest.approx(9000.0)
    assert line_delay(fitted, 10, 79) == pytest.approx(model.REFERENCE_PERIOD)
    assert fitted["dll_fine_step"] == 14.0
    assert fitted["dll_coarse_step"] == pytest.approx((20000 - 9000 + 49 * 14.0) / 10)


def test_walk_fit_refuses_a_line_longer_at_the_start():
    p = dict(model.PARAMETERS, dll_fine_step=14.0)
    with pytest.raises(characterize.CharacterizationError):
        characterize.walk_fit(p, 10, 79, 21000.0)


def test_walk_fit_keeps_the_fit_when_lock_is_at_the_start_coarse_code():
    p = dict(model.PARAMETERS)
    assert characterize.walk_fit(p, 0, 140, 9000.0) is p


def test_characterization_failure_names_block_and_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")

    def broken():
        raise model.measure.MeasureError("no edges")
    with pytest.raises(characterize.CharacterizationError, match="pfd_tdc characterization at ss failed: no edges"):
        characterize.characterized("pfd_tdc", broken)


def test_characterization_that_is_not_finite_fails():
    with pytest.raises(characterize.CharacterizationError, match="not finite"):
        characterize.characterized("dco", lambda: {"gain": [1.0, float("nan")]})


def test_characterization_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(characterize.CharacterizationError, match="SIGNOFF_DIR"):
        characterize.blocks()


def line_with_lock_at(monkeypatch, lock, calls):
    """A line whose reciprocal delay falls linearly with the combined code, 20 ns at `lock`."""
    def tap_delays(coarse, fine):
        code = coarse * characterize.COARSE_IN_FINE + fine
        calls.append(code)
        delay = 1 / (1 / 20e-9 - 2.4e3 * (code - lock))
        return np.linspace(0.0, delay, 11)
    monkeypatch.setattr(characterize, "tap_delays", tap_delays)
    monkeypatch.setattr(characterize, "run_side_by_side", lambda evaluate, arguments: [evaluate(a) for a in arguments])


def test_delay_line_search_takes_a_secant_code_near_its_runs(monkeypatch):
    calls = []
    line_with_lock_at(monkeypatch, 13 * 171 + 103, calls)
    coarse, fine, fine_step = characterize.characterize_delay_line()
    assert (coarse, fine) == (13, 103)
    assert len(calls) == 2
    low, high = (1 / (1 / 20e-9 - 2.4e3 * (code - 13 * 171 - 103)) for code in (13 * 171 + 110, 13 * 171 + 206))
    assert fine_step == pytest.approx((high - low) / 96)


def test_delay_line_search_runs_a_code_far_from_its_runs(monkeypatch):
    calls = []
    line_with_lock_at(monkeypatch, 10 * 171 + 79, calls)
    coarse, fine, _ = characterize.characterize_delay_line()
    assert abs(coarse * 171 + fine - (10 * 171 + 79)) <= 1
    assert len(calls) >= 3


def test_carried_paths_move_each_window_by_its_tap():
    start = 0.3e-9 + np.arange(11) * 2.1e-9
    lock = start - 0.5e-12 - np.arange(11) * 14e-12
    low, high = 1e-9 + np.arange(1, 11) * 2e-9, 1.5e-9 + np.arange(1, 11) * 2e-9
    carried = characterize.carried_paths([(low, 0.9e-9, 125e-12), (high, 1.0e-9, 126e-12)], start, lock)
    (low_carried, latency, width), (high_carried, _, _) = carried
    assert low_carried[0] == pytest.approx(low[0] - 14.5e-12, abs=1e-15)
    assert low_carried[9] == pytest.approx(low[9] - 140.5e-12, abs=1e-15)
    assert high_carried - low_carried == pytest.approx(high - low, abs=1e-15)
    assert (latency, width) == (0.9e-9, 125e-12)


@pytest.mark.parametrize("broken", [np.arange(10) * 2e-9, np.append(np.arange(10) * 2e-9, np.nan)])
def test_carried_paths_need_every_tap(broken):
    paths = [(np.zeros(10), 0.0, 0.0)]
    with pytest.raises(ValueError, match="taps 0 to 10"):
        characterize.carried_paths(paths, np.arange(11) * 2e-9, broken)
    with pytest.raises(ValueError, match="taps 0 to 10"):
        characterize.carried_paths(paths, broken, np.arange(11) * 2e-9)


def test_tap_offsets_take_the_edge_of_the_same_cycle():
    first = 0.5e-9 + np.arange(4) * 20e-9
    late = 0.1e-9 * np.arange(1, 11)
    # the run ends before the last cycle's upper taps, whose nearest edge is the cycle before
    taps = [first[:3 if k > 5 else 4] + k * 2e-9 + late[k - 1] for k in range(1, 11)]
    offsets = characterize.tap_offsets(taps, first)
    assert offsets[0] == 0.0
    assert offsets[1:] == pytest.approx(np.arange(1, 11) * 2e-9 + late, abs=1e-15)
    with pytest.raises(characterize.SimulationError, match="tap 4"):
        characterize.tap_offsets(taps[:3] + [np.array([])] + taps[4:], first)


def test_delay_line_side_carries_the_first_code_runs_to_the_lock_code(monkeypatch):
    calls = []
    lock = 13 * 171 + 103
    line_with_lock_at(monkeypatch, lock, calls)
    low = 1e-9 + np.arange(1, 11) * 2e-9
    ran = []

    def pulse_delays(logic, trims):
        ran.append(logic)
        return [(low, 1e-9, 125e-12), (low + 440e-12, 1e-9, 125e-12)]
    monkeypatch.setattr(characterize, "pulse_delays", pulse_delays)
    monkeypatch.setattr(characterize, "path_logic", lambda coarse, fine: (coarse, fine))
    line = characterize.delay_line_side()
    assert ran == [characterize.SEARCH_START]
    assert (line["coarse"], line["dll_fine"]) == (13, 103)
    # the secant took the lock code without a run, so its taps need one of their own
    assert calls == [13 * 171 + 110, 13 * 171 + 206, lock]
    start_delay = 1 / (1 / 20e-9 - 2.4e3 * (13 * 171 + 110 - lock))
    shift = (20e-9 - start_delay) * np.arange(1, 11) / 10
    (carried_low, _, _), (carried_high, _, _) = line["paths"]
    assert carried_low == pytest.approx(low + shift, abs=1e-15)
    assert carried_high - carried_low == pytest.approx(np.full(10, 440e-12), abs=1e-15)
    # a start code above the lock code is the longer line here, so the pulses move earlier
    assert shift[9] == pytest.approx(-6.72e-12, abs=0.01e-12)
