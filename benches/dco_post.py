import os
import sys
from pathlib import Path

import numpy as np

from telsil.measure import MeasureError, pull_curve
from telsil.wrdata import load


def crossings(t, y, rising):
    """Times where y crosses zero in one direction, linearly interpolated."""
    if rising:
        index = np.flatnonzero((y[:-1] < 0) & (y[1:] >= 0))
    else:
        index = np.flatnonzero((y[:-1] > 0) & (y[1:] <= 0))
    fraction = y[index] / (y[index] - y[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def last_before(times, limit):
    earlier = times[times < limit]
    if earlier.size == 0:
        raise MeasureError(f"no reference edge before {limit:g} s")
    return earlier[-1]


def first_after(times, limit):
    later = times[times > limit]
    if later.size == 0:
        raise MeasureError(f"no ring edge after {limit:g} s")
    return later[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, wave = load(folder / "pull_wave.txt", ["a", "b", "ring", "inj"])
    _, reference = load(folder / "pull_reference.txt", ["ring_period"])
    period = float(reference["ring_period"][0])

    # edges
    a_falls = crossings(t, wave["a"] - wave["b"], rising=False)
    ring_rises = crossings(t, wave["ring"] - 0.9, rising=True)
    inj_rises = crossings(t, wave["inj"] - 0.9, rising=True)
    inj_falls = crossings(t, wave["inj"] - 0.9, rising=False)
    if inj_rises.size == 0:
        raise MeasureError("no injection pulse found")

    # Each pulse is set against the a/b crossing and the ring edge extrapolated from the last
    # ones at least half a period before it, and its shift is read a period after it.
    offsets, shifts, widths = [], [], []
    for rise in inj_rises:
        fall = first_after(inj_falls, rise)
        centre = (rise + fall) / 2
        crossing = last_before(a_falls, centre - period / 2)
        crossing += period * np.round((centre - crossing) / period)
        edge = last_before(ring_rises, centre - period / 2)
        pulsed = first_after(ring_rises, centre + period)
        expected = edge + period * np.round((pulsed - edge) / period)
        offsets.append(centre - crossing)
        shifts.append(expected - pulsed)
        widths.append(fall - rise)
    offsets = np.array(offsets)
    shifts = np.array(shifts)

    curve = pull_curve(offsets, shifts)
    zero = curve["zero"]

    # flat span near the zero only, as the c-low half sits under the floor by design
    near = np.abs(offsets - zero) <= 150e-12
    order = np.argsort(offsets[near])
    quiet = np.abs(shifts[near][order]) < 1e-12
    near_offsets = offsets[near][order]
    flat, start = 0.0, None
    for i, q in enumerate(np.append(quiet, False)):
        if q and start is None:
            start = i
        elif not q and start is not None:
            flat = max(flat, near_offsets[i - 1] - near_offsets[start])
            start = None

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
        "pull_zero_crossings": curve["stable_zeros"],
        "pull_sign_changes": curve["zero_crossings"],
        "flat_ps": 1e12 * flat,
        "pull_peak_ps": 1e12 * float(np.max(np.abs(shifts))),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"dco_post: {error}", file=sys.stderr)
        sys.exit(1)
