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
