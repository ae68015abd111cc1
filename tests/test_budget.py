import numpy as np
import pytest

from alpd_timing import MeasurementError
from alpd_timing.budget import (COUPLING_TAU, OTHER, STEP, Shaper, budget, crossing_slope, fit_shaper, kind_of,
                                main, needed_scale, noise_rms, pulse, read_jitter_log)

LOG = """noise_pre_mv = 1.0
slope_100fc_mv_per_ns = 50
jitter_100fc_ps = 20
noise contributor 1: xchannel.xpre.xm1 0.6 mV rms
noise contributor 2: xchannel.xpre.xmp1 0.5 mV rms
noise contributor 3: xchannel.xpre.xm3a 0.3 mV rms
noise contributor 4: xchannel.xdisc.x1.xm1 0.1 mV rms
"""

# Loop, fast pole and input pole far above the band, so the shaper is one pole and the coupling.
FLAT = dict(loop_frequency=1e12, loop_damping=0.7, fast_pole=1e-15, delay=0.0)


# KINDS
@pytest.mark.parametrize("instance, kind", [
    ("xpre.xm1", "series"), ("xbias.xmpb1", "series"), ("xpre.xmp1", "parallel at IN"), ("xpre.xm2", "parallel at IN"),
    ("xpre.xrs2", "parallel at IN"), ("xpre.xm3f", "parallel at MD"), ("xpre.xrs3a", "parallel at MD"),
    ("xpre.xr1", "shaper"), ("xpre.xrs_replica", "shaper"), ("xrestorer.xm1a", "restorer"),
    ("xrestorer.xr2t_replica", "restorer"), ("xdisc.x1.xm3", "discriminator"), ("xboard.xbuffer.x0", OTHER)])
def test_each_instance_goes_to_its_kind(instance, kind):
    assert kind_of(instance) == kind


def test_m1_is_not_taken_for_a_mirror_unit():
    assert kind_of("xpre.xm1") != kind_of("xpre.xm3a")


def write_log(folder, text=LOG):
    path = folder / "post.log"
    path.write_text(text)
    return path


def test_budget_adds_power_and_gives_the_rest_to_other(tmp_path):
    contributors, figures = read_jitter_log(write_log(tmp_path))
    power = budget(contributors, figures["noise_pre_mv"])
    assert power["series"] == pytest.approx(0.36)
    assert power["parallel at IN"] == pytest.approx(0.25)
    assert power["parallel at MD"] == pytest.approx(0.09)
    assert power["discriminator"] == pytest.approx(0.01)
    assert power[OTHER] == pytest.approx(1.0 - 0.71)
    assert sum(power.values()) == pytest.approx(1.0)


def test_contributors_above_the_total_fail(tmp_path):
    contributors, _ = read_jitter_log(write_log(tmp_path))
    with pytest.raises(MeasurementError, match="more than"):
        budget(contributors, 0.5)


@pytest.mark.parametrize("missing", ["noise_pre_mv", "slope_100fc_mv_per_ns", "noise contributor"])
def test_a_log_without_a_figure_fails(tmp_path, missing):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(missing))
    with pytest.raises(MeasurementError):
        read_jitter_log(write_log(tmp_path, text))


# SHAPER MODEL
def test_white_parallel_noise_through_one_pole_and_the_coupling():
    # The integral of |A s Tc / ((1 + s Tc) (1 + s T))|^2 over frequency is A^2 Tc / (4 T (Tc + T)).
    tau = 1e-9
    shaper = Shaper(gain=1e4, slow_pole=tau, **FLAT)
    _, parallel = noise_rms(shaper, 1e-15, 0.0, 10e-12)
    expected = 1e4 * 10e-12 * np.sqrt(COUPLING_TAU / (4 * tau * (COUPLING_TAU + tau)))
    assert parallel == pytest.approx(expected, rel=0.02)


def test_series_noise_grows_with_the_sensor_capacitance_term():
    shaper = Shaper(gain=1e4, slow_pole=1e-9, **FLAT)
    slow, _ = noise_rms(shaper, 1e-15, 1e-9, 0.0)
    fast, _ = noise_rms(shaper._replace(slow_pole=0.5e-9), 1e-15, 1e-9, 0.0)
    assert fast > 1.3 * slow


def test_fast_shaper_follows_the_current_ramp():
    # 100 fC over a 2.1 ns edge ramps at 22.7 uA/ns, so 10 kohm gives about 227 mV/ns before the coupling bites.
    shaper = Shaper(gain=1e4, slow_pole=1e-12, **FLAT)
    time, output = pulse(shaper, 100e-15, 2.1e-9, 1e-15)
    assert crossing_slope(time, output) * 1e-6 == pytest.approx(100e-15 / 2.1e-9 ** 2 * 1e4 * 1e-6, rel=0.03)


def test_a_pulse_below_the_threshold_has_no_slope():
    shaper = Shaper(gain=1e2, slow_pole=1e-9, **FLAT)
    time, output = pulse(shaper, 30e-15, 2.1e-9, 1e-15)
    with pytest.raises(MeasurementError, match="below the threshold"):
        crossing_slope(time, output)


def test_fit_recovers_a_known_pulse():
    known = Shaper(gain=9000.0, loop_frequency=250e6, loop_damping=0.6, slow_pole=2.0e-9, fast_pole=0.6e-9,
                   delay=0.2e-9)
    time, output = pulse(known, 30e-15, 2.1e-9, 0.25e-9, stop=9e-9)
    fitted, misfit = fit_shaper(time, output, 2.1e-9, 0.25e-9)
    assert misfit < 0.05e-3
    _, refit = pulse(fitted, 30e-15, 2.1e-9, 0.25e-9, stop=9e-9)
    assert np.max(refit) == pytest.approx(np.max(output), rel=0.01)
    assert len(time) == round(9e-9 / STEP)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert main(["2.1e-9", str(tmp_path / "absent")]) == 1
    assert "budget:" in capsys.readouterr().err


def test_needed_scale_says_met_when_met_and_zero_when_out_of_reach():
    shaper = Shaper(gain=1e4, slow_pole=1e-9, **FLAT)
    assert needed_scale(shaper, 1e-15, 2.1e-9, lambda k: (0.0, 1e-12 * k), 0.0) is None
    assert needed_scale(shaper, 1e-15, 2.1e-9, lambda k: (0.0, 1e-12 * k), 5.0) == 0.0
    scale = needed_scale(shaper, 1e-15, 2.1e-9, lambda k: (0.0, 2e-10 * k), 0.0)
    assert 0.0 < scale < 1.0
