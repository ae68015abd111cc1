import numpy as np
import pytest

from alpd_timing import MeasurementError, report


def test_report_prints_name_equals_number(capsys):
    report("rms_noise", 1.1e-3)
    assert capsys.readouterr().out == "rms_noise = 0.0011\n"


def test_report_converts_to_the_unit(capsys):
    assert report("jitter_100fc_ps", 23.4e-12, "ps") == pytest.approx(23.4)
    report("power_mw", 8.46e-3, "mW")
    report("rin_ohm", 17.0, "ohm")
    assert capsys.readouterr().out == "jitter_100fc_ps = 23.4\npower_mw = 8.46\nrin_ohm = 17\n"


def test_report_prints_counts_as_integers(capsys):
    report("idle_pulses", 0)
    report("fired_once", True)
    report("pulses", np.int64(4))
    assert capsys.readouterr().out == "idle_pulses = 0\nfired_once = 1\npulses = 4\n"


@pytest.mark.parametrize("name, value, unit", [
    ("jitter_ps", np.nan, "ps"),
    ("jitter_ps", np.inf, None),
    ("jitter ps", 1e-12, "ps"),
    ("jitter=ps", 1e-12, "ps"),
    ("jitter_ps", 1e-12, "picoseconds"),
])
def test_report_rejects_what_signoff_cannot_read(capsys, name, value, unit):
    with pytest.raises(MeasurementError):
        report(name, value, unit)
    assert capsys.readouterr().out == ""
