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


def test_recorded_detector_values(tmp_path):
    path = model.detector_values_file([5, -1, -3], tmp_path / "recorded.txt")
    lines = path.read_text().split("\n")
    assert lines[0].split() == ["0.000000e+00", "1s"] + ["0s"] * 6 + ["1s", "1s"]
    assert lines[1].split()[1:] == ["0s"] + ["0s"] * 8
    assert lines[2].split()[1:] == ["0s"] + ["0s"] * 7 + ["1s"]
    assert float(lines[1].split()[0]) == pytest.approx((model.FIRST_REFERENCE + 1.25 * model.REFERENCE_PERIOD) * 1e-12)


@pytest.mark.parametrize("value", [0, 4, 19, -19])
def test_recorded_detector_value_not_mid_rise_fails(tmp_path, value):
    with pytest.raises(measure.MeasureError):
        model.detector_values_file([1, value], tmp_path / "recorded.txt")


def test_reference_steps_move_edges_from_their_cycle_on():
    source = model.reference_source(4, ((1, 20.0), (3, -20.0)))
    rises = [float(line.split()[1].rstrip("p")) for line in source.split("\n")[1:]]
    first = model.FIRST_REFERENCE - model.REFERENCE_EDGE / 2
    assert rises == pytest.approx([first + k * model.REFERENCE_PERIOD + shift
                                   for k, shift in enumerate((0.0, 20.0, 20.0, -20.0))])


def deck_lines(**options):
    text = model.deck(model.PARAMETERS, "logic.vvp", "timing.so", ("dco.osdi", "guard.osdi"), 0.25, 3, 12.5,
                      controller=True, **options)
    return text.splitlines()


def test_deck_keeps_and_writes_every_vector_unless_told():
    lines = deck_lines()
    assert not any(line.startswith(".save") for line in lines)
    assert f"wrdata loop.txt {' '.join(model.VECTORS)}" in lines


def test_deck_keeps_only_the_saved_vectors():
    lines = deck_lines(saved=("v(ref)", model.EXCESS_PHASE))
    assert ".save v(ref) v(ndco#excess)" in lines
    assert "wrdata loop.txt v(ref) v(ndco#excess)" in lines


def test_deck_that_reads_no_vector_still_saves_one():
    lines = deck_lines(saved=())
    assert ".save v(ref)" in lines
    assert not any(line.startswith("wrdata") for line in lines)
    monitored = deck_lines(saved=(), hold_cycles=64)
    assert ".save v(held)" in monitored
