import numpy as np


class MeasureError(ValueError):
    """A waveform or edge list that cannot give the figure asked for."""


# INPUT CHECKS

def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _edges(values, name):
    """Edge times in time order; an empty list is allowed."""
    array = np.asarray(values, dtype=float).reshape(-1)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(array) < 0):
        raise MeasureError(f"{name} is not in time order")
    return array


def _pair(t, v):
    t = _vector(t, "t")
    v = _vector(v, "v")
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points but v has {v.size}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("t is not monotonic")
    return t, v


# EDGES AND PERIODS

def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times where v crosses level.

    A sample exactly at level counts as high, so rising and falling
    crossings always alternate.
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t, v = _pair(t, v)
    if not np.isfinite(level):
        raise MeasureError("level is not finite")

    high = v >= level
    change = np.flatnonzero(high[1:] != high[:-1])
    if edge == "rise":
        change = change[high[change + 1]]
    elif edge == "fall":
        change = change[~high[change + 1]]

    t0, t1 = t[change], t[change + 1]
    v0, v1 = v[change], v[change + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def periods(edges):
    edges = _edges(edges, "edges")
    if edges.size < 2:
        raise MeasureError(f"a period needs two edges, got {edges.size}")
    return np.diff(edges)


def _rises_after(t, v, level, skip):
    if skip < 0:
        raise MeasureError(f"skip must not be negative, got {skip}")
    return crossings(t, v, level, "rise")[skip:]


def frequency(t, v, level, skip=0):
    """Mean frequency from the rising edges after the first `skip`."""
    rises = _rises_after(t, v, level, skip)
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges left after skipping {skip}, need 2")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty_cycle(t, v, level, skip=0):
    """High time over period in percent, over whole cycles from the first kept rising edge."""
    rises = _rises_after(t, v, level, skip)
    if rises.size < 2:
        raise MeasureError(f"no whole cycle after skipping {skip} rising edges")
    falls = crossings(t, v, level, "fall")

    # Rising and falling crossings alternate, so every whole cycle holds exactly one fall.
    index = np.searchsorted(falls, rises[:-1], side="right")
    high = falls[index] - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


# PHASE AND TAP ERRORS

def edge_offsets(ref_edges, div_edges):
    """Nearest divider edge minus each reference edge (positive = divider late).

    Returns one value per reference edge, NaN where no divider edge lies
    within half the median reference period.
    """
    ref = _edges(ref_edges, "ref_edges")
    div = _edges(div_edges, "div_edges")
    if ref.size < 2:
        raise MeasureError(f"the reference period needs two reference edges, got {ref.size}")
    half_period = 0.5 * np.median(np.diff(ref))
    if div.size == 0:
        return np.full(ref.size, np.nan)

    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    late = div[after] - ref
    early = div[before] - ref
    offsets = np.where(np.abs(early) < np.abs(late), early, late)
    offsets[np.abs(offsets) >= half_period] = np.nan
    return offsets


def phase_error(ref_edges, div_edges, last=10):
    """Largest |offset| over the last `last` reference edges with a divider partner."""
    offsets = edge_offsets(ref_edges, div_edges)
    paired = offsets[~np.isnan(offsets)]
    if paired.size < last:
        raise MeasureError(f"{paired.size} paired edges, need {last}")
    return float(np.max(np.abs(paired[-last:])))


def tap_errors(tap_edges, step):
    """Mean error of taps 1..N against tap 0: t_k - t_0 - k * step.

    A cycle counts only when every tap has an edge within half a step of
    its expected time. Returns an array of N errors, index k - 1 for tap k.
    """
    if len(tap_edges) < 2:
        raise MeasureError(f"need tap 0 and at least one more tap, got {len(tap_edges)}")
    if not np.isfinite(step) or step <= 0:
        raise MeasureError(f"step must be positive, got {step}")
    taps = [_edges(edges, f"tap {k}") for k, edges in enumerate(tap_edges)]
    starts = taps[0]

    errors = np.empty((starts.size, len(taps) - 1))
    complete = np.ones(starts.size, dtype=bool)
    for k, edges in enumerate(taps[1:], start=1):
        if edges.size == 0:
            raise MeasureError(f"tap {k} has no edges")
        expected = starts + k * step
        after = np.clip(np.searchsorted(edges, expected), 0, edges.size - 1)
        before = np.clip(after - 1, 0, edges.size - 1)
        nearest = np.where(np.abs(edges[before] - expected) < np.abs(edges[after] - expected),
                           edges[before], edges[after])
        errors[:, k - 1] = nearest - expected
        complete &= np.abs(errors[:, k - 1]) < 0.5 * step

    if not np.any(complete):
        raise MeasureError("no cycle has an edge on every tap")
    return errors[complete].mean(axis=0)


def worst(values):
    """(index, value) of the largest |value|; ties go to the lowest index."""
    values = _vector(values, "values")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def worst_tap(errors):
    """(tap k, error) of the largest |error| in a tap_errors result."""
    index, value = worst(errors)
    return index + 1, value


# INJECTION PULL

def _stable_zero(x, y, j):
    """Zero between x[j] (shift > 0) and x[j + 1] (shift <= 0).

    The early and late sides of a pull curve have their own slopes, so the
    zero is fitted with a line of each side's slope (from the next point
    out) instead of one straight line across the bracket, which would pull
    it toward the flatter side.
    """
    x0, x1, y0, y1 = x[j], x[j + 1], y[j], y[j + 1]
    linear = x0 + (x1 - x0) * y0 / (y0 - y1)
    if j == 0 or j + 2 >= x.size:
        return linear

    with np.errstate(divide="ignore", invalid="ignore"):
        early = (y[j - 1] - y0) / (x0 - x[j - 1])
        late = (y1 - y[j + 2]) / (x[j + 2] - x1)
    if not (np.isfinite(early) and np.isfinite(late) and early > 0 and late > 0):
        return linear

    # least squares zero for y0 = early * (z - x0) and y1 = -late * (x1 - z)
    zero = (early * (y0 + early * x0) + late * (late * x1 + y1)) / (early**2 + late**2)
    return min(max(zero, x0), x1)


def flat_span(offsets, shifts, floor=1e-12):
    """Widest span of consecutive offsets, in offset order, whose |shift| stays under floor."""
    order = np.argsort(offsets, kind="stable")
    x, y = np.asarray(offsets)[order], np.asarray(shifts)[order]
    flat, start = 0.0, None
    for i, quiet in enumerate(np.append(np.abs(y) < floor, False)):
        if quiet and start is None:
            start = i
        elif not quiet and start is not None:
            flat = max(flat, x[i - 1] - x[start])
            start = None
    return float(flat)


def pull_points(crossings, centres, guard=0.4e-9, settle=2.5e-9):
    """Offset and phase shift of each pulse of a train on a running ring.

    The free ring's crossing nearest a pulse is extrapolated from the last two
    crossings at least `guard` before it, and its shift is read on the first
    crossing at least `settle` after it, counted from that same last crossing.
    Pulses without two crossings before them or one after are left out.
    Returns offsets (wrapped into half a period either side) and shifts,
    positive where the ring was advanced.
    """
    crossings = _edges(crossings, "crossings")
    centres = _vector(centres, "centres")
    offsets, shifts = [], []
    for centre in centres:
        before = crossings[crossings < centre - guard]
        after = crossings[crossings > centre + settle]
        if before.size < 2 or after.size == 0:
            continue
        period = before[-1] - before[-2]
        expected = before[-1] + np.round((centre - before[-1]) / period) * period
        turns = np.round((after[0] - before[-1]) / period)
        offsets.append((centre - expected + period / 2) % period - period / 2)
        shifts.append(before[-1] + turns * period - after[0])
    return np.array(offsets), np.array(shifts)


def pull_curve(offsets, shifts, floor=1e-12, window=150e-12):
    """Ring phase shift against injection pulse offset.

    offset = t_pulse - t_crossing, and shift is positive when the ring's
    edges move earlier (the ring is advanced). A pulse before the crossing
    (offset < 0) advances the ring (shift > 0) and one after it (offset > 0)
    retards it (shift < 0), so the stable zero is where shift goes from
    positive to negative as offset increases.

    Sign changes are counted over the sorted offsets, skipping points with
    |shift| under floor. Where there are several stable zeros, the one
    nearest zero offset is reported. beta_early is the least-squares slope
    of shift against (zero - offset) through the zero, over points within
    window before it, and beta_late that of -shift against (offset - zero)
    over those after it, so both are positive for a stable zero. A slope
    fit leans on the far points, where a ratio taken next to the zero would
    divide by a few picoseconds. flat is the widest span of
    consecutive offsets whose |shift| stays under floor.

    Returns a dict with zero, zero_crossings, stable_zeros, beta_early,
    beta_late and flat.
    """
    offsets = _vector(offsets, "offsets")
    shifts = _vector(shifts, "shifts")
    if offsets.size != shifts.size:
        raise MeasureError(f"{offsets.size} offsets but {shifts.size} shifts")
    if offsets.size < 2:
        raise MeasureError("a pull curve needs at least two points")
    if floor < 0 or window <= 0:
        raise MeasureError("floor must be non-negative and window positive")
    order = np.argsort(offsets, kind="stable")
    x, y = offsets[order], shifts[order]

    # sign changes above the floor
    significant = np.flatnonzero(np.abs(y) >= floor)
    signs = np.sign(y[significant])
    change = np.flatnonzero(signs[1:] != signs[:-1])
    stable = change[signs[change] > 0]
    if stable.size == 0:
        raise MeasureError("the pull curve has no positive-to-negative zero")

    zeros = []
    for c in stable:
        first, stop = significant[c], significant[c + 1]
        j = first + np.flatnonzero(y[first:stop] > 0)[-1]
        zeros.append(_stable_zero(x, y, j))
    zero = zeros[int(np.argmin(np.abs(zeros)))]

    # slopes either side
    distance = x - zero
    early = (distance < 0) & (distance >= -window)
    late = (distance > 0) & (distance <= window)
    if not np.any(early) or not np.any(late):
        raise MeasureError(f"no points within {window:g} s on both sides of the zero at {zero:g} s")
    beta_early = float(np.sum(y[early] * -distance[early]) / np.sum(distance[early] ** 2))
    beta_late = float(np.sum(-y[late] * distance[late]) / np.sum(distance[late] ** 2))

    flat = flat_span(x, y, floor)

    return {
        "zero": float(zero),
        "zero_crossings": int(change.size),
        "stable_zeros": int(stable.size),
        "beta_early": beta_early,
        "beta_late": beta_late,
        "flat": float(flat),
    }


def injection_errors(pulse_centres, phase_index, crossing_times, zero, phases=10):
    """Per-phase injection error against the zero-pull offset.

    Each pulse's error is its offset from the nearest ring crossing minus
    zero. phase_index holds each pulse's phase, 0 to phases - 1. Returns
    (errors, common, spread): the mean error of each phase (NaN where the
    phase never fired), their mean over the phases that fired, and the
    largest |error - common|.
    """
    centres = _vector(pulse_centres, "pulse_centres")
    index = np.asarray(phase_index).reshape(-1)
    if index.size != centres.size:
        raise MeasureError(f"{centres.size} pulses but {index.size} phase indices")
    if not np.issubdtype(index.dtype, np.integer):
        if not np.all(np.isfinite(index.astype(float))) or np.any(index != np.round(index)):
            raise MeasureError("phase_index must hold whole numbers")
        index = index.astype(int)
    if np.any((index < 0) | (index >= phases)):
        raise MeasureError(f"phase_index must lie in 0..{phases - 1}")
    ring = _edges(crossing_times, "crossing_times")
    if ring.size == 0:
        raise MeasureError("crossing_times is empty")
    if not np.isfinite(zero):
        raise MeasureError("zero is not finite")

    after = np.clip(np.searchsorted(ring, centres), 0, ring.size - 1)
    before = np.clip(after - 1, 0, ring.size - 1)
    late = centres - ring[before]
    early = centres - ring[after]
    offsets = np.where(np.abs(late) <= np.abs(early), late, early)
    error = offsets - zero

    errors = np.full(phases, np.nan)
    for k in range(phases):
        fired = index == k
        if np.any(fired):
            errors[k] = error[fired].mean()
    fired = ~np.isnan(errors)
    common = float(errors[fired].mean())
    spread = float(np.max(np.abs(errors[fired] - common)))
    return errors, common, spread


# CLOSED-LOOP FIGURES

def wrap(values, period):
    """Values wrapped into half a period either side of zero."""
    return (values + 0.5 * period) % period - 0.5 * period


def reference_injection_errors(pulse_centres, phase_index, reference_edges, ideal, period=1e-9,
                               tap_step=2e-9, phases=10):
    """Per-phase injection error against the reference's time base.

    A pulse of phase k (1 to phases) belongs to the latest reference edge at
    least k tap steps less half a step before it. Its ideal centre lies
    `ideal` after that edge, modulo the ring period. Returns (errors, common,
    spread, fired): the mean error of each phase, their mean, the largest
    |error - common| and the pulse count of each phase. A phase that never
    fired makes the figure fail.
    """
    centres = _vector(pulse_centres, "pulse_centres")
    index = np.asarray(phase_index).reshape(-1)
    if index.size != centres.size:
        raise MeasureError(f"{centres.size} pulses but {index.size} phase indices")
    if np.any((index < 1) | (index > phases)):
        raise MeasureError(f"phase_index must lie in 1..{phases}")
    references = _edges(reference_edges, "reference_edges")
    if references.size == 0:
        raise MeasureError("reference_edges is empty")
    if not np.isfinite(ideal):
        raise MeasureError("ideal is not finite")

    launch = np.searchsorted(references, centres - index * tap_step + 0.5 * tap_step, side="right") - 1
    if np.any(launch < 0):
        raise MeasureError("a pulse comes before its reference edge")
    error = wrap(centres - references[launch] - ideal, period)

    fired = np.array([np.count_nonzero(index == k) for k in range(1, phases + 1)])
    if np.any(fired == 0):
        missing = ", ".join(str(k) for k in np.flatnonzero(fired == 0) + 1)
        raise MeasureError(f"phase {missing} never fired")
    errors = np.array([error[index == k].mean() for k in range(1, phases + 1)])
    common = float(errors.mean())
    return errors, common, float(np.max(np.abs(errors - common))), fired


def cycle_counts(ring_edges, reference_edges, period=1e-9):
    """Ring edges in each reference cycle that the ring record covers, the cycle bounds
    placed half a ring period away from the ring's mean phase against the reference."""
    ring = _edges(ring_edges, "ring_edges")
    references = _edges(reference_edges, "reference_edges")
    if references.size < 2 or ring.size == 0:
        raise MeasureError("cycle counts need two reference edges and a ring edge")
    inside = ring[(ring >= references[0]) & (ring <= references[-1])]
    nearest = references[np.clip(np.searchsorted(references, inside) - 1, 0, None)]
    phase = np.angle(np.mean(np.exp(2j * np.pi * (inside - nearest) / period))) / (2 * np.pi) * period
    bounds = references + phase + 0.5 * period
    bounds = bounds[(bounds > ring[0]) & (bounds < ring[-1])]
    return np.diff(np.searchsorted(ring, bounds))


def correction_errors(offsets, steps, zero, threshold=10e-12, sense=1):
    """Cycles more than `threshold` from the PFD's own zero in which the integrator does not
    step toward it. sense is +1 where a late divider (positive offset) should raise the
    integrator. Returns (errors, late cycles counted, early cycles counted); errors is None
    when either sign has no counted cycle."""
    offsets = _vector(offsets, "offsets")
    steps = _vector(steps, "steps")
    if offsets.size != steps.size:
        raise MeasureError(f"{offsets.size} offsets but {steps.size} integrator steps")
    if not np.isfinite(zero):
        raise MeasureError("zero is not finite")
    distance = offsets - zero
    counted = np.abs(distance) > threshold
    wrong = counted & (np.sign(steps) * sense != np.sign(distance))
    late = int(np.count_nonzero(counted & (distance > 0)))
    early = int(np.count_nonzero(counted & (distance < 0)))
    errors = int(np.count_nonzero(wrong)) if late and early else None
    return errors, late, early


def trajectory_gap(replayed, measured, lead_in, cycles, step):
    """Largest gap between two divider phase trajectories over `cycles` cycles after `lead_in`,
    each less its own mean over the lead-in, as a percentage of `step`."""
    replayed = _vector(replayed, "replayed")
    measured = _vector(measured, "measured")
    if min(replayed.size, measured.size) < lead_in + cycles or lead_in < 1 or cycles < 1:
        raise MeasureError(f"trajectories of {replayed.size} and {measured.size} cycles, "
                           f"{lead_in} lead-in and {cycles} compared")
    if not np.isfinite(step) or step == 0:
        raise MeasureError("the step must be finite and not zero")
    window = slice(lead_in, lead_in + cycles)
    replayed = replayed[window] - np.mean(replayed[:lead_in])
    measured = measured[window] - np.mean(measured[:lead_in])
    return 100.0 * float(np.max(np.abs(replayed - measured))) / abs(step)


def decay_comparison(replayed, measured, lead_in, settled=1):
    """A step's decay in two divider phase trajectories whose first cycle holds the step, each
    less its own settled baseline (the mean of its last `settled` cycles before `lead_in`).
    Returns (gap, area): the largest gap over the lead-in as a percentage of the measured step,
    and the gap between the two areas after the first cycle as a percentage of the measured
    area, which follows a weak or strong pull where the largest gap of a geometric decay does
    not."""
    replayed = _vector(replayed, "replayed")
    measured = _vector(measured, "measured")
    if min(replayed.size, measured.size) < lead_in or settled < 1 or lead_in < settled + 2:
        raise MeasureError(f"trajectories of {replayed.size} and {measured.size} cycles, "
                           f"{lead_in} lead-in and {settled} settled")
    replayed = replayed[:lead_in] - np.mean(replayed[lead_in - settled:lead_in])
    measured = measured[:lead_in] - np.mean(measured[lead_in - settled:lead_in])
    step = measured[0]
    area = np.sum(measured[1:lead_in - settled])
    if step == 0 or area == 0:
        raise MeasureError("the measured trajectory holds no step to compare")
    gap = 100.0 * float(np.max(np.abs(replayed - measured))) / abs(step)
    area_gap = 100.0 * abs(float(np.sum(replayed[1:lead_in - settled])) - float(area)) / abs(float(area))
    return gap, area_gap
