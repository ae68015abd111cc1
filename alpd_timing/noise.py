import numpy as np

from .checks import MeasurementError, waveform

EDGE_TOLERANCE = 1e-6


def integrate_noise(frequency, density, f_low, f_high):
    """The rms of a noise density in units/sqrt(Hz) over [f_low, f_high].

    The density squared is integrated by the trapezoidal rule on the given
    points, with its values at the band edges interpolated in log-log.
    """
    frequency, density = waveform(frequency, density, "noise spectrum")
    if frequency[0] <= 0:
        raise MeasurementError(f"noise spectrum starts at {frequency[0]:.6g} Hz, not above zero")
    if np.any(density < 0):
        raise MeasurementError("noise density is negative somewhere")
    f_low = _band_edge(frequency, f_low, "f_low")
    f_high = _band_edge(frequency, f_high, "f_high")
    if not f_low < f_high:
        raise MeasurementError(f"f_low {f_low:.6g} Hz is not below f_high {f_high:.6g} Hz")

    inside = (frequency > f_low) & (frequency < f_high)
    f = np.concatenate(([f_low], frequency[inside], [f_high]))
    power = np.concatenate(([_power_at(frequency, density, f_low)],
                            density[inside] ** 2,
                            [_power_at(frequency, density, f_high)]))
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(f))))


def jitter(rms_noise, slope):
    """The timing jitter in seconds, rms noise over the absolute slope at the crossing."""
    if not np.isfinite(rms_noise) or rms_noise < 0:
        raise MeasurementError(f"rms noise {rms_noise} is not a finite value of zero or more")
    if not np.isfinite(slope) or slope == 0:
        raise MeasurementError(f"slope {slope} gives no jitter")
    return float(rms_noise / abs(slope))


def _band_edge(frequency, f, name):
    # The sweep's last point may differ from the requested stop in its last digit.
    if not np.isfinite(f):
        raise MeasurementError(f"{name} {f} is not finite")
    for end in (frequency[0], frequency[-1]):
        if abs(f - end) <= EDGE_TOLERANCE * end:
            return float(end)
    if not frequency[0] < f < frequency[-1]:
        raise MeasurementError(
            f"{name} {f:.6g} Hz lies outside the spectrum [{frequency[0]:.6g}, {frequency[-1]:.6g}] Hz")
    return float(f)


def _power_at(frequency, density, f):
    above = int(np.searchsorted(frequency, f))
    if frequency[above] == f:
        return density[above] ** 2
    f0, f1 = frequency[above - 1], frequency[above]
    p0, p1 = density[above - 1] ** 2, density[above] ** 2
    if p0 > 0 and p1 > 0:
        return p0 * (p1 / p0) ** (np.log(f / f0) / np.log(f1 / f0))
    return p0 + (p1 - p0) * (f - f0) / (f1 - f0)
