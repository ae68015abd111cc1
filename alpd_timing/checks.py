import numpy as np


class MeasurementError(ValueError):
    """A waveform or a request that cannot give a trustworthy figure."""


def waveform(scale, values, what="waveform"):
    """Return scale and values as float arrays, checked for use together."""
    if np.iscomplexobj(scale) or np.iscomplexobj(values):
        raise MeasurementError(f"{what} is complex; pass its real part or magnitude")
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.ndim != 1 or values.shape != scale.shape:
        raise MeasurementError(
            f"{what} needs two 1-D arrays of one length, got shapes {scale.shape} and {values.shape}")
    if len(scale) < 2:
        raise MeasurementError(f"{what} has {len(scale)} point(s), at least 2 are needed")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{what} holds NaN or infinite values")
    if np.any(np.diff(scale) <= 0):
        first = int(np.flatnonzero(np.diff(scale) <= 0)[0])
        raise MeasurementError(
            f"{what} scale is not strictly increasing at point {first + 1} "
            f"({scale[first]:.9g} then {scale[first + 1]:.9g})")
    return scale, values


def within(scale, point, name):
    """Check that point lies inside the scale's range."""
    if not np.isfinite(point) or not scale[0] <= point <= scale[-1]:
        raise MeasurementError(
            f"{name} = {point:.6g} lies outside the record [{scale[0]:.6g}, {scale[-1]:.6g}]")
    return float(point)
