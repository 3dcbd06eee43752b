import pytest

from telsil import convergence


def test_timing_figure_moved_past_a_picosecond_is_named():
    rows, moved = convergence.compare({"inj_error_ps": 15.0, "power_mw": 6.2, "trim": 139},
                                      {"inj_error_ps": 16.5, "power_mw": 6.3, "trim": 139})
    assert moved == ["inj_error_ps"]
    assert [row[0] for row in rows] == ["inj_error_ps", "power_mw", "trim"]
    assert rows[0][3] == pytest.approx(1.5)


def test_small_moves_pass_in_either_order():
    assert convergence.compare({"a_ps": 3.0}, {"a_ps": 2.2})[1] == []
    assert convergence.compare({"a_ps": 2.2}, {"a_ps": 3.0})[1] == []


def test_runs_with_nothing_in_common_fail():
    with pytest.raises(ValueError):
        convergence.compare({"a_ps": 1.0}, {"b_ps": 1.0})
