import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, volts, level, rising):
    """Times at which the waveform passes level in the given direction, by linear interpolation."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasureError("a waveform needs at least two samples, as many as its time points")
    above = volts >= level
    if rising:
        at = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        at = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = volts[at], volts[at + 1]
    t0, t1 = time[at], time[at + 1]
    share = np.where(v1 != v0, (level - v0) / np.where(v1 != v0, v1 - v0, 1), 0.0)
    return t0 + share * (t1 - t0)


def last_crossing(time, volts, level, rising, after=None, what="signal"):
    found = crossings(time, volts, level, rising)
    if after is not None:
        found = found[found >= after]
    if not found.size:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"{what} never crosses {level:.4g} V {sense}" + (f" after {after:.4g} s" if after is not None else ""))
    return float(found[-1])


def edge(time, vin, vout, low, high, input_rising, output_rising, thresholds, start=0.0, input_levels=None):
    """(delay, transition) of one output edge, by the library's thresholds (shares of each pin's own swing).

    low and high are the output's rails; input_levels, where the input swings otherwise, are the input's.
    """
    swing = high - low
    in_low, in_high = input_levels or (low, high)
    if swing <= 0 or in_high <= in_low:
        raise MeasureError("the rails give no swing")
    t_in = last_crossing(time, vin, in_low + thresholds["input"] * (in_high - in_low), input_rising, start, "the input")
    t_out = last_crossing(time, vout, low + thresholds["output"] * swing, output_rising, start, "the output")
    t_lower = last_crossing(time, vout, low + thresholds["slew_lower"] * swing, output_rising, start, "the output")
    t_upper = last_crossing(time, vout, low + thresholds["slew_upper"] * swing, output_rising, start, "the output")
    return t_out - t_in, abs(t_upper - t_lower) / thresholds.get("slew_derate", 1.0)


def charge(time, current, start, end):
    """Integral of a current over [start, end], trapezoidal on the samples, with the ends interpolated."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]])
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)


def settled(volts, level, swing, share=0.01):
    """Whether the last sample lies within share of the swing from level."""
    return abs(float(np.asarray(volts)[-1]) - level) <= share * swing


def internal_energy(vdd, q_vdd, q_vss, load, leakage_w, window):
    """Energy of one edge beyond the load's own CV2/2 and the leakage.

    q_vdd is the charge that the VDD source delivers and q_vss the charge that the VSS source takes back, over
    the window. Their mean counts the load's charge once whichever way the output went.
    """
    return vdd * (q_vdd + q_vss) / 2 - load * vdd * vdd / 2 - leakage_w * window


def worst(values, key=max):
    """The greatest (or least) of per-state values; an empty list is an error, never a zero."""
    values = list(values)
    if not values:
        raise MeasureError("no state gave a value")
    return key(values)


def supply_energy(vdd, q_vdd, load, output_rising, leakage_w, window):
    """Energy of one edge from VDD alone, beyond the load's CV2 where VDD charges it and the leakage.

    A rise and a fall together give VDD's energy less CV2, as signoff counts it. Taking the whole CV2 from the
    rising output keeps each edge's figure near the cell's own energy.
    """
    return vdd * q_vdd - (load * vdd * vdd if output_rising else 0.0) - leakage_w * window
