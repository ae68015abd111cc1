from pathlib import Path

import numpy as np
import pytest

from alpd_timing import (MeasurementError, Pulse, crossings, leading_edge, level_at, pulse_count,
                         pulses, read_wrdata, slope_at_crossing, width, width_steps)

CASES = Path(__file__).parent / "cases"
NS = 1e-9


def trapezoid(time, rise_start, rise_end, fall_start, fall_end, high=1.8):
    corners = [rise_start, rise_end, fall_start, fall_end]
    return np.interp(time, corners, [0, high, high, 0])


# Rise over 2 ns, fall over 1 ns, sampled every 0.7 ns. Each crossing at
# 0.9 V and 1.35 V lies between two samples on the same ramp, so linear
# interpolation is exact.
COARSE = np.arange(0, 50 * NS, 0.7 * NS)
SLOW_RISE = trapezoid(COARSE, 10 * NS, 12 * NS, 30 * NS, 31 * NS)


# CROSSINGS
def test_crossings_of_a_coarse_trapezoid():
    assert crossings(COARSE, SLOW_RISE, 0.9, "rising") == pytest.approx([11 * NS], abs=1e-18)
    assert crossings(COARSE, SLOW_RISE, 0.9, "falling") == pytest.approx([30.5 * NS], abs=1e-18)
    assert crossings(COARSE, SLOW_RISE, 1.35, "rising") == pytest.approx([11.5 * NS], abs=1e-18)
    assert crossings(COARSE, SLOW_RISE, 1.35, "falling") == pytest.approx([30.25 * NS], abs=1e-18)


def test_crossings_of_a_triangle_wave():
    time = np.linspace(0, 4, 41)
    triangle = 1 - np.abs((time % 2) - 1)
    assert crossings(time, triangle, 0.25, "rising") == pytest.approx([0.25, 2.25])
    assert crossings(time, triangle, 0.25, "falling") == pytest.approx([1.75, 3.75])


def test_no_crossing_gives_an_empty_array():
    assert len(crossings(COARSE, SLOW_RISE, 2.0, "rising")) == 0


def test_unknown_direction_raises():
    with pytest.raises(MeasurementError, match="direction"):
        crossings(COARSE, SLOW_RISE, 0.9, "up")


# PULSES
def test_pulse_of_a_coarse_trapezoid():
    assert pulses(COARSE, SLOW_RISE, 0.9) == [Pulse(pytest.approx(11 * NS), pytest.approx(30.5 * NS))]
    assert width(COARSE, SLOW_RISE, 0.9) == pytest.approx(19.5 * NS, abs=1e-18)
    assert width(COARSE, SLOW_RISE, 1.35) == pytest.approx(18.75 * NS, abs=1e-18)
    assert leading_edge(COARSE, SLOW_RISE, 1.35) == pytest.approx(11.5 * NS, abs=1e-18)


def test_pulses_from_a_wrdata_file():
    vectors = read_wrdata(CASES / "pulse.txt")
    time, hit = vectors["time"], vectors["v(hit)"]
    found = pulses(time, hit, 0.9)
    assert [pulse.leading for pulse in found] == pytest.approx([2.2 * NS, 8.2 * NS], abs=1e-18)
    assert [pulse.trailing for pulse in found] == pytest.approx([5.1 * NS, 9.1 * NS], abs=1e-18)
    assert [pulse.width for pulse in found] == pytest.approx([2.9 * NS, 0.9 * NS], abs=1e-18)
    assert pulse_count(time, hit, 0.9) == 2


def test_two_pulses_of_different_width_in_either_order():
    time = np.arange(0, 100 * NS, 0.3 * NS)
    narrow_first = (trapezoid(time, 10 * NS, 11 * NS, 14 * NS, 15 * NS)
                    + trapezoid(time, 50 * NS, 51 * NS, 60 * NS, 61 * NS))
    wide_first = (trapezoid(time, 10 * NS, 11 * NS, 20 * NS, 21 * NS)
                  + trapezoid(time, 50 * NS, 51 * NS, 54 * NS, 55 * NS))
    assert [p.width for p in pulses(time, narrow_first, 0.9)] == pytest.approx([4 * NS, 10 * NS])
    assert [p.width for p in pulses(time, wide_first, 0.9)] == pytest.approx([10 * NS, 4 * NS])
    assert width(time, narrow_first, 0.9, start=40 * NS) == pytest.approx(10 * NS)
    assert width(time, wide_first, 0.9, start=40 * NS) == pytest.approx(4 * NS)


def test_window_takes_leading_edges_from_start_up_to_stop():
    # Samples sit exactly on the level, so the edges are exactly 1 and 4.
    time = np.arange(7.0)
    signal = np.array([0, 1, 1, 0, 1, 1, 0.0])
    assert [p.leading for p in pulses(time, signal, 1.0)] == [1.0, 4.0]
    assert pulse_count(time, signal, 1.0, start=1.0, stop=4.0) == 1
    assert pulse_count(time, signal, 1.0, start=1.0, stop=4.5) == 2
    assert pulse_count(time, signal, 1.0, start=1.5, stop=4.5) == 1
    assert leading_edge(time, signal, 1.0, start=2.0) == 4.0
    assert pulse_count(time, signal, 1.0, start=4.5) == 0


def test_pulse_high_at_start_is_not_counted_but_visible():
    vectors = read_wrdata(CASES / "pulse.txt")
    time, hit = vectors["time"], vectors["v(hit)"]
    assert pulse_count(time, hit, 0.9, start=3 * NS, stop=7 * NS) == 0
    assert level_at(time, hit, 3 * NS) == pytest.approx(1.8)
    assert level_at(time, hit, 2.2 * NS) == pytest.approx(0.9)
    assert level_at(time, hit, 6 * NS) == pytest.approx(0.0)
    with pytest.raises(MeasurementError, match="outside the record"):
        level_at(time, hit, 11 * NS)


def test_pulse_high_at_end_has_no_width():
    time = np.arange(0, 20 * NS, 0.5 * NS)
    hit = trapezoid(time, 5 * NS, 6 * NS, 30 * NS, 31 * NS)
    (pulse,) = pulses(time, hit, 0.9)
    assert pulse.leading == pytest.approx(5.5 * NS)
    assert pulse.trailing is None
    with pytest.raises(MeasurementError, match="still high"):
        pulse.width
    with pytest.raises(MeasurementError, match="still high"):
        width(time, hit, 0.9)


def test_leading_edge_needs_exactly_one_pulse():
    vectors = read_wrdata(CASES / "pulse.txt")
    time, hit = vectors["time"], vectors["v(hit)"]
    with pytest.raises(MeasurementError, match="found 2"):
        leading_edge(time, hit, 0.9)
    with pytest.raises(MeasurementError, match="found 0"):
        leading_edge(time, hit, 0.9, start=9.5 * NS)


def test_leading_edge_shift_between_runs_on_different_grids():
    lone_time = np.arange(0, 40 * NS, 0.11 * NS)
    late_time = np.arange(0, 40 * NS, 0.07 * NS)
    lone = trapezoid(lone_time, 10 * NS, 11 * NS, 15 * NS, 16 * NS)
    late = trapezoid(late_time, 10.037 * NS, 11.037 * NS, 14 * NS, 15 * NS)
    shift = leading_edge(late_time, late, 0.9) - leading_edge(lone_time, lone, 0.9)
    assert shift == pytest.approx(37e-12, abs=1e-16)


@pytest.mark.parametrize("start, stop", [(-1 * NS, None), (None, 11 * NS), (5 * NS, 5 * NS), (6 * NS, 5 * NS)])
def test_window_outside_record_or_empty_raises(start, stop):
    vectors = read_wrdata(CASES / "pulse.txt")
    with pytest.raises(MeasurementError):
        pulses(vectors["time"], vectors["v(hit)"], 0.9, start, stop)


def test_bad_waveforms_raise():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasurementError, match="shapes"):
        pulses(time, np.array([0.0, 1.0]), 0.5)
    with pytest.raises(MeasurementError, match="NaN"):
        pulses(time, np.array([0.0, np.nan, 0.0]), 0.5)
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        pulses(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5)
    with pytest.raises(MeasurementError, match="complex"):
        pulses(time, np.array([0, 1, 0], dtype=complex), 0.5)
    with pytest.raises(MeasurementError, match="1 point"):
        pulses(time[:1], time[:1], 0.5)


# WIDTH STEPS
def test_width_steps_follow_charge_in_either_order():
    charges = [30e-15, 75e-15, 150e-15, 342e-15]
    widths = [5 * NS, 9 * NS, 10 * NS, 12.5 * NS]
    steps = width_steps(charges, widths)
    assert steps == pytest.approx([4 * NS, 1 * NS, 2.5 * NS])
    assert min(steps) == pytest.approx(1 * NS)
    reversed_steps = width_steps(charges[::-1], widths[::-1])
    assert reversed_steps == pytest.approx([4 * NS, 1 * NS, 2.5 * NS])
    assert min(reversed_steps) == pytest.approx(1 * NS)


def test_width_step_shows_a_shrinking_width():
    steps = width_steps([30e-15, 75e-15, 150e-15], [5 * NS, 4 * NS, 6 * NS])
    assert steps == pytest.approx([-1 * NS, 2 * NS])
    assert min(steps) == pytest.approx(-1 * NS)


def test_width_steps_reject_bad_input():
    with pytest.raises(MeasurementError, match="same charge"):
        width_steps([30e-15, 30e-15], [1 * NS, 2 * NS])
    with pytest.raises(MeasurementError, match="at least two"):
        width_steps([30e-15], [1 * NS])
    with pytest.raises(MeasurementError, match="at least two"):
        width_steps([30e-15, 75e-15], [1 * NS])


# SLOPE AT A CROSSING
def test_slope_of_a_rising_ramp():
    time = np.arange(0, 10 * NS, 0.3 * NS)
    ramp = np.clip(2e9 * (time - 2 * NS), 0, 1.8)
    at, slope = slope_at_crossing(time, ramp, 0.5, "rising")
    assert at == pytest.approx(2.25 * NS, abs=1e-18)
    assert slope == pytest.approx(2e9, rel=1e-9)


def test_slope_of_a_falling_ramp_is_negative():
    vectors = read_wrdata(CASES / "pulse.txt")
    at, slope = slope_at_crossing(vectors["time"], vectors["v(pre)"], 1.075, "falling")
    assert at == pytest.approx(2.25 * NS, abs=1e-18)
    assert slope == pytest.approx(-1e8, rel=1e-6)


def test_slope_takes_the_first_crossing_after():
    time = np.arange(0, 100 * NS, 0.1 * NS)
    first = np.clip(1e9 * (time - 10 * NS), 0, 1) - np.clip(1e9 * (time - 20 * NS), 0, 1)
    second = np.clip(3e9 * (time - 50 * NS), 0, 1)
    signal = first + second
    assert slope_at_crossing(time, signal, 0.5, "rising") == pytest.approx((10.5 * NS, 1e9))
    assert slope_at_crossing(time, signal, 0.5, "rising", after=30 * NS) == pytest.approx(
        (50 * NS + 0.5 / 3e9, 3e9))
    assert slope_at_crossing(time, signal, 0.5, "falling") == pytest.approx((20.5 * NS, -1e9))
    with pytest.raises(MeasurementError, match="no falling crossing"):
        slope_at_crossing(time, signal, 0.5, "falling", after=30 * NS)


def test_slope_of_a_curved_edge():
    tau = 1 * NS
    time = np.linspace(0, 5 * NS, 501)
    signal = 1 - np.exp(-time / tau)
    at, slope = slope_at_crossing(time, signal, 0.5, "rising")
    assert at == pytest.approx(tau * np.log(2), rel=1e-4)
    assert slope == pytest.approx(0.5 / tau, rel=1e-2)
