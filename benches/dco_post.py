import os
import sys
from pathlib import Path

import numpy as np

from telsil.measure import MeasureError, flat_span, pull_curve
from telsil.wrdata import load

# The ring's start kicks the bias, which holds the frequency about 2 MHz high over the first 6 ns.
SUPPLY_WINDOW = (10e-9, 18e-9)


def crossings(t, y, rising):
    """Times where y crosses zero in one direction, linearly interpolated."""
    if rising:
        index = np.flatnonzero((y[:-1] < 0) & (y[1:] >= 0))
    else:
        index = np.flatnonzero((y[:-1] > 0) & (y[1:] <= 0))
    fraction = y[index] / (y[index] - y[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def first_after(times, limit):
    later = times[times > limit]
    if later.size == 0:
        raise MeasureError(f"no ring edge after {limit:g} s")
    return later[0]


def alternate_periods(edges, start, stop):
    """Mean period after even- and after odd-numbered edges within [start, stop].

    div2 on out loads the ring differently on alternate cycles, so the periods alternate by a
    few ps and every extrapolation has to follow the count of edges.
    """
    index = np.flatnonzero((edges >= start) & (edges <= stop))
    if index.size < 4:
        raise MeasureError("too few free-running edges before the first pulse")
    periods = np.diff(edges[index[0]:index[-1] + 1])
    parity = np.arange(index[0], index[-1]) % 2
    return np.array([periods[parity == 0].mean(), periods[parity == 1].mean()])


def extrapolate(edges, reference, steps, period, alternation):
    """Time of the edge steps cycles after edges[reference] had the ring run free."""
    parity = (reference + np.arange(steps)) % 2
    return edges[reference] + steps * period + alternation[parity].sum()


def local_period(edges, centres, centre, period, alternation):
    """Mean period over the settled cycles in the gaps either side of one pulse.

    The period drifts by about 1 ps over the run, enough to bias a shift read three
    cycles away, so each pulse takes its own from the nearby cycles that hold no pulse.
    """
    before = centres[centres < centre]
    after = centres[centres > centre]
    start = before[-1] + 0.8 * period if before.size else centre - 3 * period
    stop = after[0] - 0.3 * period if after.size else centre + 3 * period
    settled = (edges > start) & (edges < stop)
    settled &= ~((edges > centre - 0.3 * period) & (edges < centre + 0.8 * period))
    index = np.flatnonzero(settled[:-1] & settled[1:])
    index = index[(edges[index] > centre) == (edges[index + 1] > centre)]
    if index.size == 0:
        return period
    periods = edges[index + 1] - edges[index] - alternation[index % 2]
    return float(periods.mean())


def capture_range(offsets, shifts, zero, period, floor=1e-12):
    """Offsets either side of the stable zero over which the pull restores the ring.

    The curve is extended by a period each way, since a restoring side may run past the end
    of the sweep. Each edge is interpolated where the restoring shift falls to the floor.
    """
    order = np.argsort(offsets)
    x = np.concatenate([offsets[order] - period, offsets[order], offsets[order] + period])
    y = np.concatenate([shifts[order]] * 3)
    restoring = np.where(x < zero, y, -y)
    edges = []
    for side in (-1, 1):
        index = np.flatnonzero(x < zero)[::-1] if side < 0 else np.flatnonzero(x > zero)
        inside = None
        for i in index:
            if restoring[i] < floor:
                if inside is None:
                    edges.append(zero)
                else:
                    fraction = (restoring[inside] - floor) / (restoring[inside] - restoring[i])
                    edges.append(x[inside] + fraction * (x[i] - x[inside]))
                break
            inside = i
        else:
            raise MeasureError("the pull restores the ring over the whole period")
    return edges[0] - zero, edges[1] - zero


def ring_frequency(t, ring, level, start, stop):
    """Mean frequency over the largest even number of ring periods within [start, stop].

    div2 loads the ring differently on alternate cycles, so an odd count would carry half an
    alternation into the figure.
    """
    if t[-1] < stop:
        raise MeasureError(f"the run ends at {t[-1]:g} s, before the window's end at {stop:g} s")
    rises = crossings(t, ring - level, rising=True)
    rises = rises[(rises >= start) & (rises <= stop)]
    cycles = rises.size - 1 - (rises.size - 1) % 2
    if cycles < 4:
        raise MeasureError(f"{max(cycles, 0)} whole ring periods between {start:g} and {stop:g} s, need 4")
    return cycles / (rises[cycles] - rises[0])


def supply_sensitivity(runs, start, stop):
    """Frequency change per volt between two runs, each given as (t, ring, supply).

    Returns the slope in Hz/V and the (supply, frequency) of each run in supply order.
    """
    if len(runs) != 2:
        raise MeasureError(f"the supply sensitivity needs two runs, got {len(runs)}")
    points = []
    for t, ring, supply in runs:
        if np.ptp(supply) > 1e-6:
            raise MeasureError(f"the supply moves by {np.ptp(supply):g} V within a run")
        level = float(np.mean(supply))
        points.append((level, ring_frequency(t, ring, level / 2, start, stop)))
    points.sort()
    (supply_low, frequency_low), (supply_high, frequency_high) = points
    if supply_high - supply_low < 1e-3:
        raise MeasureError(f"the runs' supplies differ by {supply_high - supply_low:g} V, need 1 mV")
    return (frequency_high - frequency_low) / (supply_high - supply_low), points


def supply_runs(folder):
    runs = []
    for name in ("supply_low", "supply_high"):
        t, wave = load(Path(folder) / f"{name}.txt", ["ring", "vdd_dco"])
        runs.append((t, wave["ring"], wave["vdd_dco"]))
    return runs


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, wave = load(folder / "pull_wave.txt", ["a", "b", "ring", "inj"])
    _, reference = load(folder / "pull_reference.txt", ["ring_period", "ring_supply"])
    period = float(reference["ring_period"][0])
    half = float(reference["ring_supply"][0]) / 2

    # edges
    a_falls = crossings(t, wave["a"] - wave["b"], rising=False)
    ring_rises = crossings(t, wave["ring"] - half, rising=True)
    inj_rises = crossings(t, wave["inj"] - half, rising=True)
    inj_falls = crossings(t, wave["inj"] - half, rising=False)
    if inj_rises.size == 0:
        raise MeasureError("no injection pulse found")

    # free-running periods before the first pulse, after start-up
    lead_start, lead_stop = 2.5e-9, inj_rises[0] - period / 2
    ring_periods = alternate_periods(ring_rises, lead_start, lead_stop)
    crossing_periods = alternate_periods(a_falls, lead_start, lead_stop)
    period = float(ring_periods.mean())
    ring_alternation = ring_periods - period
    crossing_alternation = crossing_periods - crossing_periods.mean()
    centres = np.array([(rise + first_after(inj_falls, rise)) / 2 for rise in inj_rises if np.any(inj_falls > rise)])

    # Each pulse is set against the a/b crossing and the ring edge extrapolated from the last
    # ones at least half a period before it, and its shift is read a period after it.
    offsets, shifts, widths = [], [], []
    for rise in inj_rises:
        if not np.any(inj_falls > rise) or not np.any(ring_rises > rise + 2 * period):
            continue
        fall = first_after(inj_falls, rise)
        centre = (rise + fall) / 2
        before = np.flatnonzero(a_falls < centre - period / 2)
        if before.size == 0:
            raise MeasureError(f"no a/b crossing before the pulse at {centre:g} s")
        crossing_index = before[-1]
        steps = int(np.round((centre - a_falls[crossing_index]) / period))
        crossing_period = local_period(a_falls, centres, centre, period, crossing_alternation)
        crossing = extrapolate(a_falls, crossing_index, steps, crossing_period, crossing_alternation)
        before = np.flatnonzero(ring_rises < centre - period / 2)
        if before.size == 0:
            raise MeasureError(f"no ring edge before the pulse at {centre:g} s")
        edge_index = before[-1]
        pulsed_index = np.flatnonzero(ring_rises > centre + period)[0]
        ring_period = local_period(ring_rises, centres, centre, period, ring_alternation)
        expected = extrapolate(ring_rises, edge_index, pulsed_index - edge_index, ring_period, ring_alternation)
        offsets.append(centre - crossing)
        shifts.append(expected - ring_rises[pulsed_index])
        widths.append(fall - rise)
    offsets = np.array(offsets)
    shifts = np.array(shifts)

    curve = pull_curve(offsets, shifts)
    zero = curve["zero"]

    # flat span near the zero only, as the c-low half sits under the floor by design
    near = np.abs(offsets - zero) <= 150e-12
    flat = flat_span(offsets[near], shifts[near])

    capture_early, capture_late = capture_range(offsets, shifts, zero, period)

    # out edge after the crossing, one period on if the zero lies past it
    crossing = a_falls[a_falls < inj_rises[0] - period][-1]
    out_edge = first_after(ring_rises, crossing) - crossing
    while out_edge < zero:
        out_edge += period

    for offset, shift in sorted(zip(offsets, shifts)):
        print(f"pull {1e12 * offset:8.1f} ps {1e12 * shift:7.2f} ps")

    figures = {
        "pulse_count": offsets.size,
        "inj_width_ps": 1e12 * float(np.mean(widths)),
        "beta_early": curve["beta_early"],
        "beta_late": curve["beta_late"],
        "zero_pull_ps": 1e12 * zero,
        "zero_pull_out_ps": 1e12 * (zero - out_edge),
        "pull_beta_min": min(curve["beta_early"], curve["beta_late"]),
        "pull_zero_crossings": curve["stable_zeros"],
        "capture_range_ps": 1e12 * (capture_late - capture_early),
        "capture_early_ps": 1e12 * capture_early,
        "capture_late_ps": 1e12 * capture_late,
        "pull_sign_changes": curve["zero_crossings"],
        "flat_ps": 1e12 * flat,
        "pull_peak_ps": 1e12 * float(np.max(np.abs(shifts))),
    }

    # supply sensitivity at the lock code
    sensitivity, points = supply_sensitivity(supply_runs(folder), *SUPPLY_WINDOW)
    for supply, frequency in points:
        print(f"supply {supply:.3f} V {1e-9 * frequency:.6f} GHz")
    figures["dco_supply_mhz_per_mv"] = 1e-9 * sensitivity

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"dco_post: {error}", file=sys.stderr)
        sys.exit(1)
