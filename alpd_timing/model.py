import math
from typing import NamedTuple

import numpy as np
from numba import njit
from scipy.optimize import least_squares
from scipy.signal import bilinear, lfilter

from .checks import MeasurementError, waveform
from .edges import crossings

PREAMP_STEP = 10e-12
LATCH_STEP = 2e-12
COMPRESSION_FROM = 342
SETTLED = 0.05

# HIT swings from 10% to 90% of the supply while tanh goes from -0.8 to 0.8.
EDGE_SPAN = 2 * np.arctanh(0.8)


class Preamp(NamedTuple):
    input_resistance: float      # ohm
    input_level: float           # V
    transimpedance: float        # ohm
    loop_frequency: float        # Hz
    loop_damping: float          # ratio
    first_pole: float            # s
    second_pole: float           # s
    coupling_time: float         # s
    compression_knee: float      # V
    compressed_slope: float      # ratio
    knee_softness: float         # V
    # Without a standing source the coupling is linear, as the shaping study of the noise budget takes it.
    restorer_rate: float = 0.0     # V/s
    restorer_knee: float = 1e-3    # V
    restorer_limit: float = 17.0   # ratio
    restorer_pole: float = 0.0     # s


class Reference(NamedTuple):
    reference_coupling: float    # ratio
    reference_time: float        # s
    pair_range: float            # V


class Discriminator(NamedTuple):
    offset: float                # V
    hysteresis: float            # V
    input_range: float           # V
    gain_pole: float             # s
    linear_range: float          # V
    hysteresis_feedback: float   # V
    stage_pole: float            # s
    output_pole: float           # s
    switch_level: float          # delayed latch state
    output_edge: float           # delayed latch state


# PREAMP
def lowpass(signal, time_constant, step):
    """One pole, discretised by the trapezoidal rule as the simulator does."""
    a = (2 * time_constant - step) / (2 * time_constant + step)
    b = step / (2 * time_constant + step)
    return lfilter([b, b], [1, -a], signal, axis=0)


def loop(signal, frequency, damping, step):
    """Two poles of natural frequency (Hz) and damping, discretised by the trapezoidal rule."""
    omega = 2 * np.pi * frequency
    b, a = bilinear([omega * omega], [1, 2 * damping * omega, omega * omega], 1 / step)
    return lfilter(b, a, signal)


def compress(signal, knee, slope, softness):
    """Unit gain below the knee, `slope` above it, joined smoothly over `softness`."""
    return signal - (1 - slope) * softness * np.logaddexp(0, (signal - knee) / softness)


def preamp_signal(preamp, sensor_current, sensor_capacitance, step=PREAMP_STEP):
    """VTHP minus PRE for a sensor current sampled every step from rest.

    The input resistance and the sensor's capacitance make the first pole; the FVF loop
    follows as two poles, then the I-V stage and the shaper, the compression and the coupling
    to the baseline, which the restorer holds.
    """
    return coupled_signal(preamp, shaped_signal(preamp, sensor_current, sensor_capacitance, step), step)


def shaped_signal(preamp, sensor_current, sensor_capacitance, step=PREAMP_STEP):
    """The shaper's output before the compression, from the linear part of preamp_signal."""
    current = lowpass(np.asarray(sensor_current, dtype=float), preamp.input_resistance * sensor_capacitance, step)
    follower = loop(preamp.transimpedance * current, preamp.loop_frequency, preamp.loop_damping, step)
    return lowpass(lowpass(follower, preamp.first_pole, step), preamp.second_pole, step)


def coupled_signal(preamp, shaped, step=PREAMP_STEP):
    """The compression and the coupling to the baseline of preamp_signal, from the shaper's output."""
    compressed = compress(shaped, preamp.compression_knee, preamp.compressed_slope, preamp.knee_softness)
    if preamp.restorer_rate == 0:
        return compressed - lowpass(compressed, preamp.coupling_time, step)
    return compressed - restored_baseline(compressed, preamp, step)


@njit
def restorer_sink(signal, knee, limit):
    """The restorer's sink over its standing source for a signal (VTHP minus PRE): 1 at rest,
    up to `limit` on a lobe above the baseline and nothing on the pulse.

    It is the last pair's share of its tail, limit / (1 + (limit - 1) exp(signal / knee)), written
    with tanh so that a large pulse does not overflow it.
    """
    return 0.5 * limit * (1 - math.tanh(0.5 * (signal / knee + math.log(limit - 1))))


@njit
def restorer_source(signal, knee):
    """The restorer's standing source over its value at rest: a balanced pair on the same drive
    steers it, so it is 2 / (1 + exp(signal / knee)), twice its rest value on a lobe and nothing on
    the pulse, which then leaves C1 alone."""
    return 1 - math.tanh(0.5 * signal / knee)


def restored_baseline(compressed, preamp, step=PREAMP_STEP):
    """The baseline under a compressed signal sampled every step from rest.

    coupling_time d(baseline)/dt = compressed - baseline - coupling_time restorer_rate net
    restorer_pole d(net)/dt = restorer_sink(signal) - restorer_source(signal) - net

    The linear part is discretised by the trapezoidal rule as lowpass is; over each step the sink
    settles towards its drive from the signal of the step before. net is the sink less the source
    in units of the source at rest, so it is 0 at rest.
    """
    coupling, rate, knee = preamp.coupling_time, preamp.restorer_rate, preamp.restorer_knee
    limit, pole = preamp.restorer_limit, preamp.restorer_pole
    if not (coupling > 0 and rate > 0 and knee > 0 and limit > 2 and pole >= 0):
        raise MeasurementError(f"the restorer needs a positive coupling time, rate and knee, a limit above 2 and a "
                               f"pole of at least 0, got {coupling:.3g} s, {rate:.3g} V/s, {knee:.3g} V, {limit:.3g} "
                               f"and {pole:.3g} s")
    hold = (2 * coupling - step) / (2 * coupling + step)
    follow = step / (2 * coupling + step)
    pull = 2 * coupling * step / (2 * coupling + step) * rate
    settle = math.exp(-step / pole) if pole > 0 else 0.0
    return _restorer_steps(np.ascontiguousarray(compressed, dtype=float), knee, hold, follow, pull, settle, limit)


# This loop sets the fit's run time, so numba compiles it with the sink and the source.
@njit
def _restorer_steps(compressed, knee, hold, follow, pull, settle, limit):
    baseline = np.empty(len(compressed))
    level = before = net = 0.0
    for index in range(len(compressed)):
        now = compressed[index]
        drive = restorer_sink(before - level, knee, limit) - restorer_source(before - level, knee)
        net = drive + (net - drive) * settle
        level = hold * level + follow * (before + now) - pull * net
        baseline[index] = level
        before = now
    return baseline


class PreampRun(NamedTuple):
    time: np.ndarray
    sensor_current: np.ndarray   # A, into the sensor node
    input_current: np.ndarray    # A, from the sensor node into IN
    input_voltage: np.ndarray    # V, IN
    signal: np.ndarray           # V, VTHP minus PRE
    sensor_capacitance: float    # F
    pulses: list                 # (charge in fC, start in s)


def fit_preamp(run):
    """Preamp parameters from a block run, with the largest errors in V of the fitted rising edges
    and of the fitted baseline.

    The input resistance is IN's excursion over the input current. The gain and the poles come
    from the rising edges of the pulses below COMPRESSION_FROM. The restorer and the coupling
    come from what follows those pulses once they have fallen, and from the lobe that a pulse of
    negative charge lifts. The compression comes from the rising edges of the rest.
    """
    time, sensor_current = waveform(run.time, run.sensor_current, "sensor current")
    _, input_current = waveform(time, run.input_current, "input current")
    _, input_voltage = waveform(time, run.input_voltage, "input voltage")
    _, signal = waveform(time, run.signal, "preamp signal")
    pulses = sorted(run.pulses, key=lambda pulse: pulse[1])
    linear = [pulse for pulse in pulses if 0 < pulse[0] < COMPRESSION_FROM]
    compressed = [pulse for pulse in pulses if pulse[0] >= COMPRESSION_FROM]
    lobes = [pulse for pulse in pulses if pulse[0] < 0]
    if len(linear) < 2 or not compressed:
        raise MeasurementError(f"the preamp fit needs two pulses below {COMPRESSION_FROM} fC and one "
                               f"at or above it, got {len(linear)} and {len(compressed)}")
    if not lobes:
        raise MeasurementError("the preamp fit needs a pulse of negative charge, whose lobe runs the restorer's "
                               "sink at its full tail")
    rest_end = pulses[0][1] - 1e-9
    if not time[0] < rest_end - 1e-9:
        raise MeasurementError("the preamp record does not start at rest before its first pulse")

    # SAMPLE AT REST AND ON A GRID
    rest = (time >= rest_end - 5e-9) & (time <= rest_end)
    grid = np.arange(time[0], time[-1], PREAMP_STEP)
    drive = np.interp(grid, time, sensor_current) - np.mean(sensor_current[rest])
    target = np.interp(grid, time, signal) - np.mean(signal[rest])
    current = np.interp(grid, time, input_current) - np.mean(input_current[rest])
    level = float(np.mean(input_voltage[rest]))
    moved = np.interp(grid, time, input_voltage) - level
    peak = float(np.max(target))
    if not peak > -np.min(target):
        raise MeasurementError("the preamp signal never rises as far as it falls; it should be VTHP minus PRE")
    if not np.max(drive) > 0:
        raise MeasurementError("the sensor current never rises above its rest level")

    # INPUT RESISTANCE
    flowing = np.abs(current) > 0.05 * np.max(np.abs(current))
    resistance = float(np.sum(moved[flowing] * current[flowing]) / np.sum(current[flowing] ** 2))
    if not resistance > 0:
        raise MeasurementError(f"the preamp input resistance comes out at {resistance:.3g} ohm")

    # GAIN AND POLES
    # With a linear coupling, which runs fast and gives the restorer fit its start; the restorer
    # moves the rising edges by a fraction of a millivolt.
    weight = _rising_weight(grid, target, pulses)
    before_compression = grid < compressed[0][1]

    def linear_error(values):
        preamp = Preamp(resistance, level, *values, 10.0, 1.0, 0.05)
        fitted = preamp_signal(preamp, drive, run.sensor_capacitance)
        return ((fitted - target) * weight)[before_compression] / peak

    charge = max(charge for charge, _ in linear)
    start = [_peak_of(grid, target, linear, charge) / (charge * 1e-15) * 2e-9, 400e6, 0.5, 1.4e-9, 0.6e-9, 20e-9]
    poles = least_squares(linear_error, start, x_scale=[1e3, 1e8, 0.1, 1e-9, 1e-10, 1e-8],
                          bounds=([1.0, 1e7, 0.05, 1e-12, 1e-12, 1e-10], [1e7, 1e10, 5.0, 2e-8, 2e-8, 1e-5]),
                          diff_step=1e-4)
    shaping = poles.x[:5]

    # RESTORER
    settled = _settled_mask(grid, target, pulses, [*linear, *lobes])

    # The shaping is fixed from here on, so the restorer and compression fits run from its output.
    shaped = shaped_signal(Preamp(resistance, level, *shaping, 0.0, 10.0, 1.0, 0.05), drive, run.sensor_capacitance)

    def restorer_error(values):
        coupling, *restorer = values
        preamp = Preamp(resistance, level, *shaping, coupling, 10.0, 1.0, 0.05, *restorer)
        return (coupled_signal(preamp, shaped) - target)[settled] / peak

    start = [min(max(poles.x[5], 1e-8), 1e-5), 1e5, 1e-3, 17.0, 2e-9]
    restorer = least_squares(restorer_error, start, x_scale=[1e-7, 1e4, 1e-4, 1.0, 1e-9],
                             bounds=([1e-9, 1e2, 1e-5, 1.1, 0.0], [1e-5, 1e8, 0.1, 1e3, 1e-7]), diff_step=1e-4)
    coupling, *restoring = restorer.x

    # COMPRESSION
    def compression_error(values):
        preamp = Preamp(resistance, level, *shaping, coupling, *values, *restoring)
        return (coupled_signal(preamp, shaped) - target) * weight / peak

    knee = _peak_of(grid, target, compressed, compressed[0][0])
    clip = least_squares(compression_error, [knee, 0.5, 0.03], x_scale=[0.1, 0.1, 0.01],
                         bounds=([0.01, 0.0, 0.002], [5.0, 1.0, 0.5]), diff_step=1e-3)
    preamp = Preamp(resistance, level, *(float(value) for value in (*shaping, coupling, *clip.x, *restoring)))
    error = np.abs(preamp_signal(preamp, drive, run.sensor_capacitance) - target)
    return preamp, float(np.max(error[weight == 1.0])), float(np.max(error[settled]))


def _rising_weight(grid, target, pulses):
    """1 from each pulse's start to just past its peak (its trough for a negative charge), 0.2 elsewhere."""
    weight = np.full(grid.shape, 0.2)
    for charge, start in pulses:
        window = (grid >= start) & (grid < start + 30e-9)
        if not window.any():
            raise MeasurementError(f"the preamp record does not cover the pulse at {start:.3g} s")
        peak_time = grid[window][np.argmax(np.sign(charge) * target[window])]
        weight[(grid >= start) & (grid <= peak_time + 0.3e-9)] = 1.0
    return weight


def _settled_mask(grid, target, pulses, chosen):
    """Where the restorer sets the signal: after each chosen pulse of positive charge once it has
    fallen below SETTLED of its peak, and from the start of each of negative charge, up to the
    next pulse."""
    mask = np.zeros(grid.shape, dtype=bool)
    ends = [start for _, start in pulses[1:]] + [np.inf]
    for (charge, start), end in zip(pulses, ends):
        if (charge, start) not in chosen:
            continue
        window = (grid >= start) & (grid < end)
        if charge > 0:
            index = np.flatnonzero(window)
            top = index[np.argmax(target[index])]
            fallen = index[(index > top) & (target[index] < SETTLED * target[top])]
            if not len(fallen):
                raise MeasurementError(f"the pulse at {start:.3g} s does not fall below {SETTLED:.0%} of its peak "
                                       f"before the next one")
            window &= grid >= grid[fallen[0]]
        mask |= window
    return mask


def _peak_of(grid, target, pulses, charge):
    start = next(start for pulse_charge, start in pulses if pulse_charge == charge)
    window = (grid >= start) & (grid < start + 30e-9)
    return float(np.max(target[window]))


# REFERENCE
class ReferenceRun(NamedTuple):
    time: np.ndarray
    signal: np.ndarray           # V, VTHP minus PRE
    shift: np.ndarray            # V, VTHN minus REFERENCE
    pulses: list                 # (charge in fC, start in s)


def reference_shift(reference, signal, step=PREAMP_STEP):
    """VTHN minus REFERENCE for a PRE signal (VTHP minus PRE) sampled every step from rest.

    The pair's common source follows PRE until the pair has switched, and REFERENCE follows
    the common source through the other gate, high-passed by the replica that holds it.
    """
    source = reference.pair_range * np.tanh(np.asarray(signal, dtype=float) / reference.pair_range)
    return reference.reference_coupling * (source - lowpass(source, reference.reference_time, step))


def fit_reference(run):
    """REFERENCE's pull by PRE through the first pair, and the largest error on the rising edges in V."""
    time, signal = waveform(run.time, run.signal, "preamp signal")
    _, shift = waveform(time, run.shift, "reference shift")
    pulses = sorted(run.pulses, key=lambda pulse: pulse[1])
    if not pulses:
        raise MeasurementError("the reference fit needs at least one pulse")
    rest_end = pulses[0][1] - 1e-9
    if not time[0] < rest_end - 1e-9:
        raise MeasurementError("the preamp record does not start at rest before its first pulse")
    rest = (time >= rest_end - 5e-9) & (time <= rest_end)
    grid = np.arange(time[0], time[-1], PREAMP_STEP)
    pre = np.interp(grid, time, signal) - np.mean(signal[rest])
    target = np.interp(grid, time, shift) - np.mean(shift[rest])
    weight = _rising_weight(grid, pre, pulses)
    rising = weight == 1.0
    ratio = float(np.sum(target[rising] * pre[rising]) / np.sum(pre[rising] ** 2))
    if not ratio > 0:
        raise MeasurementError(f"REFERENCE moves against PRE on the rising edges (ratio {ratio:.3g})")

    def error(values):
        return (reference_shift(Reference(*values), pre) - target) * weight

    fit = least_squares(error, [min(2 * ratio, 0.9), 2e-9, 0.1], x_scale=[0.1, 1e-9, 0.01],
                        bounds=([0.0, 1e-11, 1e-3], [1.0, 1e-6, 5.0]), diff_step=1e-3)
    reference = Reference(*(float(value) for value in fit.x))
    return reference, float(np.max(np.abs(reference_shift(reference, pre) - target)[rising]))


# DISCRIMINATOR
def hysteresis_feedback(linear_range, hysteresis):
    """Latch feedback that gives this static hysteresis with a tanh stage of this linear range.

    The idle branch of d = tanh((u + h d) / v) ends where du/dd = 0, at d = -s with
    s = sqrt(1 - v / h), so the trip points are u = +-(h s - v atanh s).
    """
    if not (linear_range > 0 and hysteresis > 0):
        raise MeasurementError(f"linear range {linear_range:.3g} V and hysteresis {hysteresis:.3g} V must be positive")

    def static_hysteresis(feedback):
        s = np.sqrt(1 - linear_range / feedback)
        return 2 * (feedback * s - linear_range * np.arctanh(s))

    low, high = linear_range, linear_range + hysteresis + 10 * linear_range
    for _ in range(200):
        middle = 0.5 * (low + high)
        if static_hysteresis(middle) > hysteresis:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def latch_hysteresis(input_range, hysteresis):
    """Hysteresis at the latch's input that gives this hysteresis at the discriminator's input.

    Stages 1 and 2 pass u as r tanh(u / r), so trip points of +-a at the latch are
    +-r atanh(a / r) at the input.
    """
    return 2 * input_range * np.tanh(hysteresis / (2 * input_range))


def latch_response(discriminator, overdrive, step=LATCH_STEP):
    """Delayed latch state less the switch level, for overdrives sampled every step (rows) of
    one or more pulses (columns).

    Stages 1 and 2 are linear over the input range and have the gain pole each. Stage 3 is the
    latch with the hysteresis, stage 4 has the gain pole again, and the D2C the output pole.
    Each pulse starts from rest, with the latch at -1.
    """
    overdrive = np.asarray(overdrive, dtype=float)
    columns = overdrive.reshape(len(overdrive), -1)

    # STAGES 1 AND 2
    span = discriminator.input_range
    limited = span * np.tanh((columns - discriminator.offset) / span)
    stages = lowpass(lowpass(limited - limited[0], discriminator.gain_pole, step), discriminator.gain_pole, step)
    stages += limited[0]

    # STAGE 3 AND THE HYSTERESIS
    latch = -np.ones(columns.shape[1])
    settle = np.exp(-step / discriminator.stage_pole)
    states = np.empty_like(columns)
    for index, row in enumerate(stages):
        drive = np.tanh((row + discriminator.hysteresis_feedback * latch) / discriminator.linear_range)
        latch = drive + (latch - drive) * settle
        states[index] = latch

    # STAGE 4 AND THE D2C
    delayed = lowpass(lowpass(states + 1, discriminator.gain_pole, step), discriminator.output_pole, step) - 1
    return (delayed - discriminator.switch_level).reshape(overdrive.shape)


def state_edges(steps, states):
    """First rising and then first falling zero crossing of each column, or NaN."""
    states = np.asarray(states, dtype=float).reshape(len(steps), -1)
    rising, falling = [], []
    for column in states.T:
        up = np.flatnonzero((column[1:] >= 0) & (column[:-1] < 0))
        rise = _zero(steps, column, up[0]) if len(up) else np.nan
        down = np.flatnonzero((column[1:] < 0) & (column[:-1] >= 0))
        down = down[steps[down] > rise] if len(up) else down[:0]
        fall = _zero(steps, column, down[0]) if len(down) else np.nan
        rising.append(rise)
        falling.append(fall)
    return np.array(rising), np.array(falling)


def _zero(steps, column, index):
    return steps[index] - column[index] * (steps[index + 1] - steps[index]) / (column[index + 1] - column[index])


class DiscriminatorRun(NamedTuple):
    time: np.ndarray
    overdrive: np.ndarray        # VTHN minus PRE, V
    hit: np.ndarray              # V
    vdd: float
    pulses_end: float            # s, shaped pulses before this, the slow sweep after


def fit_discriminator(run, window=(-3e-9, 16e-9)):
    """Discriminator parameters from shaped pulses and a slow sweep through the threshold.

    Returns the parameters and the largest leading and trailing delay errors of the fit, in s.
    The offset and the hysteresis come from the sweep, the stages and the D2C from the delays
    of both edges of every pulse, where the switch level sets fire against release.
    """
    time, overdrive = waveform(run.time, run.overdrive, "overdrive")
    _, hit = waveform(time, run.hit, "HIT")
    half = run.vdd / 2

    # TRIP POINTS ON THE SWEEP
    sweep = time >= run.pulses_end
    fire = crossings(time[sweep], hit[sweep], half, "rising")
    release = crossings(time[sweep], hit[sweep], half, "falling")
    if len(fire) != 1 or len(release) != 1:
        raise MeasurementError(f"the slow sweep gave {len(fire)} rising and {len(release)} falling HIT edges, not one each")
    trip_fire = float(np.interp(fire[0], time, overdrive))
    trip_release = float(np.interp(release[0], time, overdrive))
    hysteresis = trip_fire - trip_release
    offset = 0.5 * (trip_fire + trip_release)
    if not hysteresis > 0:
        raise MeasurementError(f"the slow sweep shows no hysteresis ({hysteresis * 1e3:.3g} mV)")

    # DELAYS ON THE PULSES
    pulses = time < run.pulses_end
    starts = crossings(time[pulses], overdrive[pulses], 0.0, "rising")
    ends = crossings(time[pulses], overdrive[pulses], 0.0, "falling")
    leads = crossings(time[pulses], hit[pulses], half, "rising")
    trails = crossings(time[pulses], hit[pulses], half, "falling")
    if len(starts) < 3 or not len(starts) == len(ends) == len(leads) == len(trails):
        raise MeasurementError(
            f"the shaped pulses gave {len(starts)} overdrive pulses and {len(leads)} rising, {len(trails)} falling HIT edges")
    steps = np.arange(window[0], window[1], LATCH_STEP)
    drive = np.array([np.interp(start + steps, time, overdrive) for start in starts]).T
    lead_delay = leads - starts
    trail_delay = trails - ends

    def candidate(values):
        input_range, gain_pole, linear_range, stage_pole, output_pole, switch_level = values
        feedback = hysteresis_feedback(linear_range, latch_hysteresis(input_range, hysteresis))
        return Discriminator(offset, hysteresis, input_range, gain_pole, linear_range, feedback,
                             stage_pole, output_pole, switch_level, 1.0)

    def error(values):
        rising, falling = state_edges(steps, latch_response(candidate(values), drive))
        missed = ~np.isfinite(rising) | ~np.isfinite(falling)
        rising = np.where(missed, window[1], rising)
        falling = np.where(missed, window[1], falling)
        return np.concatenate([rising - lead_delay, falling - (ends - starts) - trail_delay]) * 1e12

    # The D2C's release outlasts its fire, so the switch level starts below the middle.
    fit = least_squares(error, [0.2, 0.3e-9, 3e-3, 0.3e-9, 0.7e-9, -0.4],
                        x_scale=[0.01, 1e-10, 1e-3, 1e-10, 1e-10, 0.1],
                        bounds=([2e-3, 1e-12, 0.2e-3, 1e-12, 1e-12, -0.95], [2.0, 5e-9, 0.2, 5e-9, 5e-9, 0.95]),
                        diff_step=1e-2)
    discriminator = candidate(fit.x)

    # OUTPUT EDGE
    largest = int(np.argmax(np.max(drive, axis=0)))
    states = latch_response(discriminator, drive[:, largest])
    rise = float(state_edges(steps, states)[0][0])
    slope = float(np.interp(rise, steps[1:], np.diff(states) / LATCH_STEP))
    ten = crossings(time[pulses], hit[pulses], 0.1 * run.vdd, "rising")
    ninety = crossings(time[pulses], hit[pulses], 0.9 * run.vdd, "rising")
    if len(ten) != len(leads) or len(ninety) != len(leads):
        raise MeasurementError("HIT does not swing from 10% to 90% of the supply on every pulse")
    rise_time = float(ninety[largest] - ten[largest])
    discriminator = discriminator._replace(output_edge=slope * rise_time / EDGE_SPAN)

    residual = fit.fun * 1e-12
    count = len(starts)
    return discriminator, float(np.max(np.abs(residual[:count]))), float(np.max(np.abs(residual[count:])))
