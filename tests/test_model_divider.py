from pathlib import Path

import numpy as np
import pytest

from telsil import model
from telsil.ngspice import run_deck

CLOCK = 1e12 / 1.2e9
DELAY = 908.0
FIRST_CLOCK = 300.0
RESET_END = 3000.0
STOP = 420e3
STATES = [f"state_d{bit}" for bit in range(5)]


def divider_deck(folder, divider_reset, half_start):
    """The model's divider from divider_input, clocked at 1.2 GHz from a digital source and held in
    reset until RESET_END, with its digital nets dumped."""
    p = dict(model.PARAMETERS, divider_delay=DELAY)
    nets = ["dco_d", "div_d"] + (STATES if divider_reset else [])
    changes = [(0.0, "0s 1s")]
    for k in range(int((STOP - FIRST_CLOCK) / CLOCK) + 1):
        for time, level in ((FIRST_CLOCK + k * CLOCK, 1), (FIRST_CLOCK + (k + 0.5) * CLOCK, 0)):
            changes.append((time, f"{level}s {int(time < RESET_END)}s"))
    (folder / "clock.txt").write_text("".join(f"{time * 1e-12:.9e} {states}\n" for time, states in changes))
    deck = folder / "divider.sp"
    deck.write_text(f"""Model divider at 1.2 GHz
Aclock [dco_d div_rst_d] clock
.model clock d_source input_file="clock.txt"
{model.divider_input(p, half_start, divider_reset)}
.option method=trap reltol=1e-4 trtol=3
.control
set xtrtol=3
tran 100p {STOP}p 0 100p
eprvcd {' '.join(nets)} > divider.vcd
.endc
.end
""")
    return deck


def rising_edges(path, names):
    """Rising edge times in ps of each named net of a VCD dump."""
    codes, edges, time = {}, {}, None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["$var"]:
            codes[fields[3]] = fields[4]
        elif line.startswith("#"):
            time = int(line[1:]) * 1e-3
        elif time is not None and line[:1] == "1" and line[1:] in codes:
            edges.setdefault(codes[line[1:]], []).append(time)
    missing = [name for name in names if name not in edges]
    if missing:
        raise AssertionError(f"no rising edge on {', '.join(missing)}")
    return {name: np.array(edges[name]) for name in names}


@pytest.mark.parametrize("divider_reset, half_start", [(False, 0), (True, 0), (True, 1)],
                         ids=["d_fdiv", "johnson_low", "johnson_high"])
def test_divider_gives_one_period_per_twenty_clocks(tmp_path, divider_reset, half_start):
    run_deck(divider_deck(tmp_path, divider_reset, half_start))
    edges = rising_edges(tmp_path / "divider.vcd", ["dco_d", "div_d"] + (STATES if divider_reset else []))
    clocks = edges["dco_d"]
    divider = edges["div_d"]
    divider = divider[divider > RESET_END + 2 * DELAY]

    # one period per 20 clocks over the whole run
    assert clocks.size == pytest.approx((STOP - FIRST_CLOCK) / CLOCK, abs=1)
    assert divider.size == pytest.approx((STOP - RESET_END - 2 * DELAY) / (20 * CLOCK), abs=1)
    assert np.diff(divider) == pytest.approx(20 * CLOCK, abs=0.1)

    # each edge the divider delay after a clock edge
    late = divider - clocks[0] - DELAY
    assert late - CLOCK * np.round(late / CLOCK) == pytest.approx(0.0, abs=0.1)

    # Johnson state bits two clocks apart, each at the divider's period
    if divider_reset:
        first = edges["state_d0"]
        first = first[first > RESET_END + 2 * DELAY]
        assert first[:3] - divider[:3] == pytest.approx(1.0, abs=0.1)
        for bit in range(1, 5):
            bit_edges = edges[f"state_d{bit}"]
            bit_edges = bit_edges[bit_edges > first[0]]
            assert np.diff(bit_edges) == pytest.approx(20 * CLOCK, abs=0.1)
            assert bit_edges[0] - first[0] == pytest.approx(2 * bit * CLOCK, abs=0.1)
