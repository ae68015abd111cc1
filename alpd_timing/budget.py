import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from .checks import MeasurementError
from .curve_table import TableError, figures as printed_figures
from .edges import slope_at_crossing
from .model import Preamp, preamp_signal
from .noise import integrate_noise
from .post import JITTER_PULSES, NOISE_BAND
from .wrdata import read_wrdata

# KINDS OF NOISE
# Each kind is where a source enters the signal path, matched on the schematic instance in order.
KINDS = (
    ("series", "M1 and its gate line", r"xpre\.(xm1|xrfb1|xcb1)$|xbias\.(xmpb1|xrdb1|xmr1|xrr1|xmni[abc])$"),
    ("parallel at IN", "IB1 and its source resistors, M2 and its source resistor, Rc, the VBP lines",
     r"xpre\.(xmp1|xmc1|xm2|xrs2|xrc|xrd1.)$|xbias\.(xmpr|xrdr|xmcr|xrb|xmnr.)$"),
    ("parallel at MD", "IB2 and its source resistors, the M3 units and theirs, M4, the VCAS line",
     r"xpre\.(xmp2|xmc2|xm3.|xrs3.|xm4|xrd2.+)$|xbias\.(xmpb2|xrdb2|xmr4|xrr4)$"),
    ("shaper", "R1, Rs and the reference replica", r"xpre\.(xr1|xrs|\w*replica\w*)$"),
    ("restorer", "both copies of the restorer and their R2", r"xrestorer\."),
    ("discriminator", "its stages and its bias lines", r"xdisc\.|xbias\.(xmpvb.|xrdvb.|xmcvb.|xmdvb..)$"),
)
OTHER = "other"

CONTRIBUTOR = re.compile(r"^noise contributor \d+: xchannel\.(\S+) ([0-9.eE+-]+) mV rms$")

# IDEAL SHAPER
SENSOR_CAPACITANCE = 10.1e-12
# The input resistance is 23 to 29 ohm at every corner; the fit's own poles absorb the difference.
INPUT_RESISTANCE = 25.0
COUPLING_TAU = 10e-9
THRESHOLD = 0.025
STEP = 2e-12
# The fit covers the pulse and not the coupling's undershoot, which the jitter does not see.
FIT_WINDOW = 9e-9


def kind_of(instance):
    for kind, _, pattern in KINDS:
        if re.search(pattern, instance):
            return kind
    return OTHER


def read_jitter_log(log):
    """Contributors (instance, mV rms) and figures of one jitter post.log."""
    contributors = []
    for line in Path(log).read_text().splitlines():
        match = CONTRIBUTOR.match(line.strip())
        if match:
            contributors.append((match.group(1), float(match.group(2))))
    figures = printed_figures(log)
    for name in ("noise_pre_mv", "slope_100fc_mv_per_ns", "jitter_100fc_ps"):
        if name not in figures:
            raise MeasurementError(f"the jitter log has no {name}")
    if not contributors:
        raise MeasurementError("the jitter log lists no noise contributor")
    return contributors, figures


def budget(contributors, total_mv):
    """Noise power at PRE by kind, in mV squared; what the listed contributors miss goes to other."""
    power = {kind: 0.0 for kind, _, _ in KINDS}
    power[OTHER] = 0.0
    for instance, rms in contributors:
        power[kind_of(instance)] += rms ** 2
    listed = sum(power.values())
    if listed > total_mv ** 2 * (1 + 1e-3):
        raise MeasurementError(f"the contributors add up to {np.sqrt(listed):.3f} mV, more than the {total_mv:.3f} mV total")
    power[OTHER] += max(total_mv ** 2 - listed, 0.0)
    return power


# SHAPER MODEL
# PRE = A I / (1 + s Rin Cin) * w^2 / (s^2 + 2 z w s + w^2) / ((1 + s T1) (1 + s T2)) * s Tc / (1 + s Tc)
# This is the channel model's preamp without its compression, and the pulse runs through its code.
# Parallel noise i_n enters as the signal does; series noise e_n across the sensor drives s Cin e_n
# into the same node.
class Shaper(NamedTuple):
    gain: float                  # ohm
    loop_frequency: float        # Hz
    loop_damping: float          # ratio
    slow_pole: float             # s
    fast_pole: float             # s
    delay: float                 # s


def triangle(time, charge, edge, start=0.0):
    peak = charge / edge
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - edge) / edge, 0, 1)
    return peak * (rise - fall)


def pulse(shaper, charge, edge, input_tau, stop=30e-9):
    time = np.arange(0, stop, STEP)
    # A compressed slope of 1 leaves the signal linear whatever the knee.
    preamp = Preamp(input_resistance=input_tau / SENSOR_CAPACITANCE, input_level=0.0, transimpedance=shaper.gain,
                    loop_frequency=shaper.loop_frequency, loop_damping=shaper.loop_damping,
                    first_pole=shaper.slow_pole, second_pole=shaper.fast_pole, coupling_time=COUPLING_TAU,
                    compression_knee=1.0, compressed_slope=1.0, knee_softness=1.0)
    return time, preamp_signal(preamp, triangle(time, charge, edge, shaper.delay), SENSOR_CAPACITANCE, STEP)


def crossing_slope(time, output, threshold=THRESHOLD):
    if np.max(output) <= threshold:
        raise MeasurementError(f"the pulse peaks at {np.max(output) * 1e3:.2f} mV, below the threshold")
    _, slope = slope_at_crossing(time, output, threshold, "rising")
    return abs(slope)


def noise_rms(shaper, input_tau, series, parallel):
    """The rms at PRE of a series density (V/rtHz) and a parallel density (A/rtHz)."""
    frequency = np.logspace(np.log10(NOISE_BAND[0]), np.log10(NOISE_BAND[1]), 801)
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * shaper.loop_frequency
    response = np.abs(shaper.gain / (1 + s * input_tau)
                      * omega ** 2 / (s ** 2 + 2 * shaper.loop_damping * omega * s + omega ** 2)
                      / ((1 + s * shaper.slow_pole) * (1 + s * shaper.fast_pole))
                      * s * COUPLING_TAU / (1 + s * COUPLING_TAU))
    series_density = response * np.abs(s) * SENSOR_CAPACITANCE * series
    return (integrate_noise(frequency, series_density, *NOISE_BAND),
            integrate_noise(frequency, response * parallel, *NOISE_BAND))


def fit_shaper(time, pre_pulse, edge, input_tau):
    """The shaper whose 30 fC pulse best matches PRE's, with its rms misfit in volts."""
    def shaper_of(parameters):
        gain, frequency, damping, first, second, delay = parameters
        return Shaper(gain * 1e3, frequency * 1e6, damping, max(first, second) * 1e-9, min(first, second) * 1e-9,
                      delay * 1e-9)

    def error(parameters):
        _, model = pulse(shaper_of(parameters), 30e-15, edge, input_tau, stop=time[-1] + STEP)
        return (model[:len(time)] - pre_pulse) * 1e3

    # The misfit has local minima in the delay, so the fit starts from several delays and keeps the best.
    best = None
    for delay in (0.0, 0.5, 1.0, 1.5, 2.0):
        result = least_squares(error, [10.0, 300.0, 0.7, 1.5, 0.7, delay],
                               bounds=([0.5, 30.0, 0.2, 0.05, 0.05, 0.0], [50.0, 3000.0, 3.0, 20.0, 20.0, 3.0]))
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise MeasurementError("the shaper fit did not converge from any starting delay")
    return shaper_of(best.x), float(np.sqrt(np.mean(best.fun ** 2))) * 1e-3


def with_peak(shaper, peak_30fc, edge, input_tau):
    """The same shaper with its gain set so that 30 fC peaks at peak_30fc."""
    _, unit = pulse(shaper._replace(gain=1.0), 30e-15, edge, input_tau)
    return shaper._replace(gain=peak_30fc / np.max(unit))


def jitter_at(shaper, input_tau, edge, series, parallel, other_mv):
    """Noise, slopes and jitter at 30 and 100 fC for one shaper."""
    series_rms, parallel_rms = noise_rms(shaper, input_tau, series, parallel)
    total = np.sqrt(series_rms ** 2 + parallel_rms ** 2 + (other_mv * 1e-3) ** 2)
    result = {"series_mv": series_rms * 1e3, "parallel_mv": parallel_rms * 1e3, "noise_mv": total * 1e3}
    for charge in (30, 100):
        time, output = pulse(shaper, charge * 1e-15, edge, input_tau)
        slope = crossing_slope(time, output)
        result[f"slope_{charge}fc_mv_per_ns"] = slope * 1e-6
        result[f"jitter_{charge}fc_ps"] = total / slope * 1e12
    return result


# RUN FOLDER
def read_run(folder):
    folder = Path(folder)
    contributors, figures = read_jitter_log(folder / "post.log")
    tran = read_wrdata(folder / "jitter_tran.txt")
    return contributors, figures, tran


def thirty_fc_pulse(tran):
    """PRE's 30 fC pulse below its baseline, on the model's time grid from the pulse's start."""
    time, pre = tran["time"], tran["v(xchannel.pre)"]
    start = dict(JITTER_PULSES)[30]
    baseline = float(np.mean(pre[(time > start - 2e-9) & (time <= start)]))
    grid = np.arange(0, FIT_WINDOW, STEP)
    return grid, baseline - np.interp(grid + start, time, pre)


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m alpd_timing.budget EDGE RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    try:
        edge = float(arguments[0])
        for folder in arguments[1:]:
            print_budget(folder, edge, INPUT_RESISTANCE * SENSOR_CAPACITANCE)
    except (MeasurementError, TableError, OSError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


def print_budget(folder, edge, input_tau):
    contributors, figures, tran = read_run(folder)
    total = figures["noise_pre_mv"]
    power = budget(contributors, total)
    print(f"run {folder}")
    print(f"noise_pre_mv = {total:.4g}")
    for kind, rms_power in power.items():
        print(f"kind {kind}: {np.sqrt(rms_power):.3f} mV rms, {100 * rms_power / total ** 2:.1f}% of the power")
    for instance, rms in contributors[:10]:
        print(f"contributor {instance} ({kind_of(instance)}): {rms:.3f} mV rms, {100 * rms ** 2 / total ** 2:.1f}%")

    grid, measured = thirty_fc_pulse(tran)
    fitted, misfit = fit_shaper(grid, measured, edge, input_tau)
    print(f"shaper fit: gain {fitted.gain:.0f} ohm, loop {fitted.loop_frequency * 1e-6:.0f} MHz damping "
          f"{fitted.loop_damping:.2f}, poles {fitted.slow_pole * 1e9:.2f} ns and {fitted.fast_pole * 1e9:.2f} ns, "
          f"delay {fitted.delay * 1e9:.2f} ns, rms misfit {misfit * 1e3:.2f} mV")

    # Densities that give the measured series and parallel rms through the fitted shaper.
    unit_series, unit_parallel = noise_rms(fitted, input_tau, 1.0, 1.0)
    series = np.sqrt(power["series"]) * 1e-3 / unit_series
    parallel = np.sqrt(power["parallel at IN"] + power["parallel at MD"]) * 1e-3 / unit_parallel
    other = np.sqrt(power["shaper"] + power["restorer"] + power["discriminator"] + power[OTHER])
    print(f"densities: series {series * 1e9:.3f} nV/rtHz, parallel {parallel * 1e12:.2f} pA/rtHz at IN, "
          f"after the mirror {other:.3f} mV rms")

    peak = float(np.max(measured))
    now = jitter_at(with_peak(fitted, peak, edge, input_tau), input_tau, edge, series, parallel, other)
    print(f"model as built: noise {now['noise_mv']:.3f} mV, slope {now['slope_100fc_mv_per_ns']:.1f} mV/ns, "
          f"jitter {now['jitter_100fc_ps']:.1f} ps at 100 fC and {now['jitter_30fc_ps']:.1f} ps at 30 fC "
          f"(bench {figures['jitter_100fc_ps']:.1f} ps, {figures['slope_100fc_mv_per_ns']:.1f} mV/ns)")

    best = None
    for slow in np.arange(0.5, 4.01, 0.25) * 1e-9:
        for fast in np.arange(0.25, 2.01, 0.25) * 1e-9:
            if fast > slow:
                continue
            shaper = with_peak(fitted._replace(slow_pole=slow, fast_pole=fast), peak, edge, input_tau)
            found = jitter_at(shaper, input_tau, edge, series, parallel, other)
            if best is None or found["jitter_100fc_ps"] < best[1]["jitter_100fc_ps"]:
                best = (shaper, found)
    shaper, found = best
    print(f"best shaping at this 30 fC peak: poles {shaper.slow_pole * 1e9:.2f} ns and {shaper.fast_pole * 1e9:.2f} ns, "
          f"noise {found['noise_mv']:.3f} mV, jitter {found['jitter_100fc_ps']:.1f} ps at 100 fC and "
          f"{found['jitter_30fc_ps']:.1f} ps at 30 fC")

    # What 20 ps asks of the series density at the best shaping, for three cuts of the parallel density.
    for cut in (1.0, 0.5, 0.25):
        needed = needed_scale(shaper, input_tau, edge, lambda k: (series * k, parallel * cut), other)
        if needed is None:
            print(f"20 ps at the best shaping with the parallel density at {cut:.2f} of today's is met with today's series density")
        else:
            print(f"20 ps at the best shaping with the parallel density at {cut:.2f} of today's needs the series density "
                  f"at {needed:.2f} of today's")


def needed_scale(shaper, input_tau, edge, scaled, other, target=20.0):
    """The scale of one density, found by bisection, that gives the target jitter at 100 fC.

    None when today's density already meets the target, 0 when even none misses it.
    """
    if jitter_at(shaper, input_tau, edge, *scaled(1.0), other)["jitter_100fc_ps"] <= target:
        return None
    if jitter_at(shaper, input_tau, edge, *scaled(0.0), other)["jitter_100fc_ps"] > target:
        return 0.0
    low, high = 0.0, 1.0
    for _ in range(30):
        middle = (low + high) / 2
        if jitter_at(shaper, input_tau, edge, *scaled(middle), other)["jitter_100fc_ps"] > target:
            high = middle
        else:
            low = middle
    return low


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
