from typing import NamedTuple

import numpy as np
from numpy.polynomial import Polynomial

from .checks import MeasurementError

DEGREE = 4


class WalkPoint(NamedTuple):
    threshold: float             # V
    charge: float                # fC
    width: float | None          # s
    lead: float | None           # s, from the start of the charge


class WalkCorrection(NamedTuple):
    curves: dict                 # threshold in V to lead against width in ns, as a Polynomial

    def delay(self, threshold, width):
        """The walk, in s, that the correction takes off a leading edge of this width."""
        return float(self._curve(threshold)(width * 1e9)) * 1e-9

    def event_time(self, threshold, width, lead):
        """Leading edge less the walk: the time of the charge, up to the channel's fixed delay."""
        return lead - self.delay(threshold, width)

    def _curve(self, threshold):
        for known, curve in self.curves.items():
            if np.isclose(known, threshold, rtol=0, atol=1e-5):
                return curve
        raise MeasurementError(f"the walk correction has no curve for a threshold of {threshold * 1e3:.3g} mV")


def fit_walk(points, degree=DEGREE):
    """A polynomial of leading edge against width for each threshold, by least squares."""
    points = list(points)
    missing = [point for point in points if point.width is None or point.lead is None
               or not (np.isfinite(point.width) and np.isfinite(point.lead))]
    if missing:
        listed = ", ".join(f"{point.charge:g} fC at {point.threshold * 1e3:g} mV" for point in missing)
        raise MeasurementError(f"no pulse, so no width and leading edge, for {listed}")
    curves = {}
    for threshold in sorted({point.threshold for point in points}):
        chosen = [point for point in points if point.threshold == threshold]
        if len(chosen) < degree + 2:
            raise MeasurementError(f"{len(chosen)} points at {threshold * 1e3:g} mV are too few for a walk "
                                   f"polynomial of degree {degree}; at least {degree + 2} are needed")
        widths = np.array([point.width for point in chosen]) * 1e9
        leads = np.array([point.lead for point in chosen]) * 1e9
        if len(np.unique(np.round(widths, 6))) < degree + 1:
            raise MeasurementError(f"the widths at {threshold * 1e3:g} mV take fewer than {degree + 1} distinct values")
        curves[threshold] = Polynomial.fit(widths, leads, degree)
    return WalkCorrection(curves)


def residuals(correction, points):
    """Event time of each point after correction, in s; zero for a perfect correction."""
    return np.array([correction.event_time(point.threshold, point.width, point.lead) for point in points])
