import numpy as np
import pytest

from alpd_timing import MeasurementError
from alpd_timing.walk import WalkPoint, fit_walk, residuals


def known_walk(threshold, width):
    """Leading edge in s against width in s: longer at the higher threshold, flattening with width."""
    ns = width * 1e9
    return (1.5 + 40 * threshold + 6.0 / ns - 0.02 * ns) * 1e-9


def points(threshold, widths):
    return [WalkPoint(threshold, 25 + 20 * index, width, known_walk(threshold, width))
            for index, width in enumerate(widths)]


WIDTHS = np.linspace(2.8e-9, 6.6e-9, 22)


def test_known_walk_is_recovered():
    data = points(0.012, WIDTHS) + points(0.025, WIDTHS)
    correction = fit_walk(data)
    assert np.max(np.abs(residuals(correction, data))) < 5e-12
    for threshold in (0.012, 0.025):
        for width in (3e-9, 4.5e-9, 6e-9):
            assert correction.delay(threshold, width) == pytest.approx(known_walk(threshold, width), abs=5e-12)


def test_thresholds_are_kept_apart():
    correction = fit_walk(points(0.012, WIDTHS) + points(0.025, WIDTHS))
    gap = correction.delay(0.025, 4e-9) - correction.delay(0.012, 4e-9)
    assert gap == pytest.approx(40 * 0.013 * 1e-9, rel=0.01)


def test_unequal_widths_in_either_order_give_one_correction():
    widths = np.array([2.9, 3.0, 3.4, 3.9, 4.7, 5.1, 5.3, 6.2, 6.4, 6.5]) * 1e-9
    forward = fit_walk(points(0.025, widths))
    backward = fit_walk(points(0.025, widths[::-1]))
    for width in widths:
        assert forward.delay(0.025, width) == pytest.approx(backward.delay(0.025, width), abs=1e-15)


def test_event_time_takes_the_walk_off():
    correction = fit_walk(points(0.025, WIDTHS))
    start = 130e-9
    lead = start + known_walk(0.025, 4e-9)
    assert correction.event_time(0.025, 4e-9, lead) == pytest.approx(start, abs=5e-12)


def test_too_few_points_fail():
    with pytest.raises(MeasurementError, match="too few"):
        fit_walk(points(0.025, WIDTHS[:5]))


def test_a_charge_without_a_pulse_fails_by_name():
    data = points(0.025, WIDTHS)
    data[3] = data[3]._replace(width=None, lead=None)
    with pytest.raises(MeasurementError, match=f"{data[3].charge:g} fC at 25 mV"):
        fit_walk(data)


def test_a_width_that_is_not_a_number_fails():
    data = points(0.012, WIDTHS)
    data[0] = data[0]._replace(width=float("nan"))
    with pytest.raises(MeasurementError, match="no pulse"):
        fit_walk(data)


def test_repeated_widths_fail():
    data = points(0.025, [3e-9] * 8 + [4e-9] * 8)
    with pytest.raises(MeasurementError, match="distinct"):
        fit_walk(data)


def test_a_threshold_not_fitted_fails():
    correction = fit_walk(points(0.025, WIDTHS))
    with pytest.raises(MeasurementError, match="no curve"):
        correction.delay(0.012, 4e-9)
