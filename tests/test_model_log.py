import numpy as np
import pytest

from telsil import measure, model


def test_controller_log_columns(tmp_path):
    path = tmp_path / "ctrl_1.log"
    path.write_text("time_ns tdc integral mask step\n"
                    "20.001 -1 64.5 0000000101 5\n"
                    "40.001 3 64.25 1000000000 5\n")
    log = model.read_controller_log(path)
    assert np.allclose(log["time_ns"], [20.001, 40.001])
    assert list(log["mask"]) == [5, 512]
    assert log["integral"][1] == pytest.approx(64.25)


def test_controller_log_without_cycles_fails(tmp_path):
    path = tmp_path / "ctrl_1.log"
    path.write_text("time_ns tdc integral\n")
    with pytest.raises(measure.MeasureError, match="no cycle"):
        model.read_controller_log(path)


def test_missing_controller_log_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_controller_log(tmp_path / "ctrl_9.log")
