import importlib.util
import os
import tempfile
from pathlib import Path

import pytest

os.environ.setdefault("SIGNOFF_DIR", tempfile.mkdtemp())
os.environ.setdefault("SIGNOFF_VDD", "1.8")
SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent.parent / "benches" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FIT = {"kdco": 0.8e6, "kp_shift": 3, "f0": 1.0e9, "tdc_lsb": 40.0}


def test_settling_count_at_a_tenth_a_cycle():
    # the gain step counts 30 cycles and sets Kp 1/8, so 2 x 0.8 MHz x 1/8 x 20 ns / (1 GHz x 40 ps)
    # = 0.1; (1 - 80/300) / 0.1 = 7.3 cycles to the window
    assert bench.settling_count(FIT, 300e-12) == 3 + 8 + 12


def test_settling_count_follows_the_set_gain():
    # twice the Kdco halves the count and Kp, so the set gain and the count stay
    assert bench.settling_count(dict(FIT, kdco=1.6e6), 300e-12) == 3 + 8 + 12
    # at 0.85 MHz the count of 28 sets Kp 15/128, a gain of 0.0996
    assert bench.settling_count(dict(FIT, kdco=0.85e6), 300e-12) == 3 + 8 + 12


def test_settling_count_inside_the_window():
    assert bench.settling_count(FIT, 60e-12) == 3 + 12


def test_settling_count_fails_without_a_gain():
    with pytest.raises(bench.SimulationError):
        bench.settling_count(dict(FIT, kdco=0.0), 300e-12)
