import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from alpd_timing import MeasurementError
from alpd_timing.edges import crossings
from alpd_timing.model import (LATCH_STEP, PREAMP_STEP, Discriminator, DiscriminatorRun, Preamp, PreampRun,
                               Reference, ReferenceRun, fit_discriminator, fit_preamp, fit_reference,
                               hysteresis_feedback, latch_hysteresis, latch_response, lowpass, preamp_signal,
                               reference_shift, restored_baseline, restorer_sink, restorer_source,
                               state_edges)
from alpd_timing.model_bench import PREAMP_PULSES, Bench, SimulationError, fit_blocks, main, model_card

SENSOR = 10.1e-12
EDGE = 2.1e-9
VDD = 1.8
TRUE_PREAMP = Preamp(input_resistance=30.0, input_level=0.54, transimpedance=7000.0, loop_frequency=350e6,
                     loop_damping=0.55, first_pole=1.4e-9, second_pole=0.9e-9, coupling_time=20e-9,
                     compression_knee=0.6, compressed_slope=0.5, knee_softness=0.03)
TRUE_RESTORED = TRUE_PREAMP._replace(coupling_time=1e-6, restorer_rate=1.5e5, restorer_knee=1.5e-3, restorer_limit=24.0,
                                     restorer_pole=3e-9)
TRUE_REFERENCE = Reference(reference_coupling=0.5, reference_time=1.7e-9, pair_range=0.2)
TRUE_DISCRIMINATOR = Discriminator(offset=0.5e-3, hysteresis=4e-3, input_range=0.05, gain_pole=0.35e-9,
                                   linear_range=4e-3,
                                   hysteresis_feedback=hysteresis_feedback(4e-3, latch_hysteresis(0.05, 4e-3)),
                                   stage_pole=0.25e-9, output_pole=0.55e-9, switch_level=-0.45, output_edge=0.05)


def triangles(time, pulses):
    current = np.zeros_like(time)
    for charge, start in pulses:
        peak = charge * 1e-15 / EDGE
        current += peak * np.clip(1 - np.abs(time - start - EDGE) / EDGE, 0, None)
    return current


def preamp_run(preamp, sign=1.0):
    time = np.arange(0, 830e-9, PREAMP_STEP)
    sensor = triangles(time, PREAMP_PULSES)
    current = lowpass(sensor, preamp.input_resistance * SENSOR, PREAMP_STEP)
    signal = sign * preamp_signal(preamp, sensor, SENSOR)
    return PreampRun(time, sensor, current, preamp.input_level + preamp.input_resistance * current, signal,
                     SENSOR, list(PREAMP_PULSES))


# PREAMP FIT
@pytest.fixture(scope="module")
def fitted_preamp():
    return fit_preamp(preamp_run(TRUE_PREAMP))


def test_preamp_fit_recovers_its_parameters(fitted_preamp):
    preamp, error, _ = fitted_preamp
    assert error < 2e-3
    assert preamp.input_resistance == pytest.approx(30.0, rel=0.02)
    assert preamp.input_level == pytest.approx(0.54, abs=1e-6)
    assert preamp.transimpedance == pytest.approx(7000.0, rel=0.05)
    assert preamp.loop_frequency == pytest.approx(350e6, rel=0.15)
    assert sorted([preamp.first_pole, preamp.second_pole]) == pytest.approx([0.9e-9, 1.4e-9], rel=0.15)
    assert preamp.coupling_time == pytest.approx(20e-9, rel=0.1)
    assert preamp.compression_knee == pytest.approx(0.6, rel=0.1)
    assert preamp.compressed_slope == pytest.approx(0.5, abs=0.1)


def test_preamp_fit_follows_a_gain_twice_as_high():
    preamp, _, _ = fit_preamp(preamp_run(TRUE_PREAMP._replace(transimpedance=14000.0, compression_knee=1.2)))
    assert preamp.transimpedance == pytest.approx(14000.0, rel=0.05)


def test_preamp_fit_refuses_a_signal_of_the_wrong_sign():
    with pytest.raises(MeasurementError, match="never rises as far as it falls"):
        fit_preamp(preamp_run(TRUE_PREAMP, sign=-1.0))


def test_preamp_fit_needs_pulses_on_both_sides_of_the_compression():
    run = preamp_run(TRUE_PREAMP)
    with pytest.raises(MeasurementError, match="two pulses below"):
        fit_preamp(run._replace(pulses=[pulse for pulse in run.pulses if pulse[0] < 342]))


def test_preamp_fit_refuses_a_record_that_misses_a_pulse():
    run = preamp_run(TRUE_PREAMP)
    with pytest.raises(MeasurementError, match="does not cover"):
        fit_preamp(run._replace(pulses=run.pulses + [(500, 900e-9)]))


def test_preamp_fit_needs_the_lobe():
    run = preamp_run(TRUE_RESTORED)
    with pytest.raises(MeasurementError, match="negative charge"):
        fit_preamp(run._replace(pulses=[pulse for pulse in run.pulses if pulse[0] > 0]))


def test_preamp_fit_refuses_a_record_that_ends_before_the_lobe():
    run = preamp_run(TRUE_RESTORED)
    kept = run.time < 725e-9
    with pytest.raises(MeasurementError, match="does not cover"):
        fit_preamp(PreampRun(*(vector[kept] for vector in run[:5]), run.sensor_capacitance, run.pulses))


# RESTORER
def lobe(step, restorer, stop=60e-9):
    """Signal and time after the compressed signal steps by `step` at 1 ns, with a coupling too slow to matter."""
    time = np.arange(0, stop, PREAMP_STEP)
    compressed = np.where(time >= 1e-9, step, 0.0)
    preamp = TRUE_PREAMP._replace(coupling_time=1.0, **restorer)
    return time, compressed - restored_baseline(compressed, preamp)


def slope(time, signal, start, stop):
    chosen = (time >= start) & (time <= stop)
    return np.polyfit(time[chosen], signal[chosen], 1)[0]


def test_restorer_sink_at_rest_on_a_lobe_and_on_the_pulse():
    assert restorer_sink(0.0, 1e-3, 17.0) == pytest.approx(1.0, rel=1e-9)
    assert restorer_sink(-1e-3 * np.log(16), 1e-3, 17.0) == pytest.approx(8.5, rel=1e-9)
    assert restorer_sink(-2e-3, 1e-3, 17.0) == pytest.approx(17 / (1 + 16 * np.exp(-2)), rel=1e-9)
    assert restorer_sink(-0.1, 1e-3, 17.0) == pytest.approx(17.0, rel=1e-6)
    assert restorer_sink(1.0, 1e-3, 17.0) == pytest.approx(0.0, abs=1e-12)


def test_restorer_source_at_rest_on_a_lobe_and_on_the_pulse():
    assert restorer_source(0.0, 1e-3) == pytest.approx(1.0, rel=1e-9)
    assert restorer_source(-2e-3, 1e-3) == pytest.approx(2 / (1 + np.exp(-2)), rel=1e-9)
    assert restorer_source(2e-3, 1e-3) == pytest.approx(2 / (1 + np.exp(2)), rel=1e-9)
    assert restorer_source(-0.1, 1e-3) == pytest.approx(2.0, rel=1e-9)
    assert restorer_source(1.0, 1e-3) == pytest.approx(0.0, abs=1e-12)


def test_restorer_pulls_a_lobe_back_with_its_whole_tail():
    """A lobe 20 mV above the baseline runs the sink at 11 times the standing source of 0.1 mV/ns
    and the source at twice it, so the signal climbs back at 0.9 mV/ns and then rests within a knee."""
    time, signal = lobe(-0.02, dict(restorer_rate=1e5, restorer_knee=0.5e-3, restorer_limit=11.0))
    assert slope(time, signal, 3e-9, 12e-9) == pytest.approx(0.9e6, rel=0.02)
    assert abs(signal[-1]) < 0.5e-3


def test_restorer_lets_the_pulse_go():
    """20 mV on the pulse's side turns the sink and the source off, so with a coupling too slow to
    matter the baseline holds where a constant source would have moved it at 0.1 mV/ns."""
    time, signal = lobe(0.02, dict(restorer_rate=1e5, restorer_knee=0.5e-3, restorer_limit=11.0))
    assert abs(slope(time, signal, 3e-9, 50e-9)) < 1e3


def test_restorer_pole_delays_the_sink():
    """The net pull rises to its full value as 1 - exp(-t / pole), so 5 ns into the lobe the
    baseline has fallen by rate (limit - 2) pole / e."""
    restorer = dict(restorer_rate=1e5, restorer_knee=0.5e-3, restorer_limit=11.0, restorer_pole=5e-9)
    time, signal = lobe(-0.02, restorer)
    assert np.interp(6e-9, time, signal) + 0.02 == pytest.approx(0.9e6 * 5e-9 / np.e, rel=0.02)


def test_restorer_keeps_the_linear_coupling():
    """With a standing source too weak to matter, the baseline is the high-pass of the linear model."""
    time = np.arange(0, 200e-9, PREAMP_STEP)
    compressed = 0.05 * np.exp(-((time - 20e-9) / 3e-9) ** 2)
    preamp = TRUE_PREAMP._replace(restorer_rate=1e-6)
    assert restored_baseline(compressed, preamp) == pytest.approx(lowpass(compressed, 20e-9, PREAMP_STEP), abs=1e-9)


def test_restorer_refuses_a_limit_of_two():
    with pytest.raises(MeasurementError, match="limit above 2"):
        restored_baseline(np.zeros(10), TRUE_RESTORED._replace(restorer_limit=2.0))


@pytest.fixture(scope="module")
def fitted_restorer():
    return fit_preamp(preamp_run(TRUE_RESTORED))


def test_preamp_fit_recovers_the_restorer(fitted_restorer):
    preamp, error, baseline_error = fitted_restorer
    assert error < 2e-3 and baseline_error < 2e-3
    assert preamp.transimpedance == pytest.approx(7000.0, rel=0.05)
    assert preamp.restorer_rate == pytest.approx(1.5e5, rel=0.1)
    assert preamp.restorer_knee == pytest.approx(1.5e-3, rel=0.2)
    assert preamp.restorer_limit == pytest.approx(24.0, rel=0.15)
    assert preamp.restorer_pole == pytest.approx(3e-9, rel=0.3)


def test_preamp_fit_follows_a_standing_source_half_as_large_and_a_tail_half_as_long():
    preamp, _, _ = fit_preamp(preamp_run(TRUE_RESTORED._replace(restorer_rate=0.75e5, restorer_limit=12.0)))
    assert preamp.restorer_rate == pytest.approx(0.75e5, rel=0.1)
    assert preamp.restorer_limit == pytest.approx(12.0, rel=0.15)


# REFERENCE FIT
def reference_run(reference, sign=1.0):
    preamp = preamp_run(TRUE_PREAMP)
    return ReferenceRun(preamp.time, preamp.signal, sign * reference_shift(reference, preamp.signal), preamp.pulses)


def test_reference_shift_of_a_small_step():
    """A step well inside the pair's range reaches REFERENCE by the coupling and decays with the replica."""
    time = np.arange(0, 20e-9, PREAMP_STEP)
    step = np.where(time >= 1e-9, 0.01, 0.0)
    shift = reference_shift(TRUE_REFERENCE, step)
    assert np.max(shift) == pytest.approx(0.5 * 0.01, rel=0.01)
    after = np.interp(1e-9 + 1.7e-9, time, shift)
    assert after == pytest.approx(0.5 * 0.01 * np.exp(-1), rel=0.02)


def test_reference_shift_stops_at_the_pair_range():
    time = np.arange(0, 20e-9, PREAMP_STEP)
    shift = reference_shift(TRUE_REFERENCE, np.where(time >= 1e-9, 2.0, 0.0))
    assert np.max(shift) == pytest.approx(0.5 * 0.2, rel=0.01)


def test_reference_fit_recovers_its_parameters():
    reference, error = fit_reference(reference_run(TRUE_REFERENCE))
    assert error < 0.5e-3
    assert reference.reference_coupling == pytest.approx(0.5, rel=0.05)
    assert reference.reference_time == pytest.approx(1.7e-9, rel=0.05)
    assert reference.pair_range == pytest.approx(0.2, rel=0.1)


def test_reference_fit_follows_a_coupling_half_as_large_and_a_replica_twice_as_slow():
    reference, _ = fit_reference(reference_run(TRUE_REFERENCE._replace(reference_coupling=0.25, reference_time=3.4e-9)))
    assert reference.reference_coupling == pytest.approx(0.25, rel=0.05)
    assert reference.reference_time == pytest.approx(3.4e-9, rel=0.05)


def test_reference_fit_refuses_a_reference_that_moves_against_pre():
    with pytest.raises(MeasurementError, match="moves against PRE"):
        fit_reference(reference_run(TRUE_REFERENCE, sign=-1.0))


def test_reference_fit_refuses_a_record_that_misses_a_pulse():
    run = reference_run(TRUE_REFERENCE)
    with pytest.raises(MeasurementError, match="does not cover"):
        fit_reference(run._replace(pulses=run.pulses + [(500, 900e-9)]))


# DISCRIMINATOR FIT
def test_hysteresis_feedback_gives_the_static_hysteresis():
    feedback = hysteresis_feedback(12e-3, 4e-3)
    s = np.sqrt(1 - 12e-3 / feedback)
    assert 2 * (feedback * s - 12e-3 * np.arctanh(s)) == pytest.approx(4e-3, rel=1e-6)


def test_latch_hysteresis_passes_the_trip_points_through_the_stages():
    inner = latch_hysteresis(0.05, 4e-3)
    assert 2 * 0.05 * np.arctanh(inner / 2 / 0.05) == pytest.approx(4e-3, rel=1e-9)
    assert inner < 4e-3


def test_switch_level_sets_fire_against_release():
    """With fast stages, the D2C pole alone delays the edges by its time constant times
    ln(2 / (1 - s)) to fire and ln(2 / (1 + s)) to release."""
    fast = TRUE_DISCRIMINATOR._replace(gain_pole=1e-13, stage_pole=1e-13, output_pole=1e-9, switch_level=-0.5)
    steps = np.arange(0, 30e-9, LATCH_STEP)
    overdrive = np.where((steps >= 2e-9) & (steps < 15e-9), 0.5, -0.5)
    rise, fall = state_edges(steps, latch_response(fast, overdrive))
    assert rise[0] - 2e-9 == pytest.approx(1e-9 * np.log(2 / 1.5), abs=10e-12)
    assert fall[0] - 15e-9 == pytest.approx(1e-9 * np.log(2 / 0.5), abs=10e-12)


def discriminator_run(discriminator):
    """Shaped pulses of several heights past a 25 mV threshold, then a slow sweep, with HIT from the model."""
    time = np.arange(0, 1000e-9, LATCH_STEP)
    overdrive = np.full_like(time, -0.025)
    for index, peak in enumerate((0.032, 0.045, 0.09, 0.2, 0.45, 0.68)):
        since = np.clip(time - 20e-9 - index * 50e-9, 0, None)
        overdrive += peak * (np.exp(-since / 2e-9) - np.exp(-since / 1e-9)) / 0.25
    sweep = time >= 340e-9
    ramp = np.clip(np.minimum(time - 340e-9, 980e-9 - time), 0, None) * 0.05e6
    overdrive[sweep] = -0.008 + ramp[sweep]
    states = latch_response(discriminator, overdrive)
    hit = VDD * 0.5 * (1 + np.tanh(states / discriminator.output_edge))
    return DiscriminatorRun(time, overdrive, hit, VDD, 330e-9)


@pytest.fixture(scope="module")
def fitted_discriminator():
    return fit_discriminator(discriminator_run(TRUE_DISCRIMINATOR))


def test_discriminator_fit_recovers_its_parameters(fitted_discriminator):
    discriminator, lead_error, trail_error = fitted_discriminator
    assert lead_error < 20e-12 and trail_error < 20e-12
    assert discriminator.offset == pytest.approx(0.5e-3, abs=0.3e-3)
    assert discriminator.hysteresis == pytest.approx(4e-3, rel=0.15)
    assert discriminator.input_range == pytest.approx(0.05, rel=0.3)
    assert discriminator.gain_pole == pytest.approx(0.35e-9, rel=0.2)
    assert discriminator.linear_range == pytest.approx(4e-3, rel=0.3)
    assert discriminator.stage_pole == pytest.approx(0.25e-9, rel=0.3)
    assert discriminator.output_pole == pytest.approx(0.55e-9, rel=0.15)
    assert discriminator.switch_level == pytest.approx(-0.45, abs=0.1)
    assert discriminator.output_edge == pytest.approx(0.05, rel=0.2)


def test_discriminator_fit_follows_an_output_pole_twice_as_long():
    discriminator, _, _ = fit_discriminator(discriminator_run(TRUE_DISCRIMINATOR._replace(output_pole=1.1e-9)))
    assert discriminator.output_pole == pytest.approx(1.1e-9, rel=0.15)


def test_discriminator_fit_follows_a_release_faster_than_fire():
    discriminator, _, _ = fit_discriminator(discriminator_run(TRUE_DISCRIMINATOR._replace(switch_level=0.45)))
    assert discriminator.switch_level == pytest.approx(0.45, abs=0.1)


def test_discriminator_fit_refuses_an_inverted_output():
    run = discriminator_run(TRUE_DISCRIMINATOR)
    with pytest.raises(MeasurementError):
        fit_discriminator(run._replace(hit=VDD - run.hit))


def test_discriminator_fit_needs_the_sweep():
    run = discriminator_run(TRUE_DISCRIMINATOR)
    with pytest.raises(MeasurementError, match="slow sweep"):
        fit_discriminator(run._replace(pulses_end=run.time[-1] - 1e-9))


# MODEL CARD
def test_model_card_names_every_parameter_of_the_verilog_a():
    card = model_card(TRUE_PREAMP, TRUE_REFERENCE, TRUE_DISCRIMINATOR, 38e3)
    names = {item.split("=")[0] for item in card.split()[3:]}
    with open("model/channel.va") as source:
        declared = {line.split()[2] for line in source if line.strip().startswith("parameter real")}
    assert names == declared


# VERILOG-A
def compile_model(folder):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    subprocess.run(["openvaf", str(Path("model/channel.va").resolve()), "-o", "channel.osdi"], cwd=folder,
                   check=True, capture_output=True)


D2C_DECK = """switch level of the Verilog-A channel
.control
pre_osdi channel.osdi
.endc
.model fast channel gain_pole=1e-11 stage_pole=1e-11 output_pole=1e-9 switch_level={switch_level} output_edge=0.01
+ input_range=1 linear_range=0.01 hysteresis_feedback=0.012
vdd vdd 0 1.8
vthp vthp 0 1.1
vthn vthn 0 pwl(0 0.6 2n 0.6 2.001n 1.6 15n 1.6 15.001n 0.6)
vin in 0 0.54
vbias ibias 0 0.77
nchannel in hit vthp vthn ibias vdd 0 fast
.control
set num_threads=1
tran 1p 25n
meas tran fire when v(hit)=0.9 rise=1
meas tran release when v(hit)=0.9 fall=1
.endc
.end
"""


@pytest.mark.parametrize("switch_level", [-0.5, 0.5])
def test_verilog_a_switch_level_sets_fire_against_release(tmp_path, switch_level):
    """VTHN steps 0.5 V above and below VTHP; with fast stages HIT follows the D2C pole of 1 ns,
    crossing the switch level s after ln(2 / (1 - s)) ns to fire and ln(2 / (1 + s)) ns to release."""
    compile_model(tmp_path)
    (tmp_path / "d2c.sp").write_text(D2C_DECK.format(switch_level=switch_level))
    output = subprocess.run(["ngspice", "-b", "d2c.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^(fire|release)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE))
    assert set(found) == {"fire", "release"}, output
    # The four fast stages add about 35 ps to each edge.
    assert float(found["fire"]) - 2.0005e-9 == pytest.approx(1e-9 * np.log(2 / (1 - switch_level)) + 35e-12, abs=25e-12)
    assert float(found["release"]) - 15.0005e-9 == pytest.approx(1e-9 * np.log(2 / (1 + switch_level)) + 35e-12,
                                                                   abs=25e-12)


LOBE_DECK = """restorer of the Verilog-A channel after a lobe
.control
pre_osdi channel.osdi
.endc
.model lobe channel {card}
+ reference_coupling=0 input_range=1 gain_pole=1e-11 linear_range=1e-4 hysteresis_feedback=1e-6 stage_pole=1e-11
+ output_pole=1e-11 switch_level=0 output_edge=0.01
vdd vdd 0 1.8
vthp vthp 0 1.1
vthn vthn 0 1.103
vbias ibias 0 0.77
csensor in 0 10p
isensor 0 in pwl(0 0 10n 0 12.1n -14.2857u 14.2n 0)
nchannel in hit vthp vthn ibias vdd 0 lobe
.control
set num_threads=1
tran 10p 100n 0 10p
meas tran fire when v(hit)=0.9 rise=1
meas tran release when v(hit)=0.9 fall=1
.endc
.end
"""


def test_verilog_a_restorer_follows_its_python_twin(tmp_path):
    """30 fC drawn out of the sensor lifts PRE by some 50 mV, which the sink pulls back at its full tail
    less twice the source. With VTHN 3 mV above VTHP, HIT is high at rest, releases while PRE stands
    above VTHN and fires again once the restorer has brought it back below."""
    preamp = TRUE_PREAMP._replace(coupling_time=1e-6, compression_knee=10.0, compressed_slope=1.0, restorer_rate=1e5,
                                  restorer_knee=1e-3, restorer_limit=11.0, restorer_pole=2e-9)
    compile_model(tmp_path)
    card = " ".join(f"{key}={value:.9g}" for key, value in preamp._asdict().items())
    (tmp_path / "lobe.sp").write_text(LOBE_DECK.format(card=card))
    output = subprocess.run(["ngspice", "-b", "lobe.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^(fire|release)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE))
    assert set(found) == {"fire", "release"}, output

    time = np.arange(0, 100e-9, PREAMP_STEP)
    current = -14.2857e-6 * np.clip(1 - np.abs(time - 12.1e-9) / 2.1e-9, 0, None)
    signal = preamp_signal(preamp, current, 10e-12)
    above, below = crossings(time, signal, -0.003, "falling"), crossings(time, signal, -0.003, "rising")
    assert len(above) == 1 and len(below) == 1
    assert below[0] - above[0] > 5e-9
    assert float(found["fire"]) - float(found["release"]) == pytest.approx(below[0] - above[0], abs=0.2e-9)


# BLOCK RUNS
def bench_folder(tmp_path):
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    return Bench({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                  "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"})


def test_a_missing_block_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        fit_blocks(bench_folder(tmp_path))


def test_a_garbled_block_run_fails(tmp_path):
    bench = bench_folder(tmp_path)
    (tmp_path / "preamp").mkdir()
    (tmp_path / "preamp" / "preamp.txt").write_text(open("tests/cases/garbled.txt").read())
    with pytest.raises(MeasurementError):
        fit_blocks(bench)


def test_a_block_run_without_a_vector_fails(tmp_path):
    bench = bench_folder(tmp_path)
    (tmp_path / "preamp").mkdir()
    run = preamp_run(TRUE_PREAMP)
    rows = np.column_stack([run.time[::50], run.sensor_current[::50]])
    (tmp_path / "preamp" / "preamp.txt").write_text(
        "time i(vsource)\n" + "\n".join(f"{a:.9e} {b:.9e}" for a, b in rows) + "\n")
    with pytest.raises(MeasurementError, match="has no vector"):
        fit_blocks(bench)


def test_a_preamp_run_without_reference_fails(tmp_path):
    bench = bench_folder(tmp_path)
    (tmp_path / "preamp").mkdir()
    run = preamp_run(TRUE_PREAMP)
    names = ["i(vsource)", "i(vprobe)", "v(in)", "v(pre)", "v(vthp)", "v(vthn)", "v(ibias)"]
    rows = np.column_stack([run.time, run.sensor_current, run.input_current, run.input_voltage, 1.1 - run.signal,
                            np.full_like(run.time, 1.1), np.full_like(run.time, 1.075), np.full_like(run.time, 0.77)])
    (tmp_path / "preamp" / "preamp.txt").write_text(
        "time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    with pytest.raises(MeasurementError, match="has no vector v\\(reference\\)"):
        fit_blocks(bench)


def test_preamp_pulses_are_the_block_decks():
    deck = Path("benches/model/preamp.cir").read_text()
    found = re.findall(r"^isensor\S* 0 source pwl\(0 0 (\d+)n 0 \{\1n \+ edge\} \{(-?\d+)f / edge\}", deck, re.MULTILINE)
    assert sorted((int(charge), int(start)) for start, charge in found) == sorted(
        (charge, round(start * 1e9)) for charge, start in PREAMP_PULSES)


def test_a_failed_simulation_fails_the_bench(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    bench = bench_folder(tmp_path)
    (tmp_path / "broken").mkdir()
    deck = tmp_path / "broken" / "broken.sp"
    deck.write_text("broken deck\nv1 a 0 1\nxmissing a nosuch\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="broken.sp"):
        bench.simulate([deck])


def test_the_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert main(["model"]) == 1
    assert main(["nothing"]) == 2
