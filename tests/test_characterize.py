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
