import importlib.util
from pathlib import Path

import pytest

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
