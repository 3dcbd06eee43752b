from pathlib import Path

import numpy as np
import pytest

from telsil.measure import MeasureError, duty_cycle, frequency
from telsil.wrdata import load

CASES = Path(__file__).parent / "cases"


# FILES FROM NGSPICE

def test_pairs_from_ngspice():
    t, vectors = load(CASES / "square_pairs.txt", ["clk", "out"])
    assert sorted(vectors) == ["clk", "out"]
    assert t.size == vectors["clk"].size == vectors["out"].size
    assert frequency(t, vectors["clk"], 0.9) == pytest.approx(1.000e9, rel=1e-6)
    assert duty_cycle(t, vectors["clk"], 0.9) == pytest.approx(40.0, abs=0.01)


def test_single_scale_with_names_matches_pairs():
    t_pairs, pairs = load(CASES / "square_pairs.txt", ["clk", "out"])
    t_single, single = load(CASES / "square_single.txt", ["clk", "out"])
    assert np.array_equal(t_single, t_pairs)
    assert np.array_equal(single["out"], pairs["out"])

    t_forced, forced = load(CASES / "square_single.txt", ["clk", "out"], singlescale=True)
    assert np.array_equal(forced["clk"], pairs["clk"])


def test_wrong_layout_names_the_line():
    with pytest.raises(MeasureError, match=r"square_pairs\.txt:1: 4 columns, expected 3"):
        load(CASES / "square_pairs.txt", ["clk", "out"], singlescale=True)
    with pytest.raises(MeasureError, match="fit neither"):
        load(CASES / "square_pairs.txt", ["a", "b", "c", "d"])


# SMALL FILES

def write(tmp_path, text):
    path = tmp_path / "bench.txt"
    path.write_text(text)
    return path


def test_one_vector(tmp_path):
    path = write(tmp_path, " 0.0e+00  1.0e+00 \n 1.0e-09  2.0e+00 \n\n")
    t, vectors = load(path, ["a"])
    assert t == pytest.approx([0.0, 1e-9])
    assert vectors["a"] == pytest.approx([1.0, 2.0])


@pytest.mark.parametrize("text, where", [
    (" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n 2.0 abc 2.0 3.0\n", "bench.txt:3:"),
    (" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0\n", "bench.txt:2:"),
    (" 0.0 1.0 0.0 2.0\n 1.0 nan 1.0 2.5\n", "bench.txt:2:"),
    ("", "bench.txt:1:"),
    ("\n  \n", "bench.txt:1:"),
    (" time v(a) time v(b)\n", "bench.txt:1:"),
])
def test_garbled_files_name_the_line(tmp_path, text, where):
    path = write(tmp_path, text)
    with pytest.raises(MeasureError) as failure:
        load(path, ["a", "b"])
    assert where in str(failure.value)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt"):
        load(tmp_path / "absent.txt", ["a"])


def test_spiceinit_is_written_once_and_whole(tmp_path):
    from telsil import ngspice
    path = ngspice.write_spiceinit(tmp_path)
    assert path.read_text() == ngspice.SPICE_INIT
    before = path.stat().st_mtime_ns
    ngspice.write_spiceinit(tmp_path)
    assert path.stat().st_mtime_ns == before
    path.write_text("")
    assert ngspice.write_spiceinit(tmp_path).read_text() == ngspice.SPICE_INIT
    assert [item.name for item in tmp_path.iterdir()] == [".spiceinit"]
