from pathlib import Path

import numpy as np
import pytest

from alpd_timing import MeasurementError
from alpd_timing.post import (BIAS_CHARGES, CURVE_CHARGES, WALK_SWEEP_CHARGES, Run, bias_tolerance, count_rate, curves,
                               jitter_bench, largest_excursion, largest_transfer, main, mismatch, noise_contributors,
                               noisy, pileup, range_bench, recovery, rms_about_mean, supply, sweep, train_pulse_count,
                               trip_overdrive, walk_sweep)

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 10e-12


def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def square_pulses(time, edges):
    """A buffer output with 100 ps edges, high between each (leading, trailing) pair."""
    output = np.zeros_like(time)
    for leading, trailing in edges:
        rise = np.clip((time - leading) / 100e-12 + 0.5, 0, 1)
        fall = np.clip((time - trailing) / 100e-12 + 0.5, 0, 1)
        output = np.maximum(output, VDD * (rise - fall))
    return output


def sweep_record(folder, edges, stop=430e-9):
    time = np.arange(0, stop, STEP)
    pre = 1.1 - 0.045 * np.exp(-((time - 37e-9) / 1.5e-9) ** 2)
    write_record(folder / "sweep.txt", {
        "time": time,
        "v(out)": square_pulses(time, edges),
        "v(xchannel.pre)": pre,
        "v(xchannel.reference)": np.full_like(time, 1.075),
        "v(xchannel.xpre.ivout)": np.full_like(time, 1.05),
    })


def figures_of(output):
    printed = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return printed


def figures(capsys):
    return figures_of(capsys.readouterr().out)


# SWEEP
def test_sweep_reads_edges_widths_and_smallest_step(tmp_path, capsys):
    starts = (30e-9, 130e-9, 230e-9, 330e-9)
    leads = (4.0e-9, 3.0e-9, 2.5e-9, 2.0e-9)
    widths = (2.0e-9, 3.0e-9, 3.4e-9, 4.6e-9)
    sweep_record(tmp_path, [(s + l, s + l + w) for s, l, w in zip(starts, leads, widths)])
    sweep(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["fired_once"] == 4
    assert printed["lead_30fc_ns"] == pytest.approx(4.0, abs=0.02)
    assert printed["width_342fc_ns"] == pytest.approx(4.6, abs=0.02)
    assert printed["width_step_ps"] == pytest.approx(400, abs=20)
    assert printed["pre_peak_30fc_mv"] == pytest.approx(45, abs=0.5)
    assert printed["ivout_dc_v"] == pytest.approx(1.05)


def test_sweep_step_is_negative_when_a_width_shrinks(tmp_path, capsys):
    starts = (30e-9, 130e-9, 230e-9, 330e-9)
    widths = (2.0e-9, 3.5e-9, 3.0e-9, 4.6e-9)
    sweep_record(tmp_path, [(s + 3e-9, s + 3e-9 + w) for s, w in zip(starts, widths)])
    sweep(Run(tmp_path, VDD))
    assert figures(capsys)["width_step_ps"] == pytest.approx(-500, abs=20)


def test_sweep_counts_a_second_pulse_and_a_missing_one(tmp_path, capsys):
    edges = [(33e-9, 35e-9), (60e-9, 61e-9), (233e-9, 236e-9), (333e-9, 337e-9)]
    sweep_record(tmp_path, edges)
    sweep(Run(tmp_path, VDD))
    output = capsys.readouterr().out
    assert "fired_once = 2" in output
    assert "pulses_30fc = 2" in output
    assert "pulses_75fc = 0" in output
    assert "width_step_ps =" not in output


def test_sweep_counts_an_output_already_high_when_counting_starts(tmp_path, capsys):
    edges = [(10e-9, 25e-9), (133e-9, 136e-9), (233e-9, 236e-9), (333e-9, 337e-9)]
    sweep_record(tmp_path, edges)
    sweep(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["pulses_30fc"] == 1
    assert printed["fired_once"] == 3


# RANGE
RANGE_STARTS = (30e-9, 130e-9, 230e-9)


def range_record(folder, edges, dips=((0.40, 0.30), (0.35, 0.28), (0.45, 0.33))):
    """Buffer pulses, with IVOUT and the mirror drain dipping to the given levels after each start."""
    time = np.arange(0, 330e-9, STEP)
    ivout = np.full_like(time, 1.2)
    drain = np.full_like(time, 0.55)
    for start, (ivout_low, drain_low) in zip(RANGE_STARTS, dips):
        dip = np.exp(-((time - start - 4e-9) / 1e-9) ** 2)
        ivout -= (1.2 - ivout_low) * dip
        drain -= (0.55 - drain_low) * dip
    write_record(folder / "range.txt", {
        "time": time,
        "v(out)": square_pulses(time, edges),
        "v(xchannel.pre)": np.full_like(time, 1.1),
        "v(xchannel.xpre.ivout)": ivout,
        "v(xchannel.xpre.md)": drain,
    })


def test_range_reads_widths_smallest_step_and_lowest_levels(tmp_path, capsys):
    widths = (6.0e-9, 6.5e-9, 6.8e-9)
    range_record(tmp_path, [(s + 2e-9, s + 2e-9 + w) for s, w in zip(RANGE_STARTS, widths)])
    range_bench(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["width_400fc_ns"] == pytest.approx(6.5, abs=0.02)
    assert printed["width_step_ps"] == pytest.approx(300, abs=20)
    assert printed["ivout_low_400fc_v"] == pytest.approx(0.35, abs=0.005)
    assert printed["md_low_450fc_v"] == pytest.approx(0.33, abs=0.005)
    assert printed["ivout_low_v"] == pytest.approx(0.35, abs=0.005)
    assert printed["md_low_v"] == pytest.approx(0.28, abs=0.005)


@pytest.mark.parametrize("widths, step", [((6.0e-9, 6.4e-9, 6.3e-9), -100), ((6.0e-9, 5.8e-9, 6.3e-9), -200)])
def test_range_step_goes_negative_where_a_width_shrinks(tmp_path, capsys, widths, step):
    range_record(tmp_path, [(s + 2e-9, s + 2e-9 + w) for s, w in zip(RANGE_STARTS, widths)])
    range_bench(Run(tmp_path, VDD))
    assert figures(capsys)["width_step_ps"] == pytest.approx(step, abs=20)


def test_range_without_a_pulse_reports_no_step(tmp_path, capsys):
    range_record(tmp_path, [(32e-9, 38e-9), (232e-9, 239e-9)])
    range_bench(Run(tmp_path, VDD))
    output = capsys.readouterr().out
    assert "pulses_400fc = 0" in output
    assert "width_step_ps =" not in output


def test_range_record_without_the_drain_fails(tmp_path, monkeypatch):
    time = np.arange(0, 330e-9, STEP)
    write_record(tmp_path / "range.txt", {"time": time, "v(out)": np.zeros_like(time)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["range"]) == 1


# BIAS TOLERANCE
def bias_record(folder, edges, peaks=(0.05, 0.50, 0.60), ivout_lows=(1.15, 0.70, 0.60)):
    """PRE pulses of the given depths, with IVOUT dipping to the given levels after each start."""
    time = np.arange(0, 330e-9, STEP)
    pre = np.full_like(time, 1.1)
    ivout = np.full_like(time, 1.2)
    for (_, start), peak, ivout_low in zip(BIAS_CHARGES, peaks, ivout_lows):
        dip = np.exp(-((time - start - 4e-9) / 1e-9) ** 2)
        pre -= peak * dip
        ivout -= (1.2 - ivout_low) * dip
    write_record(folder / "bias_tolerance.txt", {
        "time": time,
        "v(out)": square_pulses(time, edges),
        "v(xchannel.pre)": pre,
        "v(xchannel.xpre.ivout)": ivout,
        "v(xchannel.xpre.md)": np.full_like(time, 0.55),
    })


def test_bias_tolerance_reads_each_charge(tmp_path, capsys):
    leads, widths = (4.1e-9, 2.4e-9, 2.3e-9), (3.4e-9, 6.3e-9, 6.5e-9)
    bias_record(tmp_path, [(s + l, s + l + w) for (_, s), l, w in zip(BIAS_CHARGES, leads, widths)])
    bias_tolerance(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["ivout_dc_v"] == pytest.approx(1.2, abs=0.001)
    assert printed["lead_30fc_ns"] == pytest.approx(4.1, abs=0.02)
    assert printed["width_342fc_ns"] == pytest.approx(6.3, abs=0.02)
    assert printed["pre_peak_342fc_mv"] == pytest.approx(500, abs=2)
    assert printed["pre_peak_450fc_mv"] == pytest.approx(600, abs=2)
    assert printed["ivout_low_342fc_v"] == pytest.approx(0.70, abs=0.005)
    assert printed["ivout_low_450fc_v"] == pytest.approx(0.60, abs=0.005)


def test_bias_tolerance_without_a_pulse_reports_no_edge(tmp_path, capsys):
    bias_record(tmp_path, [(134e-9, 140e-9), (234e-9, 241e-9)])
    bias_tolerance(Run(tmp_path, VDD))
    output = capsys.readouterr().out
    assert "pulses_30fc = 0" in output
    assert "lead_30fc_ns =" not in output
    assert "width_450fc_ns =" in output


def test_bias_tolerance_without_the_drain_fails(tmp_path, monkeypatch):
    time = np.arange(0, 330e-9, STEP)
    write_record(tmp_path / "bias_tolerance.txt", {"time": time, "v(out)": np.zeros_like(time)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["bias_tolerance"]) == 1


# PILEUP
@pytest.mark.parametrize("late_lead, shift", [(3.2e-9, 200), (2.8e-9, 200)])
def test_pileup_shift_is_absolute_in_both_directions(tmp_path, capsys, late_lead, shift):
    time = np.arange(0, 500e-9, STEP)
    edges = [(33e-9, 36e-9), (132e-9, 137e-9), (230e-9 + late_lead, 233e-9 + late_lead),
             (332e-9, 338e-9), (430e-9 + late_lead, 432.5e-9 + late_lead)]
    write_record(tmp_path / "pileup.txt", {"time": time, "v(out)": square_pulses(time, edges)})
    pileup(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["fired_once"] == 1
    assert printed["shift_ps"] == pytest.approx(shift, abs=5)
    assert printed["fired_once_after_450fc"] == 1
    assert printed["shift_after_450fc_ps"] == pytest.approx(shift, abs=5)
    assert printed["width_change_ps"] == pytest.approx(0, abs=5)
    assert printed["width_change_after_450fc_ps"] == pytest.approx(-500, abs=5)


def test_pileup_without_the_late_pulse_reports_no_shift(tmp_path, capsys):
    time = np.arange(0, 500e-9, STEP)
    edges = [(33e-9, 35e-9), (132e-9, 137e-9), (332e-9, 338e-9), (433e-9, 435e-9)]
    write_record(tmp_path / "pileup.txt", {"time": time, "v(out)": square_pulses(time, edges)})
    pileup(Run(tmp_path, VDD))
    output = capsys.readouterr().out
    assert "fired_once = 0" in output
    assert "shift_ps =" not in output
    assert "shift_after_450fc_ps =" in output


# RECOVERY
RECOVERY_GAPS = (100, 70, 50, 40, 30, 20, 14, 10, 7)
RECOVERY_LARGE_STARTS = tuple(100e-9 + sum(gap + 100 for gap in RECOVERY_GAPS[:index]) * 1e-9
                              for index in range(len(RECOVERY_GAPS)))


def recovery_record(folder, late_edges, large_width=3e-9, overshoot=0.0):
    """A lone pulse from 35 to 39 ns, each large charge's pulse from 2 ns after its start, and the
    given pulses of the 30 fC charges; PRE less REFERENCE rests at 25 mV and rises by `overshoot`
    15 ns after the first large charge."""
    time = np.arange(0, 1300e-9, STEP)
    edges = [(35e-9, 39e-9)] + [(start + 2e-9, start + 2e-9 + large_width) for start in RECOVERY_LARGE_STARTS]
    pre = 1.1 + overshoot * np.exp(-((time - 115e-9) / 5e-9) ** 2)
    write_record(folder / "recovery.txt", {
        "time": time,
        "v(out)": square_pulses(time, edges + list(late_edges)),
        "v(xchannel.pre)": pre,
        "v(xchannel.reference)": np.full_like(time, 1.075),
    })


def late_pulses(lead, width=4e-9, gaps=RECOVERY_GAPS):
    """One pulse for each 30 fC charge at the given gaps, `lead` after it arrives."""
    starts = dict(zip(RECOVERY_GAPS, RECOVERY_LARGE_STARTS))
    return [(starts[gap] + gap * 1e-9 + lead, starts[gap] + gap * 1e-9 + lead + width) for gap in gaps]


@pytest.mark.parametrize("lead, shift", [(5.3e-9, 300), (4.7e-9, 300)])
def test_recovery_fires_once_at_every_gap(tmp_path, capsys, lead, shift):
    recovery_record(tmp_path, late_pulses(lead, width=3.5e-9), overshoot=0.07)
    recovery(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["pulses_lone"] == 1
    assert printed["lead_lone_ns"] == pytest.approx(5.0, abs=0.02)
    for gap in RECOVERY_GAPS:
        assert printed[f"pulses_large_{gap}ns"] == 1
        assert printed[f"fired_{gap}ns"] == 1
        assert printed[f"shift_{gap}ns_ps"] == pytest.approx(shift, abs=5)
        assert printed[f"width_{gap}ns_ns"] == pytest.approx(3.5, abs=0.02)
    assert printed["shortest_gap_ns"] == 7
    assert printed["overshoot_mv"] == pytest.approx(70, abs=0.1)
    assert printed["overshoot_after_ns"] == pytest.approx(15, abs=0.02)
    assert printed["residue_40ns_mv"] == pytest.approx(0, abs=0.1)
    assert printed["baseline_40ns_mv"] == pytest.approx(0, abs=0.1)
    assert printed["baseline_14ns_mv"] == pytest.approx(0, abs=0.1)


def test_recovery_loses_the_short_gaps_under_the_large_charges_pulse(tmp_path, capsys):
    # The large charge's pulse ends 11 ns after its start, so the 30 fC at 10 and 7 ns arrive while
    # it is high; at 14 ns the 30 fC gives no pulse.
    recovery_record(tmp_path, late_pulses(5e-9, gaps=(100, 70, 50, 40, 30, 20, 10, 7)), large_width=9e-9)
    recovery(Run(tmp_path, VDD))
    output = capsys.readouterr().out
    printed = figures_of(output)
    assert [printed[f"fired_{gap}ns"] for gap in RECOVERY_GAPS] == [1, 1, 1, 1, 1, 1, 0, 0, 0]
    assert printed["pulses_10ns"] == 2
    assert printed["pulses_14ns"] == 0
    assert printed["shortest_gap_ns"] == 20
    assert printed["shift_20ns_ps"] == pytest.approx(0, abs=5)
    assert "shift_14ns_ps not measured" in output
    assert "shift_7ns_ps =" not in output


def test_recovery_counts_no_gap_below_a_lost_one(tmp_path, capsys):
    recovery_record(tmp_path, late_pulses(5e-9, gaps=(100, 70, 50, 40, 20, 14, 10, 7)))
    recovery(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["fired_30ns"] == 0
    assert printed["fired_20ns"] == 1
    assert printed["shortest_gap_ns"] == 40


def test_recovery_lost_at_every_gap_reports_no_shortest_gap(tmp_path, capsys):
    recovery_record(tmp_path, late_pulses(5e-9, gaps=(30, 20)) + [(205e-9, 207e-9), (210e-9, 212e-9)])
    recovery(Run(tmp_path, VDD))
    output = capsys.readouterr().out
    assert "fired_100ns = 0" in output
    assert "pulses_100ns = 2" in output
    assert "shortest_gap_ns =" not in output
    assert "shortest_gap_ns not measured" in output


def test_recovery_without_the_record_or_the_reference_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["recovery"]) == 1
    time = np.arange(0, 1300e-9, STEP)
    write_record(tmp_path / "recovery.txt", {"time": time, "v(out)": np.zeros_like(time),
                                             "v(xchannel.pre)": np.full_like(time, 1.1)})
    assert main(["recovery"]) == 1


# COUNT RATE
TRAIN_LEAD = 5e-9


def count_rate_record(folder, period, pulses, leads=None, width=2.5e-9, lone=True, plateau=0.0, levels=None,
                      extra=(), stop=1200e-9, ran=None):
    """A lone pulse from 35 to 39 ns and one pulse `width` wide for each train charge, TRAIN_LEAD after it
    or as `leads` gives by index (None for no pulse). PRE less REFERENCE rests at 25 mV, stands `plateau`
    above rest from 304 ns on, and holds each of `levels` (index to volts) from 2 ns before that charge
    to 1 ns after. The time steps are 0.5 ns, and 20 ps around each edge of the output."""
    starts = 100e-9 + period * np.arange(pulses)
    leads = {index: TRAIN_LEAD for index in range(pulses)} | (leads or {})
    edges = [(35e-9, 39e-9)] * lone + list(extra)
    edges += [(starts[index] + lead, starts[index] + lead + width) for index, lead in leads.items() if lead is not None]
    near = np.arange(-100e-12, 101e-12, 20e-12)
    time = np.unique(np.round(np.append(np.linspace(0, stop, int(round(stop / 0.5e-9)) + 1),
                                        np.add.outer(np.ravel(edges), near)), 15))
    time = time[time <= stop]
    pre = 1.1 + plateau * (time >= 304e-9)
    for index, level in (levels or {}).items():
        pre += level * ((time >= starts[index] - 2e-9) & (time <= starts[index] + 1e-9))
    write_record(folder / "count_rate.txt", {
        "time": time,
        "v(out)": square_pulses(time, edges),
        "v(xchannel.pre)": pre,
        "v(xchannel.reference)": np.full_like(time, 1.075),
        "v(train_period)": np.full_like(time, period),
        "v(train_count)": np.full_like(time, pulses if ran is None else ran),
    })


@pytest.mark.parametrize("period, pulses", [(8.33e-9, 121), (5e-9, 200), (100e-9, 10), (33.3e-9, 31), (16.67e-9, 60)])
def test_train_pulse_count_holds_every_pulse_before_the_train_ends(period, pulses):
    assert train_pulse_count(period) == pulses


@pytest.mark.parametrize("period", [0.0, -8.33e-9, float("nan")])
def test_train_pulse_count_needs_a_positive_period(period):
    with pytest.raises(MeasurementError):
        train_pulse_count(period)


@pytest.mark.parametrize("moved, shift", [({30: 5.3e-9, 90: 4.88e-9}, 300), ({30: 4.7e-9, 90: 5.12e-9}, 300)])
def test_count_rate_counts_misses_and_takes_the_largest_shift(tmp_path, capsys, moved, shift):
    count_rate_record(tmp_path, 8.33e-9, 121, leads={7: None, 50: None, 120: 5.15e-9} | moved)
    count_rate(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["period_ns"] == pytest.approx(8.33)
    assert printed["pulses_lone"] == 1
    assert printed["lead_lone_ns"] == pytest.approx(5.0, abs=0.005)
    assert printed["train_pulses"] == 121
    assert printed["fired_once"] == 119
    assert printed["missed"] == 2
    assert printed["fired_before_miss"] == 7
    assert printed["shift_max_ps"] == pytest.approx(shift, abs=2)
    assert printed["shift_last_ps"] == pytest.approx(150, abs=2)


@pytest.mark.parametrize("dip, largest", [(-6e-3, -6.0), (-2e-3, 3.0)])
def test_count_rate_level_before_keeps_the_sign_of_the_largest(tmp_path, capsys, dip, largest):
    count_rate_record(tmp_path, 8.33e-9, 121, plateau=3e-3, levels={20: dip})
    count_rate(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["level_before_max_mv"] == pytest.approx(largest, abs=1e-3)
    assert printed["level_before_settled_mv"] == pytest.approx(3.0, abs=1e-3)
    assert printed["fired_once"] == 121
    assert printed["missed"] == 0
    assert printed["fired_before_miss"] == 121
    assert printed["shift_max_ps"] == pytest.approx(0, abs=2)


def test_count_rate_settled_level_is_the_mean_over_the_last_half(tmp_path, capsys):
    # Pulses 60 to 120 are the last half; a 2 mV dip on one of them moves the mean by 2/61 mV.
    count_rate_record(tmp_path, 8.33e-9, 121, levels={59: -8e-3, 60: -2e-3})
    count_rate(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["level_before_max_mv"] == pytest.approx(-8.0, abs=1e-3)
    assert printed["level_before_settled_mv"] == pytest.approx(-2.0 / 61, abs=1e-4)


def test_count_rate_counts_a_pulse_in_the_window_of_its_leading_edge(tmp_path, capsys):
    # Pulse 39 is still high when charge 40 arrives but falls before 40's own edge; pulse 41 runs
    # into 42's, which then has no edge of its own.
    period = 8.33e-9
    starts = 100e-9 + period * np.arange(121)
    count_rate_record(tmp_path, period, 121, leads={39: None, 41: None, 70: None},
                      extra=[(starts[39] + 5e-9, starts[40] + 3e-9), (starts[41] + 5e-9, starts[42] + 6e-9)])
    count_rate(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["fired_once"] == 119
    assert printed["missed"] == 2
    assert printed["fired_before_miss"] == 42


@pytest.mark.parametrize("period, pulses", [(100e-9, 10), (5e-9, 200)])
def test_count_rate_takes_the_period_from_the_record(tmp_path, capsys, period, pulses):
    count_rate_record(tmp_path, period, pulses, width=2e-9, leads={pulses - 1: 5.2e-9})
    count_rate(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["period_ns"] == pytest.approx(period * 1e9)
    assert printed["train_pulses"] == pulses
    assert printed["fired_once"] == pulses
    assert printed["shift_max_ps"] == pytest.approx(200, abs=2)
    assert printed["shift_last_ps"] == pytest.approx(200, abs=2)


def test_count_rate_counts_a_pulse_after_the_train_against_the_last(tmp_path, capsys):
    count_rate_record(tmp_path, 8.33e-9, 121, extra=[(1150e-9, 1152e-9)])
    count_rate(Run(tmp_path, VDD))
    output = capsys.readouterr().out
    assert "fired_once = 120" in output
    assert "shift_last_ps not measured" in output
    assert "shift_max_ps = " in output


def test_count_rate_without_the_lone_pulse_reports_no_shift(tmp_path, capsys):
    count_rate_record(tmp_path, 8.33e-9, 121, lone=False)
    count_rate(Run(tmp_path, VDD))
    output = capsys.readouterr().out
    assert "pulses_lone = 0" in output
    assert "fired_once = 121" in output
    assert "shift_max_ps not measured" in output
    assert "shift_max_ps =" not in output
    assert "shift_last_ps =" not in output
    assert "lead_lone_ns =" not in output


def test_count_rate_with_no_train_pulse_fired_reports_no_shift(tmp_path, capsys):
    count_rate_record(tmp_path, 8.33e-9, 121, leads={index: None for index in range(121)})
    count_rate(Run(tmp_path, VDD))
    output = capsys.readouterr().out
    assert "fired_once = 0" in output
    assert "fired_before_miss = 0" in output
    assert "shift_max_ps not measured" in output
    assert "shift_last_ps not measured" in output


def test_count_rate_fails_when_deck_and_post_count_differently(tmp_path):
    count_rate_record(tmp_path, 8.33e-9, 121, ran=120)
    with pytest.raises(MeasurementError):
        count_rate(Run(tmp_path, VDD))


def test_count_rate_fails_when_the_record_stops_short(tmp_path):
    count_rate_record(tmp_path, 8.33e-9, 121, stop=1150e-9)
    with pytest.raises(MeasurementError):
        count_rate(Run(tmp_path, VDD))


def count_rate_columns(time):
    return {"time": time, "v(out)": np.zeros_like(time), "v(xchannel.pre)": np.full_like(time, 1.1),
            "v(xchannel.reference)": np.full_like(time, 1.075), "v(train_period)": np.full_like(time, 8.33e-9),
            "v(train_count)": np.full_like(time, 121.0)}


@pytest.mark.parametrize("vector, status", [(None, 0), ("v(train_period)", 1), ("v(train_count)", 1),
                                            ("v(xchannel.reference)", 1), ("v(out)", 1)])
def test_count_rate_without_a_vector_fails(tmp_path, monkeypatch, vector, status):
    columns = count_rate_columns(np.linspace(0, 1200e-9, 1201))
    columns.pop(vector, None)
    write_record(tmp_path / "count_rate.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["count_rate"]) == status


def test_count_rate_fails_on_a_period_that_changes(tmp_path, monkeypatch):
    columns = count_rate_columns(np.linspace(0, 1200e-9, 1201))
    columns["v(train_period)"] = np.where(columns["time"] < 600e-9, 8.33e-9, 5e-9)
    write_record(tmp_path / "count_rate.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["count_rate"]) == 1


# MISMATCH
def test_mismatch_counts_idle_pulses_before_the_charge(tmp_path, capsys):
    time = np.arange(0, 300e-9, STEP)
    edges = [(50e-9, 51e-9), (150e-9, 151e-9), (223e-9, 226e-9)]
    write_record(tmp_path / "mismatch.txt", {
        "time": time,
        "v(out)": square_pulses(time, edges),
        "v(xchannel.xpre.ivout)": np.full_like(time, 0.9),
    })
    mismatch(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["idle_pulses"] == 2
    assert printed["fired_once"] == 1
    assert printed["lead_ns"] == pytest.approx(3.0, abs=0.02)


# NOISE SUMMARY
def test_noise_contributors_rank_instances_and_add_their_parts(tmp_path):
    summary = tmp_path / "devices.txt"
    summary.write_text(
        "onoise_total = 1.2e-03\n"
        "onoise_total.m.xpre.xm1.msky130_fd_pr__nfet_01v8 = 4.0e-04\n"
        "onoise_total.m.xpre.xm1.msky130_fd_pr__nfet_01v8.id = 3.9e-04\n"
        "onoise_total_r.xpre.xr1.rbody = 3.0e-04\n"
        "onoise_total_r.xpre.xr1.rbody_thermal = 3.0e-04\n"
        "onoise_total_r.xpre.xr1.rhead = 4.0e-04\n"
        "onoise_total_r.xpre.xr2.rbody = 1.0e-04\n")
    ranked = noise_contributors(summary)
    assert [name for name, _ in ranked] == ["xpre.xr1", "xpre.xm1", "xpre.xr2"]
    assert ranked[0][1] == pytest.approx(5.0e-04)
    assert ranked[1][1] == pytest.approx(4.0e-04)


def test_noise_contributors_need_a_device(tmp_path):
    summary = tmp_path / "devices.txt"
    summary.write_text("onoise_total = 1.2e-03\n")
    with pytest.raises(MeasurementError):
        noise_contributors(summary)


# MISSING OR GARBLED INPUT
def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["sweep"]) == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "pileup.txt").write_text("time v(out)\n0 0\n1e-9 high\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["pileup"]) == 1


def test_unknown_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError):
        Run(tmp_path)


def test_unknown_bench_is_refused():
    assert main(["walk"]) == 2


# IVOUT WINDOW
@pytest.mark.parametrize("ivout, headroom", [(0.62, 0.07), (1.53, 0.07), (0.50, -0.05), (1.65, -0.05)])
def test_ivout_headroom_takes_the_nearer_edge_of_the_window(tmp_path, capsys, ivout, headroom):
    time = np.arange(0, 300e-9, STEP)
    write_record(tmp_path / "mismatch.txt", {
        "time": time,
        "v(out)": square_pulses(time, [(223e-9, 226e-9)]),
        "v(xchannel.xpre.ivout)": np.full_like(time, ivout),
    })
    mismatch(Run(tmp_path, VDD))
    assert figures(capsys)["ivout_headroom_v"] == pytest.approx(headroom)


# JITTER
def noise_record(path, density):
    frequency = np.logspace(3, 10, 141)
    write_record(path, {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, density)})


def jitter_records(folder, copy_fire=80e-9):
    """PRE falls as 1.1 - k (t - t0)^2 after each pulse, so its slope grows with depth.

    The first pair's output rises linearly through zero 1 ns after each pulse at 0.2 V/ns, and
    the copy's ramp falls at 0.05 mV/ns from 0.5 mV of overdrive at 20 ns.
    """
    noise_record(folder / "jitter_noise.txt", 1e-3 / np.sqrt(1e10 - 1e3))
    noise_record(folder / "jitter_noise_pair.txt", 4e-3 / np.sqrt(1e10 - 1e3))
    (folder / "jitter_devices.txt").write_text("onoise_total.m.xpre.xm1.msky130_fd_pr__nfet_01v8 = 5.0e-04\n")
    time = np.arange(0, 140e-9, 1e-12)
    pre = np.full_like(time, 1.1)
    pair = np.full_like(time, -0.3)
    for start in (20e-9, 120e-9):
        after = (time > start) & (time < start + 20e-9)
        pre[after] = 1.1 - 1e15 * (time[after] - start) ** 2
        pair[after] = np.clip(0.2e9 * (time[after] - start - 1e-9), -0.3, 0.3)
    copy_pre = 1.0745 - 0.05e6 * (time - 20e-9)
    write_record(folder / "jitter_tran.txt", {
        "time": time,
        "v(xchannel.pre)": pre,
        "v(xchannel.reference)": np.full_like(time, 1.075),
        "v(xchannel.xdisc.s1p)": pair / 2 + 1.5,
        "v(xchannel.xdisc.s1n)": -pair / 2 + 1.5,
        "v(copy_pre)": copy_pre,
        "v(copy_vthn)": np.full_like(time, 1.075),
        "v(copy_out)": square_pulses(time, [(copy_fire, 139e-9)]),
    })


def test_jitter_reads_threshold_trip_point_and_pair(tmp_path, capsys):
    # PRE reaches 25 mV after 5 ns at 10 mV/ns; the copy fires at 80 ns, 3.5 mV past VTHN,
    # where PRE is 28.5 mV down at 10.68 mV/ns.
    jitter_records(tmp_path)
    jitter_bench(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["noise_pre_mv"] == pytest.approx(1.0, rel=1e-3)
    assert printed["trip_overdrive_mv"] == pytest.approx(3.5, abs=0.01)
    assert printed["cross_30fc_ns"] == pytest.approx(5.0, abs=0.01)
    assert printed["slope_30fc_mv_per_ns"] == pytest.approx(10.0, rel=1e-3)
    assert printed["jitter_30fc_ps"] == pytest.approx(100.0, rel=1e-3)
    assert printed["jitter_trip_30fc_ps"] == pytest.approx(100.0 * np.sqrt(25 / 28.5), rel=1e-3)
    assert printed["jitter_pair_30fc_ps"] == pytest.approx(20.0, rel=1e-3)
    assert printed["jitter_pair_100fc_ps"] == pytest.approx(20.0, rel=1e-3)


def test_trip_overdrive_is_read_when_the_copy_fires(tmp_path):
    time = np.arange(0, 140e-9, 10e-12)
    pre = 1.0745 - 0.05e6 * (time - 20e-9)
    vthn = np.full_like(time, 1.075)
    early = trip_overdrive(time, pre, vthn, square_pulses(time, [(60e-9, 139e-9)]), VDD, 20e-9)
    late = trip_overdrive(time, pre, vthn, square_pulses(time, [(100e-9, 139e-9)]), VDD, 20e-9)
    assert early == pytest.approx(2.5e-3, abs=1e-5)
    assert late == pytest.approx(4.5e-3, abs=1e-5)


def test_jitter_fails_when_the_copy_never_fires(tmp_path):
    jitter_records(tmp_path, copy_fire=200e-9)
    with pytest.raises(MeasurementError):
        jitter_bench(Run(tmp_path, VDD))


def test_jitter_fails_without_the_pair_noise(tmp_path, monkeypatch):
    jitter_records(tmp_path)
    (tmp_path / "jitter_noise_pair.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["jitter"]) == 1


# NOISY
def noisy_records(folder, edges):
    """A 1 GHz sine of 2 mV amplitude on PRE at rest, then ten pulses falling at 10 mV/ns."""
    noise_record(folder / "noisy_noise.txt", 1e-3 / np.sqrt(1e10 - 1e3))
    time = np.arange(0, 1200e-9, 10e-12)
    pre = 1.1 + 2e-3 * np.sin(2 * np.pi * 1e9 * time)
    for index in range(10):
        start = 200e-9 + index * 100e-9
        after = (time > start) & (time < start + 10e-9)
        pre[after] = 1.1 - 10e6 * (time[after] - start)
    write_record(folder / "noisy_tran.txt", {
        "time": time,
        "v(xchannel.pre)": pre,
        "v(xchannel.reference)": np.full_like(time, 1.075),
        "v(out)": square_pulses(time, edges),
        "v(vthp)": np.full_like(time, 1.1),
        "v(vthn)": np.full_like(time, 1.0765),
    })


def test_noisy_counts_pulses_and_their_spread(tmp_path, capsys):
    # Leads alternate 2.98 and 3.02 ns after their charges.
    edges = [(100e-9, 101e-9)] + [(start + lead, start + 5e-9) for start, lead in
                                  zip(200e-9 + 100e-9 * np.arange(10), [2.98e-9, 3.02e-9] * 5)]
    noisy_records(tmp_path, edges)
    noisy(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["idle_pulses"] == 1
    assert printed["fired_once"] == 10
    assert printed["lead_spread_ps"] == pytest.approx(20.0, abs=0.5)
    assert printed["noisy_pre_rms_mv"] == pytest.approx(2 / np.sqrt(2), rel=0.01)
    # PRE less REFERENCE rests at 25 mV against a threshold of 23.5 mV.
    assert printed["noisy_rest_shift_mv"] == pytest.approx(1.5, abs=0.02)
    assert printed["noise_pre_mv"] == pytest.approx(1.0, rel=1e-3)
    assert printed["jitter_estimate_30fc_ps"] == pytest.approx(100.0, rel=1e-3)


def test_noisy_leaves_out_a_double_and_a_missing_pulse(tmp_path, capsys):
    # The first charge fires twice, the second not at all, the other eight once.
    starts = 200e-9 + 100e-9 * np.arange(10)
    edges = [(starts[0] + 3e-9, starts[0] + 5e-9), (starts[0] + 60e-9, starts[0] + 62e-9)]
    edges += [(start + 3e-9, start + 5e-9) for start in starts[2:]]
    noisy_records(tmp_path, edges)
    noisy(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["idle_pulses"] == 0
    assert printed["fired_once"] == 8


def test_noisy_runs_from_signoff(tmp_path, monkeypatch, capsys):
    noisy_records(tmp_path, [(start + 3e-9, start + 5e-9) for start in 200e-9 + 100e-9 * np.arange(10)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["noisy"]) == 0
    assert figures(capsys)["fired_once"] == 10


def test_rms_about_mean_removes_the_offset():
    time = np.linspace(0, 1e-6, 100001)
    values = 0.5 + 3e-3 * np.sign(np.sin(2 * np.pi * 10e6 * time))
    assert rms_about_mean(time, values, 0, 1e-6) == pytest.approx(3e-3, rel=1e-3)
    with pytest.raises(MeasurementError):
        rms_about_mean(time, values, 2e-6, 3e-6)


def test_noisy_fails_on_a_garbled_record(tmp_path, monkeypatch):
    noise_record(tmp_path / "noisy_noise.txt", 1e-9)
    (tmp_path / "noisy_tran.txt").write_text("time v(xchannel.pre) v(xchannel.reference) v(out)\n0 1.1 1.075 0\n1e-9 1.1 oops 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["noisy"]) == 1


# CURVES
CURVE_STEP = 20e-12


def curve_records(folder, fires=lambda charge: True, depth=lambda charge: 2e-3 * charge):
    """PRE falls linearly for 5 ns to a depth of 2 mV per fC and returns over 10 ns.

    The buffer rises 2 ns plus 10 ps per fC after each start and stays high 3 ns plus
    10 ps per fC, for each charge that fires.
    """
    noise_record(folder / "curves_noise.txt", 1e-3 / np.sqrt(1e10 - 1e3))
    time = np.arange(0, 1230e-9, CURVE_STEP)
    pre = np.full_like(time, 1.1)
    edges = []
    for charge, start in CURVE_CHARGES:
        since = time - start
        falling = (since > 0) & (since <= 5e-9)
        rising = (since > 5e-9) & (since < 15e-9)
        pre[falling] = 1.1 - depth(charge) * since[falling] / 5e-9
        pre[rising] = 1.1 - depth(charge) * (15e-9 - since[rising]) / 10e-9
        if fires(charge):
            lead = 2e-9 + 10e-12 * charge
            edges.append((start + lead, start + lead + 3e-9 + 10e-12 * charge))
    write_record(folder / "curves_tran.txt", {
        "time": time,
        "v(out)": square_pulses(time, edges),
        "v(xchannel.pre)": pre,
        "v(xchannel.reference)": np.full_like(time, 1.075),
    })


def test_curves_read_every_charge(tmp_path, capsys):
    # At 100 fC PRE falls at 40 mV/ns, so 1 mV rms gives 25 ps.
    curve_records(tmp_path)
    curves(Run(tmp_path, VDD))
    output = capsys.readouterr().out
    printed = figures_of(output)
    assert output.count("noise_pre_mv =") == 1
    assert printed["noise_pre_mv"] == pytest.approx(1.0, rel=1e-3)
    for charge, _ in CURVE_CHARGES:
        assert printed[f"pulses_{charge}fc"] == 1
        assert printed[f"lead_{charge}fc_ns"] == pytest.approx(2 + 0.01 * charge, abs=0.02)
        assert printed[f"width_{charge}fc_ns"] == pytest.approx(3 + 0.01 * charge, abs=0.02)
        assert printed[f"pre_peak_{charge}fc_mv"] == pytest.approx(2 * charge, rel=0.01)
        assert printed[f"slope_{charge}fc_mv_per_ns"] == pytest.approx(2 * charge / 5, rel=1e-3)
        assert printed[f"jitter_{charge}fc_ps"] == pytest.approx(2500 / charge, rel=1e-3)


def test_curves_fail_on_a_charge_that_does_not_fire(tmp_path, capsys):
    curve_records(tmp_path, fires=lambda charge: charge != 40)
    with pytest.raises(MeasurementError, match="lead_40fc_ns, width_40fc_ns"):
        curves(Run(tmp_path, VDD))
    printed = figures_of(capsys.readouterr().out)
    assert printed["pulses_40fc"] == 0
    assert printed["lead_450fc_ns"] == pytest.approx(6.5, abs=0.02)


def test_curves_fail_where_pre_stays_above_the_threshold(tmp_path, capsys):
    curve_records(tmp_path, depth=lambda charge: 20e-3 if charge == 25 else 2e-3 * charge)
    with pytest.raises(MeasurementError, match="jitter_25fc_ps"):
        curves(Run(tmp_path, VDD))
    output = capsys.readouterr().out
    assert "jitter_25fc_ps not measured" in output
    assert figures_of(output)["jitter_30fc_ps"] == pytest.approx(2500 / 30, rel=1e-3)


def test_curves_without_the_noise_record_fail(tmp_path, monkeypatch):
    curve_records(tmp_path)
    (tmp_path / "curves_noise.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["curves"]) == 1


# SUPPLY
def transfer_record(path, frequency, transfer):
    """An AC record as wrdata writes it, the complex transfer in two columns of one name."""
    rows = np.column_stack([frequency, transfer.real, transfer.imag])
    lines = ["frequency transfer transfer"] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def supply_records(folder, dip=10e-3, edges=()):
    """PRE less REFERENCE sits at 25 mV, dips by `dip` for 5 ns after the step back at 160 ns and
    rises by half of it after the step up at 60 ns. The supply transfer is a band-pass of peak 0.5
    at 30 MHz, the reference transfer a first-order high-pass at 100 MHz."""
    time = np.arange(0, 260e-9, STEP)
    difference = np.full_like(time, 25e-3)
    difference[(time > 62e-9) & (time < 67e-9)] += dip / 2
    difference[(time > 162e-9) & (time < 167e-9)] -= dip
    write_record(folder / "supply_tran.txt", {
        "time": time,
        "v(out)": square_pulses(time, edges),
        "v(vdd)": np.full_like(time, 1.8),
        "pre_less_reference": difference,
    })
    frequency = np.logspace(6, np.log10(200e6), 93)
    s = 1j * frequency / 30e6
    transfer_record(folder / "supply_transfer.txt", frequency, s / (1 + s) ** 2)
    s = 1j * frequency / 100e6
    transfer_record(folder / "reference_transfer.txt", frequency, s / (1 + s))


def test_supply_reads_excursion_pulses_and_largest_transfers(tmp_path, capsys):
    supply_records(tmp_path)
    supply(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["supply_step_excursion_mv"] == pytest.approx(10.0, rel=1e-6)
    assert printed["supply_step_pulses"] == 0
    assert printed["supply_transfer_max"] == pytest.approx(0.5, rel=1e-3)
    assert printed["supply_transfer_peak_mhz"] == pytest.approx(30, rel=0.05)
    assert printed["reference_transfer_max"] == pytest.approx(2 / np.sqrt(5), rel=1e-6)
    assert printed["reference_transfer_peak_mhz"] == pytest.approx(200, rel=1e-6)


def test_supply_counts_pulses_after_settling_only(tmp_path, capsys):
    supply_records(tmp_path, dip=40e-3, edges=[(5e-9, 8e-9), (163e-9, 166e-9)])
    supply(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["supply_step_excursion_mv"] == pytest.approx(40.0, rel=1e-6)
    assert printed["supply_step_pulses"] == 1


def test_largest_excursion_is_taken_after_the_baseline_in_both_directions():
    time = np.arange(0, 100e-9, 1e-9)
    values = np.where(time < 10e-9, 1.0, 0.5)
    values[(time > 50e-9) & (time < 55e-9)] = 0.53
    values[(time > 70e-9) & (time < 75e-9)] = 0.48
    assert largest_excursion(time, values, 20e-9, 40e-9) == pytest.approx(0.03)


def test_largest_transfer_stays_inside_the_band():
    frequency = np.logspace(5, 9, 41)
    transfer = frequency / 1e9 + 0j
    largest, at = largest_transfer(frequency, transfer, 1e6, 200e6)
    assert at <= 200e6
    assert largest == pytest.approx(at / 1e9)


def test_largest_transfer_needs_points_in_the_band():
    frequency = np.logspace(8, 9, 5)
    with pytest.raises(MeasurementError):
        largest_transfer(frequency, np.ones(5, dtype=complex), 1e6, 50e6)


def test_supply_without_the_reference_transfer_fails(tmp_path, monkeypatch):
    supply_records(tmp_path)
    (tmp_path / "reference_transfer.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["supply"]) == 1


# WALK SWEEP
WALK_STEP = 20e-12


def walk_width_ns(charge):
    return 2 + 1.5 * np.log(charge / 20)


def walk_lead_ns(width_ns):
    """A leading edge that a quadratic in width gives exactly, so the fit takes it off whole."""
    return 7.0 - 0.9 * width_ns + 0.04 * width_ns ** 2


def walk_sweep_record(folder, kinks=None, edges_of=None):
    """Buffer pulses of the known walk; kinks adds a lead shift in s to some charges, and edges_of
    replaces the pulses of a charge by the (leading, trailing) pairs it returns, or by none."""
    kinks = kinks or {}
    time = np.arange(0, 1130e-9, WALK_STEP)
    edges = []
    for charge, start in WALK_SWEEP_CHARGES:
        width = walk_width_ns(charge) * 1e-9
        lead = walk_lead_ns(walk_width_ns(charge)) * 1e-9 + kinks.get(charge, 0.0)
        pulse = [(start + lead, start + lead + width)]
        if edges_of is not None:
            pulse = edges_of(charge, start, pulse)
        edges += pulse
    write_record(folder / "walk_sweep.txt", {"time": time, "v(out)": square_pulses(time, edges)})


def kink_residuals(charge, kink):
    """The residuals that a least-squares quartic in width leaves from one lead shifted by kink."""
    widths = np.array([walk_width_ns(charge) for charge, _ in WALK_SWEEP_CHARGES])
    vander = np.vander(widths, 5)
    hat = vander @ np.linalg.pinv(vander)
    index = [charge for charge, _ in WALK_SWEEP_CHARGES].index(charge)
    return kink * (np.eye(len(widths))[index] - hat[:, index])


def test_walk_sweep_takes_a_smooth_walk_off_whole(tmp_path, capsys):
    walk_sweep_record(tmp_path)
    walk_sweep(Run(tmp_path, VDD))
    printed = figures(capsys)
    assert printed["fired_once"] == len(WALK_SWEEP_CHARGES)
    for charge, _ in WALK_SWEEP_CHARGES:
        assert printed[f"pulses_{charge}fc"] == 1
        assert printed[f"lead_{charge}fc_ns"] == pytest.approx(walk_lead_ns(walk_width_ns(charge)), abs=1e-3)
        assert printed[f"width_{charge}fc_ns"] == pytest.approx(walk_width_ns(charge), abs=1e-3)
        assert abs(printed[f"residual_{charge}fc_ps"]) < 0.5
    assert printed["walk_residual_ps"] < 0.5


@pytest.mark.parametrize("charge, kink", [(100, 150e-12), (400, -150e-12)])
def test_walk_sweep_residual_shows_a_kink(tmp_path, capsys, charge, kink):
    walk_sweep_record(tmp_path, kinks={charge: kink})
    walk_sweep(Run(tmp_path, VDD))
    printed = figures(capsys)
    expected = kink_residuals(charge, kink) * 1e12
    for (each, _), value in zip(WALK_SWEEP_CHARGES, expected):
        assert printed[f"residual_{each}fc_ps"] == pytest.approx(value, abs=1.0)
    assert np.sign(printed[f"residual_{charge}fc_ps"]) == np.sign(kink)
    assert printed["walk_residual_ps"] == pytest.approx(np.max(np.abs(expected)), abs=1.0)
    assert printed["walk_residual_ps"] > 50


@pytest.mark.parametrize("charge, edges_of, fired", [
    (75, lambda charge, start, pulse: [], 10),
    (200, lambda charge, start, pulse: pulse + [(start + 40e-9, start + 42e-9)], 10),
    (450, lambda charge, start, pulse: [(pulse[0][0], start + 200e-9)], 11),
])
def test_walk_sweep_fails_on_a_charge_without_one_ended_pulse(tmp_path, capsys, charge, edges_of, fired):
    walk_sweep_record(tmp_path, edges_of=lambda each, start, pulse: edges_of(each, start, pulse) if each == charge
                      else pulse)
    with pytest.raises(MeasurementError, match=f"no single ended pulse for {charge} fC"):
        walk_sweep(Run(tmp_path, VDD))
    output = capsys.readouterr().out
    printed = figures_of(output)
    assert printed["fired_once"] == fired
    assert printed["lead_30fc_ns"] == pytest.approx(walk_lead_ns(walk_width_ns(30)), abs=1e-3)
    assert f"walk_residual_ps not measured: {charge} fC" in output
    assert "walk_residual_ps =" not in output
    assert "residual_30fc_ps =" not in output


def test_walk_sweep_without_the_output_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "walk_sweep.txt").write_text((CASES / "walk_sweep_no_output.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["walk_sweep"]) == 1
    assert "no vector v(out)" in capsys.readouterr().err
