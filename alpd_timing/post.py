import os
import re
import sys
from pathlib import Path

import numpy as np

from .checks import MeasurementError, waveform
from .edges import level_at, pulses, slope_at_crossing, width_steps
from .noise import integrate_noise, jitter
from .report import report
from .walk import WalkPoint, fit_walk, residuals
from .wrdata import read_wrdata

SETTLED = 20e-9
NOISE_BAND = (1e3, 1e10)
SWEEP_CHARGES = ((30, 30e-9), (75, 130e-9), (150, 230e-9), (342, 330e-9))
RANGE_CHARGES = ((342, 30e-9), (400, 130e-9), (450, 230e-9))
CHARGE_SPACING = 100e-9
# The jitter deck's two pulses, each with its start.
JITTER_PULSES = ((30, 20e-9), (100, 120e-9))


def spaced_charges(charges, spacing, first=30e-9):
    """Each charge with its start, the first at `first` and the rest `spacing` apart."""
    return tuple((charge, first + index * spacing) for index, charge in enumerate(charges))


CURVE_CHARGES = spaced_charges((25, 30, 40, 50, 75, 100, 150, 200, 250, 342, 400, 450), CHARGE_SPACING)
BIAS_CHARGES = spaced_charges((30, 342, 450), CHARGE_SPACING)

# IVOUT must sit above IN plus M4's saturation voltage and below VDD less R1's least drop.
IVOUT_FLOOR = 0.55
IVOUT_CEILING_BELOW_VDD = 0.2


class Record(dict):
    """Vectors of one wrdata file; a vector the deck did not write is a measurement error."""

    def __init__(self, name, vectors):
        super().__init__(vectors)
        self.name = name

    def __missing__(self, vector):
        raise MeasurementError(f"{self.name} has no vector {vector}")


class Run:
    """One bench run as signoff leaves it: its folder and its supply."""

    def __init__(self, folder=None, vdd=None):
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
        supply = vdd if vdd is not None else os.environ.get("SIGNOFF_VDD")
        if supply is None:
            raise MeasurementError("SIGNOFF_VDD is not set, so the buffer's switching level is unknown")
        self.vdd = float(supply)

    def record(self, name):
        return Record(name, read_wrdata(self.folder / name))


def output_pulses(time, output, vdd, start, stop):
    """Pulses of the buffer output read at half the supply; one already high at start counts too."""
    level = vdd / 2
    found = pulses(time, output, level, start, stop)
    if level_at(time, output, start) > level:
        found.insert(0, None)
    return found


def edge_and_width(found, start):
    """Leading edge after start and width of the one pulse found, or None for either."""
    if len(found) != 1 or found[0] is None:
        return None, None
    pulse = found[0]
    width = pulse.width if pulse.trailing is not None else None
    return pulse.leading - start, width


def pre_peak(time, pre, start):
    """Depth of the negative PRE pulse below the baseline held just before start."""
    before = (time >= start - 2e-9) & (time <= start)
    after = (time >= start) & (time <= start + 30e-9)
    if not before.any() or not after.any():
        raise MeasurementError(f"the PRE record does not cover {start:.3g} s")
    return float(np.mean(pre[before]) - np.min(pre[after]))


def ivout_report(run, ivout):
    """IVOUT's level and its margin inside the window that keeps M4 and R1 working."""
    report("ivout_dc_v", ivout, "V")
    report("ivout_headroom_v", min(ivout - IVOUT_FLOOR, run.vdd - IVOUT_CEILING_BELOW_VDD - ivout), "V")


def between(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasurementError(f"no samples between {start:.3g} s and {stop:.3g} s")
    return values[inside]


def mean_between(time, values, start, stop):
    return float(np.mean(between(time, values, start, stop)))


def lowest_between(time, values, start, stop):
    return float(np.min(between(time, values, start, stop)))


def charge_windows(charges, end):
    """Each charge with its start and the window in which its pulses are counted."""
    for index, (charge, start) in enumerate(charges):
        window_start = SETTLED if index == 0 else start
        window_stop = start + CHARGE_SPACING if index < len(charges) - 1 else end
        yield charge, start, window_start, window_stop


def report_width_step(widths, count):
    if len(widths) == count:
        report("width_step_ps", float(np.min(width_steps(list(widths), list(widths.values())))), "ps")
    else:
        print(f"width_step_ps not measured: {len(widths)} of {count} charges gave one ended pulse")


def report_lowest_levels(charge, time, ivout, drain, start, stop):
    """IVOUT's and the mirror drain's lowest levels while one charge passes."""
    report(f"ivout_low_{charge}fc_v", lowest_between(time, ivout, start, stop), "V")
    report(f"md_low_{charge}fc_v", lowest_between(time, drain, start, stop), "V")


# SWEEP
def sweep(run):
    data = run.record("sweep.txt")
    time, output = data["time"], data["v(out)"]
    pre = data["v(xchannel.pre)"]

    ivout_report(run, mean_between(time, data["v(xchannel.xpre.ivout)"], 15e-9, SETTLED))
    fired = 0
    widths = {}
    for charge, start, window_start, window_stop in charge_windows(SWEEP_CHARGES, time[-1]):
        found = output_pulses(time, output, run.vdd, window_start, window_stop)
        report(f"pulses_{charge}fc", len(found))
        lead, width = edge_and_width(found, start)
        fired += lead is not None
        peak = pre_peak(time, pre, start)
        report(f"pre_peak_{charge}fc_mv", peak, "mV")
        report(f"pre_gain_{charge}fc_mv_per_fc", peak * 1e3 / charge)
        if lead is not None:
            report(f"lead_{charge}fc_ns", lead, "ns")
        if width is not None:
            report(f"width_{charge}fc_ns", width, "ns")
            widths[charge] = width
    report("fired_once", fired)

    report_width_step(widths, len(SWEEP_CHARGES))


# RANGE
def range_bench(run):
    data = run.record("range.txt")
    time, output = data["time"], data["v(out)"]
    ivout, drain = data["v(xchannel.xpre.ivout)"], data["v(xchannel.xpre.md)"]

    widths = {}
    for charge, start, window_start, window_stop in charge_windows(RANGE_CHARGES, time[-1]):
        found = output_pulses(time, output, run.vdd, window_start, window_stop)
        report(f"pulses_{charge}fc", len(found))
        report_lowest_levels(charge, time, ivout, drain, start, window_stop)
        _, width = edge_and_width(found, start)
        if width is not None:
            report(f"width_{charge}fc_ns", width, "ns")
            widths[charge] = width
    report("ivout_low_v", lowest_between(time, ivout, RANGE_CHARGES[0][1], time[-1]), "V")
    report("md_low_v", lowest_between(time, drain, RANGE_CHARGES[0][1], time[-1]), "V")

    report_width_step(widths, len(RANGE_CHARGES))


# BIAS TOLERANCE
def bias_tolerance(run):
    data = run.record("bias_tolerance.txt")
    time, output, pre = data["time"], data["v(out)"], data["v(xchannel.pre)"]
    ivout, drain = data["v(xchannel.xpre.ivout)"], data["v(xchannel.xpre.md)"]

    report("ivout_dc_v", mean_between(time, ivout, 15e-9, SETTLED), "V")
    for charge, start, window_start, window_stop in charge_windows(BIAS_CHARGES, time[-1]):
        found = output_pulses(time, output, run.vdd, window_start, window_stop)
        report(f"pulses_{charge}fc", len(found))
        report(f"pre_peak_{charge}fc_mv", pre_peak(time, pre, start), "mV")
        report_lowest_levels(charge, time, ivout, drain, start, window_stop)
        lead, width = edge_and_width(found, start)
        if lead is not None:
            report(f"lead_{charge}fc_ns", lead, "ns")
        if width is not None:
            report(f"width_{charge}fc_ns", width, "ns")


# MISMATCH
def mismatch(run):
    data = run.record("mismatch.txt")
    time, output = data["time"], data["v(out)"]
    charge_start = 220e-9

    report("hit_at_20ns_v", level_at(time, output, SETTLED), "V")
    report("idle_pulses", len(output_pulses(time, output, run.vdd, SETTLED, charge_start)))
    found = output_pulses(time, output, run.vdd, charge_start, time[-1])
    lead, _ = edge_and_width(found, charge_start)
    report("fired_once", int(lead is not None))
    if lead is not None:
        report("lead_ns", lead, "ns")
    ivout_report(run, mean_between(time, data["v(xchannel.xpre.ivout)"], 200e-9, charge_start))


# PILEUP
def pileup(run):
    data = run.record("pileup.txt")
    time, output = data["time"], data["v(out)"]
    lone_start, large_start, late_start, largest_start, last_start = 30e-9, 130e-9, 230e-9, 330e-9, 430e-9

    lone = output_pulses(time, output, run.vdd, SETTLED, large_start)
    large = output_pulses(time, output, run.vdd, large_start, late_start)
    late = output_pulses(time, output, run.vdd, late_start, largest_start)
    last = output_pulses(time, output, run.vdd, largest_start + CHARGE_SPACING, time[-1])
    report("pulses_lone", len(lone))
    report("pulses_large", len(large))
    lone_lead, lone_width = edge_and_width(lone, lone_start)
    late_lead, late_width = edge_and_width(late, late_start)
    last_lead, last_width = edge_and_width(last, last_start)
    report("fired_once", int(late_lead is not None))
    report("fired_once_after_450fc", int(last_lead is not None))
    if lone_lead is None:
        print("shift_ps not measured: the lone 30 fC pulse did not fire exactly once")
        return
    report("lead_lone_ns", lone_lead, "ns")
    if lone_width is not None:
        report("width_lone_ns", lone_width, "ns")
    for name, lead, width, after in (("", late_lead, late_width, "342"), ("_after_450fc", last_lead, last_width, "450")):
        if lead is None:
            print(f"shift{name}_ps not measured: the 30 fC pulse after {after} fC did not fire exactly once")
            continue
        report(f"lead_late{name}_ns", lead, "ns")
        report(f"shift{name}_ps", abs(lead - lone_lead), "ps")
        if width is not None and lone_width is not None:
            report(f"width_change{name}_ps", width - lone_width, "ps")


# RECOVERY
# The deck's lone 30 fC pulse, then one slot a gap: the large charge at its start, 30 fC one gap
# later, and the next slot a quiet time after that; the gaps are in ns, longest first.
RECOVERY_LONE = 30e-9
RECOVERY_FIRST_SLOT = 100e-9
RECOVERY_QUIET = 100e-9
RECOVERY_GAPS = (100, 70, 50, 40, 30, 20, 14, 10, 7)


def recovery_slots(end):
    """Each gap with the large charge's start, the 30 fC pulse's start and the slot's end."""
    large_start = RECOVERY_FIRST_SLOT
    for index, gap in enumerate(RECOVERY_GAPS):
        late_start = large_start + gap * 1e-9
        stop = late_start + RECOVERY_QUIET if index < len(RECOVERY_GAPS) - 1 else end
        yield gap, large_start, late_start, stop
        large_start = stop


def recovery(run):
    data = run.record("recovery.txt")
    time, output = data["time"], data["v(out)"]
    difference = data["v(xchannel.pre)"] - data["v(xchannel.reference)"]
    rest = mean_between(time, difference, SETTLED, RECOVERY_LONE)

    lone = output_pulses(time, output, run.vdd, SETTLED, RECOVERY_FIRST_SLOT)
    report("pulses_lone", len(lone))
    lone_lead, lone_width = edge_and_width(lone, RECOVERY_LONE)

    # A large charge's own pulse still high when the 30 fC arrives counts in the 30 fC window,
    # so the 30 fC pulse is not resolved there.
    late = {}
    for gap, large_start, late_start, stop in recovery_slots(time[-1]):
        report(f"residue_{gap}ns_mv", level_at(time, difference, large_start) - rest, "mV")
        report(f"pulses_large_{gap}ns", len(output_pulses(time, output, run.vdd, large_start, late_start)))
        report(f"baseline_{gap}ns_mv", level_at(time, difference, late_start) - rest, "mV")
        found = output_pulses(time, output, run.vdd, late_start, stop)
        report(f"pulses_{gap}ns", len(found))
        late[gap] = edge_and_width(found, late_start)
        report(f"fired_{gap}ns", int(late[gap][0] is not None))

    # Overshoot in the first slot
    _, large_start, late_start, _ = next(recovery_slots(time[-1]))
    inside = (time >= large_start) & (time < late_start)
    peak = int(np.argmax(difference[inside]))
    report("overshoot_mv", difference[inside][peak] - rest, "mV")
    report("overshoot_after_ns", time[inside][peak] - large_start, "ns")

    shortest = None
    for gap in RECOVERY_GAPS:
        if late[gap][0] is None:
            break
        shortest = gap
    if shortest is None:
        print(f"shortest_gap_ns not measured: the 30 fC pulse {RECOVERY_GAPS[0]} ns after the large charge "
              "did not fire exactly once")
    else:
        report("shortest_gap_ns", shortest)

    if lone_lead is None:
        print("shift_ps not measured at any gap: the lone 30 fC pulse did not fire exactly once")
        return
    report("lead_lone_ns", lone_lead, "ns")
    if lone_width is not None:
        report("width_lone_ns", lone_width, "ns")
    for gap in RECOVERY_GAPS:
        lead, width = late[gap]
        if lead is None:
            print(f"shift_{gap}ns_ps not measured: the 30 fC pulse {gap} ns after the large charge "
                  "did not fire exactly once")
            continue
        report(f"lead_{gap}ns_ns", lead, "ns")
        report(f"shift_{gap}ns_ps", abs(lead - lone_lead), "ps")
        if width is not None:
            report(f"width_{gap}ns_ns", width, "ns")


# COUNT RATE
# The deck's lone 30 fC pulse, then 30 fC every period for TRAIN_LENGTH from TRAIN_START; the deck
# writes the period and the count of train pulses it ran into its record.
COUNT_RATE_LONE = 30e-9
TRAIN_START = 100e-9
TRAIN_LENGTH = 1e-6
TRAIN_TAIL = 100e-9
# A charge's window is one period long and opens TRAIN_LEAD less half a period after the charge,
# never before it, so that a leading edge near the lone pulse's (5.1 ns at typical) falls in its own
# charge's window even at a 5 ns period.
TRAIN_LEAD = 5e-9


def train_pulse_count(period):
    """Train pulses that start within TRAIN_LENGTH of the first; one due exactly at its end is left out."""
    if not np.isfinite(period) or period <= 0:
        raise MeasurementError(f"the train's period {period!r} is not a positive time")
    return int(np.ceil(TRAIN_LENGTH / period * (1 - 1e-9)))


def recorded_constant(data, vector):
    """A value the deck holds on a node for the whole run."""
    values = data[vector]
    if np.ptp(values) > 1e-6 * abs(values[0]):
        raise MeasurementError(f"{data.name}: {vector} changes during the run ({values.min():.6g} to {values.max():.6g})")
    return float(values[0])


def train_window_delay(period):
    return max(0.0, TRAIN_LEAD - period / 2)


def count_rate(run):
    data = run.record("count_rate.txt")
    time, output = data["time"], data["v(out)"]
    difference = data["v(xchannel.pre)"] - data["v(xchannel.reference)"]
    period = recorded_constant(data, "v(train_period)")
    count = train_pulse_count(period)
    ran = recorded_constant(data, "v(train_count)")
    if ran != count:
        raise MeasurementError(f"the deck ran {ran:g} train pulses at a period of {period:.6g} s, not {count}")
    starts = TRAIN_START + period * np.arange(count)
    if time[-1] < starts[-1] + TRAIN_TAIL:
        raise MeasurementError(f"the record ends at {time[-1]:.6g} s, less than {TRAIN_TAIL:.3g} s "
                               f"after the last train pulse at {starts[-1]:.6g} s")
    rest = mean_between(time, difference, SETTLED, COUNT_RATE_LONE)
    delay = train_window_delay(period)
    report("period_ns", period, "ns")
    report("window_delay_ns", delay, "ns")

    lone = output_pulses(time, output, run.vdd, SETTLED, TRAIN_START + delay)
    report("pulses_lone", len(lone))
    lone_lead, _ = edge_and_width(lone, COUNT_RATE_LONE)

    # A train pulse belongs to the window that holds its leading edge, so one still high when the
    # next window opens counts only in its own, and one that runs into the next charge's pulse leaves
    # that charge without an edge. The last window runs to the end of the record.
    leads, levels = [], []
    for index, start in enumerate(starts):
        stop = start + delay + period if index < count - 1 else time[-1]
        levels.append(level_at(time, difference, start) - rest)
        found = pulses(time, output, run.vdd / 2, start + delay, stop)
        leads.append(found[0].leading - start if len(found) == 1 else None)
    fired = [lead is not None for lead in leads]
    report("train_pulses", count)
    report("fired_once", sum(fired))
    report("missed", count - sum(fired))
    report("fired_before_miss", fired.index(False) if not all(fired) else count)

    report("level_before_max_mv", max(levels, key=abs), "mV")
    report("level_before_settled_mv", float(np.mean(levels[count // 2:])), "mV")

    if lone_lead is None:
        print("shift_max_ps not measured: the lone 30 fC pulse did not fire exactly once")
        return
    report("lead_lone_ns", lone_lead, "ns")
    shifts = [abs(lead - lone_lead) for lead in leads if lead is not None]
    if shifts:
        report("shift_max_ps", max(shifts), "ps")
    else:
        print("shift_max_ps not measured: no train pulse fired exactly once")
    if leads[-1] is None:
        print("shift_last_ps not measured: the last train pulse did not fire exactly once")
    else:
        report("shift_last_ps", abs(leads[-1] - lone_lead), "ps")


# JITTER
NOISE_TOTAL = re.compile(r"^onoise_total[._]([a-z])\.(\S+)\s*=\s*(\S+)$")
NOISE_PART = re.compile(r"[._](thermal|1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rs|rg)$")


def noise_contributors(path, count=32):
    """The largest output noise by schematic instance, from ngspice's per-device noise summary.

    ngspice lists a kit device under its inner model instance, so the last part of
    each name is dropped and the parts of one instance are added in power.
    """
    power = {}
    for line in Path(path).read_text().splitlines():
        match = NOISE_TOTAL.match(line.strip())
        if not match or NOISE_PART.search(match.group(2)):
            continue
        instance = match.group(2).rsplit(".", 1)[0]
        power[instance] = power.get(instance, 0.0) + float(match.group(3)) ** 2
    if not power:
        raise MeasurementError(f"{path} lists no per-device noise")
    ranked = sorted(power.items(), key=lambda item: item[1], reverse=True)
    return [(instance, float(np.sqrt(value))) for instance, value in ranked[:count]]


def trip_overdrive(time, pre, vthn, output, vdd, after):
    """The overdrive (VTHN minus PRE) at which the output first rises through VDD/2 after `after`."""
    found = output_pulses(time, output, vdd, after, time[-1])
    if not found or found[0] is None:
        raise MeasurementError(f"the discriminator copy did not fire on its ramp after {after:.3g} s")
    overdrive = np.asarray(vthn, dtype=float) - np.asarray(pre, dtype=float)
    return level_at(time, overdrive, found[0].leading)


def pulse_jitter(time, signal, level, direction, rms, start, what):
    """Crossing time after start, slope there and jitter, for one pulse of the transient."""
    crossing, slope = slope_at_crossing(time, signal, level, direction, after=start)
    if crossing > start + CHARGE_SPACING:
        raise MeasurementError(f"{what} did not cross within 100 ns of the pulse at {start:.3g} s")
    return crossing - start, slope, jitter(rms, slope)


def jitter_bench(run):
    noise = run.record("jitter_noise.txt")
    noise_pair = run.record("jitter_noise_pair.txt")
    tran = run.record("jitter_tran.txt")

    rms = integrate_noise(noise["frequency"], noise["onoise_spectrum"], *NOISE_BAND)
    rms_pair = integrate_noise(noise_pair["frequency"], noise_pair["onoise_spectrum"], *NOISE_BAND)
    report("noise_pre_mv", rms, "mV")
    report("noise_pair_output_mv", rms_pair, "mV")

    time = tran["time"]
    trip = trip_overdrive(time, tran["v(copy_pre)"], tran["v(copy_vthn)"], tran["v(copy_out)"], run.vdd, SETTLED)
    report("trip_overdrive_mv", trip, "mV")

    overdrive = tran["v(xchannel.pre)"] - tran["v(xchannel.reference)"]
    pair = tran["v(xchannel.xdisc.s1p)"] - tran["v(xchannel.xdisc.s1n)"]
    for charge, start in JITTER_PULSES:
        crossing, slope, at_threshold = pulse_jitter(time, overdrive, 0.0, "falling", rms, start, "PRE")
        report(f"cross_{charge}fc_ns", crossing, "ns")
        report(f"slope_{charge}fc_mv_per_ns", abs(slope) * 1e-6)
        report(f"jitter_{charge}fc_ps", at_threshold, "ps")
        _, _, at_trip = pulse_jitter(time, overdrive, -trip, "falling", rms, start, "PRE at the trip point")
        report(f"jitter_trip_{charge}fc_ps", at_trip, "ps")
        _, _, at_pair = pulse_jitter(time, pair, 0.0, "rising", rms_pair, start, "the first pair's output")
        report(f"jitter_pair_{charge}fc_ps", at_pair, "ps")

    for rank, (device, value) in enumerate(noise_contributors(run.folder / "jitter_devices.txt", count=80), 1):
        print(f"noise contributor {rank}: {device} {value * 1e3:.3f} mV rms")


# NOISY
NOISY_REST = 200e-9
NOISY_PULSES = 10


def rms_about_mean(time, values, start, stop):
    """The rms of a record about its own mean between start and stop, weighted by the time steps."""
    time, values = waveform(time, values)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than 3 samples between {start:.3g} s and {stop:.3g} s")
    t, v = time[inside], values[inside]
    span = t[-1] - t[0]
    mean = np.trapezoid(v, t) / span
    return float(np.sqrt(np.trapezoid((v - mean) ** 2, t) / span))


def noisy(run):
    noise = run.record("noisy_noise.txt")
    tran = run.record("noisy_tran.txt")
    time, output = tran["time"], tran["v(out)"]
    overdrive = tran["v(xchannel.pre)"] - tran["v(xchannel.reference)"]

    rms = integrate_noise(noise["frequency"], noise["onoise_spectrum"], *NOISE_BAND)
    report("noise_pre_mv", rms, "mV")
    report("noisy_pre_rms_mv", rms_about_mean(time, tran["v(xchannel.pre)"], SETTLED, NOISY_REST), "mV")
    # The restorer pulls a lobe back hard and lets the pulse's side go, so noise could walk the rest level.
    rest = overdrive - (tran["v(vthp)"] - tran["v(vthn)"])
    report("noisy_rest_shift_mv", mean_between(time, rest, SETTLED, NOISY_REST), "mV")
    report("idle_pulses", len(output_pulses(time, output, run.vdd, SETTLED, NOISY_REST)))

    leads, slopes = [], []
    for index in range(NOISY_PULSES):
        start = NOISY_REST + index * CHARGE_SPACING
        stop = min(start + CHARGE_SPACING, time[-1])
        lead, _ = edge_and_width(output_pulses(time, output, run.vdd, start, stop), start)
        if lead is not None:
            leads.append(lead)
        crossing, slope = slope_at_crossing(time, overdrive, 0.0, "falling", after=start)
        if crossing < stop:
            slopes.append(abs(slope))
    report("fired_once", len(leads))
    if len(leads) > 1:
        report("lead_spread_ps", float(np.std(leads)), "ps")
    else:
        print(f"lead_spread_ps not measured: {len(leads)} of {NOISY_PULSES} pulses fired exactly once")
    if slopes:
        report("jitter_estimate_30fc_ps", jitter(rms, float(np.mean(slopes))), "ps")


# SUPPLY
# The deck steps VDD up at 60 ns and back at 160 ns; the baseline is read after settling and before the step.
SUPPLY_STEP_UP = 60e-9
REJECTION_BAND = (1e6, 200e6)


def largest_excursion(time, values, baseline_start, baseline_stop, stop=None):
    """The largest departure of a record from its mean between the baseline bounds, after baseline_stop."""
    time, values = waveform(time, values)
    baseline = mean_between(time, values, baseline_start, baseline_stop)
    after = between(time, values, baseline_stop, time[-1] if stop is None else stop)
    return float(np.max(np.abs(after - baseline)))


def largest_transfer(frequency, transfer, low, high):
    """The largest magnitude of a complex transfer between low and high, and the frequency where it lies."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(transfer))
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than 2 frequencies between {low:.3g} Hz and {high:.3g} Hz")
    if not np.all(np.isfinite(magnitude[inside])):
        raise MeasurementError("the transfer holds NaN or infinite values")
    index = int(np.argmax(magnitude[inside]))
    return float(magnitude[inside][index]), float(frequency[inside][index])


def supply(run):
    tran = run.record("supply_tran.txt")
    time, output = tran["time"], tran["v(out)"]
    report("supply_step_excursion_mv",
           largest_excursion(time, tran["pre_less_reference"], SETTLED, SUPPLY_STEP_UP), "mV")
    report("supply_step_pulses", len(output_pulses(time, output, run.vdd, SETTLED, time[-1])))

    for name in ("supply", "reference"):
        data = run.record(f"{name}_transfer.txt")
        largest, frequency = largest_transfer(data["frequency"], data["transfer"], *REJECTION_BAND)
        report(f"{name}_transfer_max", largest)
        report(f"{name}_transfer_peak_mhz", frequency / 1e6)


# CURVES
def curves(run):
    noise = run.record("curves_noise.txt")
    tran = run.record("curves_tran.txt")
    time, output, pre = tran["time"], tran["v(out)"], tran["v(xchannel.pre)"]
    overdrive = pre - tran["v(xchannel.reference)"]

    rms = integrate_noise(noise["frequency"], noise["onoise_spectrum"], *NOISE_BAND)
    report("noise_pre_mv", rms, "mV")

    missing = []
    for charge, start, window_start, window_stop in charge_windows(CURVE_CHARGES, time[-1]):
        found = output_pulses(time, output, run.vdd, window_start, window_stop)
        report(f"pulses_{charge}fc", len(found))
        lead, width = edge_and_width(found, start)
        if lead is not None:
            report(f"lead_{charge}fc_ns", lead, "ns")
        else:
            missing.append(f"lead_{charge}fc_ns")
        if width is not None:
            report(f"width_{charge}fc_ns", width, "ns")
        else:
            missing.append(f"width_{charge}fc_ns")
        report(f"pre_peak_{charge}fc_mv", pre_peak(time, pre, start), "mV")
        try:
            _, slope, at_threshold = pulse_jitter(time, overdrive, 0.0, "falling", rms, start, "PRE")
        except MeasurementError as error:
            print(f"jitter_{charge}fc_ps not measured: {error}")
            missing += [f"slope_{charge}fc_mv_per_ns", f"jitter_{charge}fc_ps"]
            continue
        report(f"slope_{charge}fc_mv_per_ns", abs(slope) * 1e-6)
        report(f"jitter_{charge}fc_ps", at_threshold, "ps")

    # Every figure that could be read is printed before a missing one fails the run.
    if missing:
        raise MeasurementError(f"{len(missing)} figures not measured: {', '.join(missing)}")


# WALK SWEEP
WALK_SWEEP_CHARGES = spaced_charges((30, 40, 50, 75, 100, 150, 200, 250, 342, 400, 450), CHARGE_SPACING)
WALK_SWEEP_THRESHOLD = 0.025


def walk_sweep(run):
    data = run.record("walk_sweep.txt")
    time, output = data["time"], data["v(out)"]

    points, missing = [], []
    fired = 0
    for charge, start, window_start, window_stop in charge_windows(WALK_SWEEP_CHARGES, time[-1]):
        found = output_pulses(time, output, run.vdd, window_start, window_stop)
        report(f"pulses_{charge}fc", len(found))
        lead, width = edge_and_width(found, start)
        fired += lead is not None
        if lead is not None:
            report(f"lead_{charge}fc_ns", lead, "ns")
        if width is not None:
            report(f"width_{charge}fc_ns", width, "ns")
        if lead is None or width is None:
            missing.append(f"{charge} fC")
        else:
            points.append(WalkPoint(WALK_SWEEP_THRESHOLD, charge, width, lead))
    report("fired_once", fired)

    # Every figure that could be read is printed before a missing charge fails the run.
    if missing:
        print(f"walk_residual_ps not measured: {', '.join(missing)} gave no single ended pulse")
        raise MeasurementError(f"no single ended pulse for {', '.join(missing)}, so no walk residual")

    # The channel's fixed delay is arbitrary, so each event time is taken from its mean over the
    # sweep. The fit's constant term already makes that mean zero to rounding, so the figure is the
    # walk bench's largest residual.
    event_times = residuals(fit_walk(points), points)
    spread = event_times - np.mean(event_times)
    for point, value in zip(points, spread):
        report(f"residual_{point.charge}fc_ps", value, "ps")
    report("walk_residual_ps", float(np.max(np.abs(spread))), "ps")


BENCHES = {"sweep": sweep, "range": range_bench, "mismatch": mismatch, "pileup": pileup, "recovery": recovery,
           "jitter": jitter_bench, "noisy": noisy, "curves": curves, "bias_tolerance": bias_tolerance, "supply": supply,
           "count_rate": count_rate, "walk_sweep": walk_sweep}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m alpd_timing.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](Run())
    except MeasurementError as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
