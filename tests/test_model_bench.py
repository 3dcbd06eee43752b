import importlib.util
from pathlib import Path

import numpy as np
import pytest

from telsil import model

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def line_delay(p, coarse, fine):
    return p["dll_delay_min"] + coarse * p["dll_coarse_step"] + fine * p["dll_fine_step"]


def test_walk_fit_passes_both_codes():
    p = dict(model.PARAMETERS, dll_fine_step=14.0, dll_coarse_step=171 * 14.0, dll_delay_min=-5000.0)
    fitted = bench.walk_fit(p, 10, 79, 9000.0)
    assert line_delay(fitted, 0, 128) == pytest.approx(9000.0)
    assert line_delay(fitted, 10, 79) == pytest.approx(model.REFERENCE_PERIOD)
    assert fitted["dll_fine_step"] == 14.0
    assert fitted["dll_coarse_step"] == pytest.approx((20000 - 9000 + 49 * 14.0) / 10)


def test_walk_fit_refuses_a_line_longer_at_the_start():
    p = dict(model.PARAMETERS, dll_fine_step=14.0)
    with pytest.raises(bench.CharacterizationError):
        bench.walk_fit(p, 10, 79, 21000.0)


def test_walk_fit_keeps_the_fit_when_lock_is_at_the_start_coarse_code():
    p = dict(model.PARAMETERS)
    assert bench.walk_fit(p, 0, 140, 9000.0) is p


def test_characterization_failure_names_block_and_corner():
    def broken():
        raise model.measure.MeasureError("no edges")
    with pytest.raises(bench.CharacterizationError, match=f"pfd_tdc characterization at {bench.CORNER} failed: no edges"):
        bench.characterized("pfd_tdc", broken)


def test_characterization_that_is_not_finite_fails():
    with pytest.raises(bench.CharacterizationError, match="not finite"):
        bench.characterized("dco", lambda: {"gain": [1.0, float("nan")]})


def test_parameter_file_without_a_key_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"f0": 1e9}')
    with pytest.raises(bench.CharacterizationError, match="parameter file"):
        bench.stored_parameters(path)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"f0": ')
    with pytest.raises(bench.CharacterizationError, match="parameter file"):
        bench.stored_parameters(path)


def test_settled_response_prints_its_settling_time(capsys):
    bench.print_settling("chaotic", np.full(60, 200.0), 3)
    assert capsys.readouterr().out == "step_chaotic_settling_ns = 60\n"


def test_unsettled_response_prints_no_figure_and_says_why(capsys):
    response = np.full(60, 240.5)
    bench.print_settling("off", response, model.settling_cycles(response, bench.STEP_PS))
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "step_off_settling_ns has no figure" in printed.err
    assert "+40.5 ps" in printed.err
