import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from telsil.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("dco_post", ROOT / "benches" / "dco_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)


def case_folder(tmp_path):
    for name in ("low", "high"):
        shutil.copy(CASES / f"dco_supply_{name}.txt", tmp_path / f"supply_{name}.txt")
    return tmp_path


# KNOWN ANSWERS
# The cases are square rings at 0.99 GHz on 1.79 V and 1.01 GHz on 1.81 V, whose periods
# alternate by 12 ps as div2 makes them do.

def test_sensitivity_from_the_two_runs(tmp_path):
    slope, points = post.supply_sensitivity(post.supply_runs(case_folder(tmp_path)), *post.SUPPLY_WINDOW)
    assert 1e-9 * slope == pytest.approx(1.000, rel=1e-6)
    assert [supply for supply, _ in points] == pytest.approx([1.79, 1.81])
    assert [frequency for _, frequency in points] == pytest.approx([0.99e9, 1.01e9], rel=1e-9)


def test_run_order_keeps_the_sign(tmp_path):
    runs = post.supply_runs(case_folder(tmp_path))
    slope, _ = post.supply_sensitivity(runs[::-1], *post.SUPPLY_WINDOW)
    assert 1e-9 * slope == pytest.approx(1.000, rel=1e-6)


@pytest.mark.parametrize("start", [10e-9, 10.5e-9, 11e-9])
def test_frequency_takes_an_even_count_of_periods(tmp_path, start):
    t, ring, _ = post.supply_runs(case_folder(tmp_path))[0]
    assert post.ring_frequency(t, ring, 0.895, start, 18e-9) == pytest.approx(0.99e9, rel=1e-9)


# INPUTS THAT MUST FAIL

def test_missing_run_fails(tmp_path):
    (case_folder(tmp_path) / "supply_high.txt").unlink()
    with pytest.raises(MeasureError, match="supply_high.txt"):
        post.supply_runs(tmp_path)


def test_garbled_run_fails(tmp_path):
    path = case_folder(tmp_path) / "supply_low.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-08", "x-08", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="supply_low.txt:41"):
        post.supply_runs(tmp_path)


def test_run_ending_early_fails(tmp_path):
    t, ring, supply = post.supply_runs(case_folder(tmp_path))[0]
    keep = t < 15e-9
    with pytest.raises(MeasureError, match="before the window's end"):
        post.ring_frequency(t[keep], ring[keep], 0.895, *post.SUPPLY_WINDOW)


def test_stopped_ring_fails(tmp_path):
    t, ring, supply = post.supply_runs(case_folder(tmp_path))[0]
    with pytest.raises(MeasureError, match="0 whole ring periods"):
        post.ring_frequency(t, np.zeros_like(ring), 0.895, *post.SUPPLY_WINDOW)


def test_equal_supplies_fail(tmp_path):
    low, _ = post.supply_runs(case_folder(tmp_path))
    with pytest.raises(MeasureError, match="differ by 0 V"):
        post.supply_sensitivity([low, low], *post.SUPPLY_WINDOW)


def test_moving_supply_fails(tmp_path):
    (t, ring, supply), high = post.supply_runs(case_folder(tmp_path))
    with pytest.raises(MeasureError, match="moves"):
        post.supply_sensitivity([(t, ring, supply + 1e-3 * (t > 12e-9)), high], *post.SUPPLY_WINDOW)
