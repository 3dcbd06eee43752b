import re

import numpy as np
import pytest

from telsil import model


def reference_corners(text):
    values = [float(value) for value in re.findall(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?", text[text.index("pwl(") + 4:])]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reference_ramps_have_a_corner_just_past_mid_level():
    times, levels = reference_corners(model.reference_source(3, steps=((1, 200.0),)))
    assert np.all(np.diff(times) > 0)
    rising = np.flatnonzero((levels[:-1] < model.VDD / 2) & (levels[1:] > model.VDD / 2))
    falling = np.flatnonzero((levels[:-1] > model.VDD / 2) & (levels[1:] < model.VDD / 2))
    assert rising.size == falling.size == 3

    # the reference crosses mid-level on its grid, moved by the step from cycle 1 on
    grid = model.FIRST_REFERENCE + model.REFERENCE_PERIOD * np.arange(3) + np.array([0.0, 200.0, 200.0])
    crossings = times[rising] + (model.VDD / 2 - levels[rising]) / (levels[rising + 1] - levels[rising]) * (
        times[rising + 1] - times[rising])
    assert crossings == pytest.approx(grid, abs=1e-3)
    assert times[rising + 1] - grid == pytest.approx(model.REFERENCE_MARGIN, abs=1e-3)
    assert times[falling + 1] - grid - model.REFERENCE_PERIOD / 2 == pytest.approx(model.REFERENCE_MARGIN, abs=1e-3)

    # each corner lies on its ramp, so the waveform is the plain 50 ps ramp
    for index in np.concatenate([rising + 1, falling + 1]):
        on_ramp = np.interp(times[index], times[[index - 1, index + 1]], levels[[index - 1, index + 1]])
        assert levels[index] == pytest.approx(on_ramp, abs=1e-4)


def test_deck_maximum_step_is_the_dco_step():
    p = dict(model.PARAMETERS)
    text = model.deck(p, "logic.vvp", "timing.so", "dco_phase.osdi", 0.0, 0, 3.5)
    idle = re.search(r"idle_step=([-0-9.e+]+)p", text)
    tran = re.search(r"^tran \S+ \S+ 0 ([-0-9.e+]+)p uic$", text, re.MULTILINE)
    assert idle and tran
    assert float(idle.group(1)) == float(tran.group(1)) == model.DCO_STEP


def test_deck_cpu_is_the_time_the_deck_printed():
    log = "time_points = 1.0e+05\n\nbench_cpu_min = 0.250\n"
    assert model.deck_cpu(log, 99.0) == pytest.approx(15.0)


def test_deck_cpu_falls_back_to_the_counted_time():
    assert model.deck_cpu("cputime: no process called ngspice above this one\n", 42.0) == 42.0
