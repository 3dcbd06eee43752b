import importlib.util
from pathlib import Path

import numpy as np
import pytest

from telsil import model

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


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
