import numpy as np
import pytest

from telsil import measure, model

RISE = model.OBSERVE_RISE * 1e-12


def sampled_ramps(starts, after):
    """An observation DAC output with 2 ps rising ramps at the given starts, sampled at each start
    and `after` later, as ngspice samples it after the DAC's breakpoint."""
    times, levels = [0.0], [0.0]
    for start in starts:
        times += [start, start + after, start + 5e-9]
        levels += [0.0, min(after / RISE, 1.0) * model.VDD, 0.0]
    return np.array(times), np.array(levels)


def test_ramp_starts_are_the_samples_at_the_breakpoints():
    starts = [1.0e-9, 21.0003e-9, 41.0017e-9]
    t, wave = sampled_ramps(starts, 17.26e-12)
    assert model.ramp_starts(t, wave) == pytest.approx(starts, abs=1e-16)

    # the interpolated crossing reads late by about half the step after the breakpoint
    late = (measure.crossings(t, wave, model.VDD / 2, "rise") - 0.5 * RISE - np.array(starts)) * 1e12
    assert late == pytest.approx(7.63, abs=0.01)


def test_ramp_without_a_sample_at_its_start_fails():
    t = np.array([0.0, 1.0e-9, 1.0e-9 + 30e-12, 1.0e-9 + 60e-12])
    wave = np.array([0.0, 0.0, 0.3 * model.VDD, model.VDD])
    with pytest.raises(measure.MeasureError, match="no sample at its start"):
        model.ramp_starts(t, wave)


def test_ramp_starts_refuse_a_garbled_wave():
    with pytest.raises(measure.MeasureError):
        model.ramp_starts([0.0, 1e-9, 2e-9], [0.0, np.nan, model.VDD])
