import shutil
from pathlib import Path

import numpy as np
import pytest

from telsil import measure, model, wrdata
from telsil.ngspice import run_deck

CASES = Path(__file__).parent / "cases"
PERIOD = 1000.0

# the table typed into dco_pull.sp, ps of offset against ps of advance
TABLE = [(-500.0, 40.0), (-350.0, 150.0), (-150.0, 110.0), (0.0, 15.0), (100.0, -45.0), (300.0, -130.0),
         (500.0, -40.0)]
OFFSETS = [-480.0, -400.0, -250.0, -90.0, -20.0, 40.0, 170.0, 380.0, 470.0]

DIVIDER_LINES = (
    "Ndco band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 inj pull out offset excess "
    "dco_model\n"
    ".model dco_model dco_divider f0=1e9 band_ref=16 fine_ref=64 kband=12e6 kdco=1e6 fine_sign=1 zero_phase=0.25\n"
    "+ pulse_width=120p ratio=1 divider_delay=0 edge_time=20p phase0=0 vdd=1 code_high=1 edge_step=3.5p\n"
)


def measured_table():
    rows = [line.split() for line in (CASES / "pull_table_tt.txt").read_text().splitlines()
            if line and not line.startswith("#")]
    return [(float(x), float(y)) for x, y in rows]


def pulse_source(table, offsets, first=10.0, spacing=30.0):
    """Pulses 120 ps wide at half height whose centres land on the given offsets of the ring as
    the table's shifts of the pulses before them move it (ns from the start, ring at 1 GHz)."""
    table_x, table_y = zip(*table)
    points, moved = ["0 0"], 0.0
    for k, offset in enumerate(offsets):
        centre = 1e3 * (first + spacing * k + 0.25) + offset - moved
        points += [f"{centre - 65:.1f}p 0", f"{centre - 55:.1f}p 1", f"{centre + 55:.1f}p 1", f"{centre + 65:.1f}p 0"]
        moved += float(np.interp(offset, table_x, table_y))
    return "Vinj inj 0 pwl(" + " ".join(points) + ")", first + spacing * len(offsets)


def pull_deck(folder, divider, table=None, offsets=None):
    """The case deck in a folder of its own with its OSDI file. The divider form swaps in
    dco_divider at a ratio of one, whose output rises on the ring's a/b crossing. Given a table
    and offsets, the table replaces the typed one and the pulses are placed on the offsets."""
    text = (CASES / "dco_pull.sp").read_text()
    name = "dco_divider" if divider else "dco_phase"
    if divider:
        start = text.index("Ndco ")
        end = text.index("\n\n", start)
        text = text[:start] + DIVIDER_LINES.rstrip("\n") + text[end:]
        text = text.replace("pre_osdi dco_phase.osdi", "pre_osdi dco_divider.osdi")
    if table is not None:
        start = text.index("Bpull ")
        end = text.index("\n", start)
        applied = ", ".join(f"{x:.3f}, {y:.4f}" for x, y in table)
        text = text[:start] + f"Bpull pull 0 V = pwl(V(offset), {applied})" + text[end:]
        start = text.index("Vinj ")
        end = text.index("\n\n", start)
        source, stop = pulse_source(table, offsets)
        text = text[:start] + source + text[end:]
        text = text.replace("tran 100p 265n 0 100p uic", f"tran 100p {stop + 10:.0f}n 0 100p uic")
    deck = folder / "dco_pull.sp"
    deck.write_text(text)
    shutil.copy(model.BUILD / f"{name}.osdi", folder)
    return deck


def pulse_pulls(path, high, crossing_after_edge, count=len(OFFSETS)):
    """Centre offset of each pulse after the ring's a/b crossing, and the ring's advance over it,
    both in ps, from the rising edges either side."""
    t, vectors = wrdata.load(path, ["v(out)", "v(inj)", "v(offset)"])
    edges = measure.crossings(t, vectors["v(out)"], high / 2, "rise") * 1e12
    rises = measure.crossings(t, vectors["v(inj)"], 0.5, "rise") * 1e12
    falls = measure.crossings(t, vectors["v(inj)"], 0.5, "fall") * 1e12
    assert rises.size == falls.size == count

    offsets, advances = [], []
    for rise, fall in zip(rises, falls):
        centre = 0.5 * (rise + fall)
        before = edges[(edges > centre - 6000) & (edges < centre - 1000)]
        after = edges[(edges > centre + 2000) & (edges < centre + 8000)]
        assert before.size >= 4 and after.size >= 5
        phase_before = np.mean(before - PERIOD * np.round(before / PERIOD))
        phase_after = np.mean(after - PERIOD * np.round(after / PERIOD))
        offset = centre - before[-1] - crossing_after_edge
        offsets.append((offset + PERIOD / 2) % PERIOD - PERIOD / 2)
        advances.append(phase_before - phase_after)
    return np.array(offsets), np.array(advances)


@pytest.fixture(scope="module")
def osdi():
    model.build_osdi()


# Listed misses (model_pull_hold on signoff/pending): the model reads its table at the live offset,
# which sweeps across the pulse and which the pulse itself moves, so a pulse centred on a tabled
# offset does not shift the ring by the tabled amount (10 to 32 ps off on the made-up table, up to
# 12.4 ps on the one fitted at tt).
@pytest.mark.xfail(strict=True, reason="the model's pull is read at the live offset (model_pull_hold on signoff/pending)")
@pytest.mark.parametrize("divider", [False, True], ids=["dco_phase", "dco_divider"])
def test_isolated_pulses_shift_the_ring_by_the_table(osdi, tmp_path, divider):
    deck = pull_deck(tmp_path, divider)
    run_deck(deck)
    high, crossing = (1.0, 0.0) if divider else (1.8, 0.25 * PERIOD)
    offsets, advances = pulse_pulls(tmp_path / "pull.txt", high, crossing)

    assert offsets == pytest.approx(OFFSETS, abs=2.0)
    table_x, table_y = zip(*TABLE)
    assert advances == pytest.approx(np.interp(offsets, table_x, table_y), abs=1.0)


@pytest.mark.xfail(strict=True, reason="the model's pull is read at the live offset (model_pull_hold on signoff/pending)")
@pytest.mark.parametrize("divider", [False, True], ids=["dco_phase", "dco_divider"])
def test_pulses_at_measured_points_shift_the_ring_by_the_table(osdi, tmp_path, divider):
    table = measured_table()
    points = [x for x, _ in table if abs(x) < 470]
    deck = pull_deck(tmp_path, divider, table, points)
    run_deck(deck)
    high, crossing = (1.0, 0.0) if divider else (1.8, 0.25 * PERIOD)
    offsets, advances = pulse_pulls(tmp_path / "pull.txt", high, crossing, len(points))

    assert offsets == pytest.approx(points, abs=2.0)
    assert advances == pytest.approx([y for x, y in table if abs(x) < 470], abs=1.0)


def test_pull_deck_table_matches_the_test():
    text = (CASES / "dco_pull.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith("Bpull"))
    values = [float(value) for value in line[line.index("V(offset),") + 10:line.rindex(")")].split(",")]
    assert list(zip(values[::2], values[1::2])) == TABLE
