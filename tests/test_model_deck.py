import pytest

from telsil import model
from telsil.ngspice import SimulationError


def test_deck_cpu_is_the_time_the_deck_printed():
    log = "time_points = 1.0e+05\n\nbench_cpu_min = 0.250\n"
    assert model.deck_cpu(log, "run/model_loop.sp") == pytest.approx(15.0)


def test_deck_without_its_cpu_time_fails():
    with pytest.raises(SimulationError, match="model_loop.sp printed no CPU time"):
        model.deck_cpu("cputime: no process called ngspice above this one\n", "run/model_loop.sp")


def test_deck_prints_its_own_cpu_time():
    text = model.deck(dict(model.PARAMETERS), "logic.vvp", "timing.so", ("dco_phase.osdi", "edge_guard.osdi"),
                      0.0, 0, 3.5)
    control = text[text.rindex(".control"):]
    assert "shell python3 -m telsil.cputime" in control
    assert control.index("tran ") < control.index("telsil.cputime")
