import numpy as np


class WaveError(ValueError):
    pass


def rail_events(time, volts, low, high, share=0.1):
    """(time, level) each time the signal comes within share of the other rail, 1 for high and 0 for low.

    A level counts once the signal reaches it after having reached the other one, so a swing that stops
    short of a rail makes no event.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise WaveError("a waveform needs at least two samples, as many as its time points")
    if not (np.isfinite(time).all() and np.isfinite(volts).all()):
        raise WaveError("a waveform holds a sample that is not finite")
    if not np.all(np.diff(time) >= 0):
        raise WaveError("time must not run backwards")
    swing = high - low
    if swing <= 0:
        raise WaveError("the rails give no swing")
    top, bottom = high - share * swing, low + share * swing
    events, state = [], None
    for t, v in zip(time, volts):
        level = 1 if v >= top else 0 if v <= bottom else None
        if level is not None and level != state:
            if state is not None:
                events.append((float(t), level))
            state = level
    return events


def full_swings(events, after=-np.inf, before=np.inf):
    """(rising, falling) counts of rail-to-rail swings at or after one time and before another."""
    if not after < before:
        raise WaveError(f"a window from {after:g} to {before:g} holds no time")
    rising = sum(1 for t, level in events if level == 1 and after <= t < before)
    falling = sum(1 for t, level in events if level == 0 and after <= t < before)
    return rising, falling


def missed_cycles(events, cycles, after=-np.inf, before=np.inf):
    """Cycles in which the output misses a rail, of the given count that start in a window of time."""
    if cycles < 0:
        raise WaveError("a count of cycles is never negative")
    rising, falling = full_swings(events, after, before)
    return max(0, cycles - min(rising, falling))


def duty_distortion(time, volts, threshold, start, end):
    """(time above threshold - time below) / (end - start) in percent; the window should hold whole periods.

    An output that never crosses gives +100 or -100.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"window {start:.4g} to {end:.4g} lies outside the run, {time[0]:.4g} to {time[-1]:.4g}")
    grid = np.linspace(start, end, 20001)
    above = np.interp(grid, time, volts) >= threshold
    share = float(np.mean(above[:-1]))
    return 100 * (2 * share - 1)


def bisect(passes, low, high, steps):
    """Highest value found to pass, by a fixed count of geometric bisection steps between two bounds.

    The low bound must pass and the high bound must fail; either bound's wrong outcome is an error, so a
    result always lies inside the searched range.
    """
    if not 0 < low < high or steps < 1:
        raise WaveError("the search needs 0 < low < high and at least one step")
    if not passes(low):
        raise WaveError(f"fails already at the low bound, {low:g}")
    if passes(high):
        raise WaveError(f"passes at the high bound, {high:g}, so the search range is too small")
    for _ in range(steps):
        middle = (low * high) ** 0.5
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, high
