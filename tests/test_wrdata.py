from pathlib import Path

import numpy as np
import pytest

from alpd_timing import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"


# TRANSIENT
def test_transient_reads_scale_first_in_header_order():
    vectors = read_wrdata(CASES / "pulse.txt")
    assert list(vectors) == ["time", "v(hit)", "v(pre)"]
    assert len(vectors["time"]) == 19
    assert vectors["time"][3] == pytest.approx(2.1e-9, rel=1e-12)
    assert vectors["v(hit)"][4] == pytest.approx(1.35, rel=1e-12)
    assert vectors["v(pre)"][6] == pytest.approx(1.00, rel=1e-12)
    assert all(values.dtype == float for values in vectors.values())


# COMPLEX AC VECTORS
def test_ac_pairs_become_complex():
    vectors = read_wrdata(CASES / "ac.txt")
    assert list(vectors) == ["frequency", "v(out)", "mag(v(out))", "v(in)"]
    assert np.iscomplexobj(vectors["v(out)"])
    assert not np.iscomplexobj(vectors["mag(v(out))"])
    np.testing.assert_allclose(np.abs(vectors["v(out)"]), vectors["mag(v(out))"], rtol=1e-8)
    assert vectors["v(out)"][2].imag == pytest.approx(-0.450477243, rel=1e-9)
    np.testing.assert_array_equal(vectors["v(in)"], np.ones(3, dtype=complex))


def test_ac_magnitude_is_the_rc_low_pass():
    # ac.txt is a 1 kohm resistor into 1 pF
    vectors = read_wrdata(CASES / "ac.txt")
    corner = 1 / (2 * np.pi * 1e3 * 1e-12)
    expected = 1 / np.sqrt(1 + (vectors["frequency"] / corner) ** 2)
    np.testing.assert_allclose(np.abs(vectors["v(out)"]), expected, rtol=1e-6)


# NOISE SPECTRUM
def test_noise_spectrum_is_thermal_noise_of_one_kohm():
    vectors = read_wrdata(CASES / "noise.txt")
    assert list(vectors) == ["frequency", "onoise_spectrum"]
    boltzmann, kelvin = 1.380649e-23, 300.15
    assert vectors["onoise_spectrum"][0] == pytest.approx(np.sqrt(4 * boltzmann * kelvin * 1e3), rel=1e-3)


# REJECTED FILES
@pytest.mark.parametrize("case, message", [
    ("empty.txt", "empty file"),
    ("header_only.txt", "no data"),
    ("garbled.txt", r"garbled.txt:3: '1.8O000000e\+00' is not a number"),
    ("mismatch.txt", "mismatch.txt:3: 2 cells under a header of 3 names"),
    ("nan.txt", "nan.txt:3: nan"),
    ("backwards.txt", "backwards.txt:4: time does not increase"),
    ("no_header.txt", "no header of vector names"),
    ("repeated_scale.txt", "frequency appears twice"),
])
def test_bad_file_raises(case, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / case)


def test_missing_file_raises():
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(CASES / "absent.txt")


def test_measurement_error_is_a_value_error():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "empty.txt")


@pytest.mark.parametrize("cell", ["inf", "-nan", "1e999", "0x10", "1_000"])
def test_other_bad_cells_raise(tmp_path, cell):
    path = tmp_path / "bad.txt"
    path.write_text(f" time  v(a)\n 0  0\n 1e-9  {cell}\n")
    with pytest.raises(MeasurementError, match="bad.txt:3"):
        read_wrdata(path)


def test_repeated_time_raises(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text(" time  v(a)\n 0  0\n 1e-9  1\n 1e-9  2\n")
    with pytest.raises(MeasurementError, match="repeated.txt:4: time does not increase"):
        read_wrdata(path)


def test_vector_written_twice_in_a_transient_raises(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(" time  v(a)  v(a)\n 0  0  0\n 1e-9  1  1\n")
    with pytest.raises(MeasurementError, match="written twice"):
        read_wrdata(path)
