from typing import NamedTuple

import numpy as np

from .checks import MeasurementError, waveform, within

DIRECTIONS = ("rising", "falling")


class Pulse(NamedTuple):
    leading: float
    trailing: float | None

    @property
    def width(self):
        if self.trailing is None:
            raise MeasurementError(
                f"the pulse rising at {self.leading:.6g} s is still high at the end of the record")
        return self.trailing - self.leading


def crossings(time, signal, level, direction):
    """Every time the signal crosses level in the given direction, interpolated linearly."""
    rising = _direction(direction) == "rising"
    edges = _edges(*waveform(time, signal), level)
    return np.array([at for at, edge_rising, _ in edges if edge_rising == rising])


def level_at(time, signal, t):
    """The signal at time t, interpolated linearly."""
    time, signal = waveform(time, signal)
    return float(np.interp(within(time, t, "t"), time, signal))


def pulses(time, signal, level, start=None, stop=None):
    """Every high pulse whose leading edge lies in [start, stop), as Pulse(leading, trailing).

    A pulse still high at the end of the record has trailing None. A pulse that
    began before start is not listed; level_at(time, signal, start) shows one.
    """
    time, signal = waveform(time, signal)
    start = time[0] if start is None else within(time, start, "start")
    stop = np.inf if stop is None else within(time, stop, "stop")
    if not start < stop:
        raise MeasurementError(f"start {start:.6g} is not before stop {stop:.6g}")
    edges = _edges(time, signal, level)
    found = []
    for index, (at, rising, _) in enumerate(edges):
        if rising and start <= at < stop:
            trailing = edges[index + 1][0] if index + 1 < len(edges) else None
            found.append(Pulse(at, trailing))
    return found


def pulse_count(time, signal, level, start=None, stop=None):
    """The number of pulses whose leading edge lies in [start, stop)."""
    return len(pulses(time, signal, level, start, stop))


def leading_edge(time, signal, level, start=None, stop=None):
    """The leading edge of the one pulse in [start, stop); raises unless there is exactly one."""
    return _only_pulse(time, signal, level, start, stop).leading


def width(time, signal, level, start=None, stop=None):
    """The width of the one pulse in [start, stop); raises unless there is exactly one, ended."""
    return _only_pulse(time, signal, level, start, stop).width


def width_steps(charges, widths):
    """The width increase from each charge to the next larger one, in order of charge."""
    charges = np.asarray(charges, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if charges.ndim != 1 or widths.shape != charges.shape or len(charges) < 2:
        raise MeasurementError(
            f"width_steps needs at least two charges and one width each, got {charges.shape} and {widths.shape}")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(widths))):
        raise MeasurementError("width_steps got NaN or infinite values")
    order = np.argsort(charges)
    if np.any(np.diff(charges[order]) == 0):
        raise MeasurementError("width_steps got the same charge twice")
    return np.diff(widths[order])


def slope_at_crossing(time, signal, level, direction, after=None):
    """The first crossing at or after `after`, as (time, slope in units per second).

    The slope is that of the two samples around the crossing, so it is negative
    on a falling crossing.
    """
    rising = _direction(direction) == "rising"
    time, signal = waveform(time, signal)
    after = time[0] if after is None else within(time, after, "after")
    for at, edge_rising, index in _edges(time, signal, level):
        if edge_rising == rising and at >= after:
            slope = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
            return at, float(slope)
    raise MeasurementError(f"no {direction} crossing of {level:.6g} at or after {after:.6g}")


def _direction(direction):
    if direction not in DIRECTIONS:
        raise MeasurementError(f"direction must be 'rising' or 'falling', not {direction!r}")
    return direction


def _edges(time, signal, level):
    """Every crossing of level in time order, as (time, rising, index of the sample before)."""
    if not np.isfinite(level):
        raise MeasurementError(f"level {level} is not finite")
    above = signal >= level
    edges = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1 = time[index], time[index + 1]
        y0, y1 = signal[index], signal[index + 1]
        at = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
        edges.append((float(at), bool(above[index + 1]), int(index)))
    return edges


def _only_pulse(time, signal, level, start, stop):
    found = pulses(time, signal, level, start, stop)
    if len(found) != 1:
        raise MeasurementError(f"expected one pulse in the window, found {len(found)}")
    return found[0]
