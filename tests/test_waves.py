"""Waveform measurements on signals with known answers"""

import numpy as np
import pytest

from apposite_peak import waves


def test_crossings_find_each_edge():
    time = np.linspace(0, 3.5e-9, 3501)
    square = np.where((time % 2e-9) < 1e-9, 0.0, 1.8)
    print("finding edges of a 500 MHz square wave")
    assert waves.crossings(time, square, 0.9, "rise") == pytest.approx([1e-9, 3e-9], abs=2e-12)
    assert waves.crossings(time, square, 0.9, "fall") == pytest.approx([2e-9], abs=2e-12)


def test_crossing_interpolates_a_ramp():
    time = np.array([0.0, 1e-9, 2e-9])
    ramp = np.array([0.0, 0.0, 1.8])
    assert waves.first_crossing(time, ramp, 0.45, "rise", 0, 2e-9) == pytest.approx(1.25e-9)


def test_first_crossing_outside_window_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(waves.WaveError, match="no fall"):
        waves.first_crossing(time, time * 1e9, 0.5, "fall", 0, 1e-9)


def test_bad_edge_name_fails():
    with pytest.raises(waves.WaveError, match="edge"):
        waves.crossings([0, 1], [0, 1], 0.5, "up")


def test_peak_of_damped_ring():
    time = np.arange(0, 20e-9, 0.1e-9)
    f, tau = 50e6, 10e-9
    ring = np.exp(-time / tau) * np.sin(2 * np.pi * f * time)
    expected = np.arctan(2 * np.pi * f * tau) / (2 * np.pi * f)
    when, value = waves.peak(time, ring, 0, 10e-9)
    print(f"ring peak at {when * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert when == pytest.approx(expected, abs=20e-12)
    assert value == pytest.approx(np.exp(-expected / tau) * np.sin(2 * np.pi * f * expected), rel=1e-3)


def test_peak_takes_the_larger_of_two_in_either_order():
    time = np.arange(0, 10.0, 1.0)
    low_first = np.array([0, 1, 3, 1, 0, 1, 5, 1, 0, 0], float)
    high_first = np.array([0, 1, 5, 1, 0, 1, 3, 1, 0, 0], float)
    assert waves.peak(time, low_first, 0, 9) == pytest.approx((6.0, 5.0))
    assert waves.peak(time, high_first, 0, 9) == pytest.approx((2.0, 5.0))


def test_average_of_a_pulse_train():
    time = np.linspace(0, 8e-6, 80001)
    pulse = np.where((time % 1e-6) < 0.25e-6, 4.0, 0.0)
    assert waves.average(time, pulse, 0, 8e-6) == pytest.approx(1.0, rel=2e-3)


def test_average_of_empty_window_fails():
    with pytest.raises(waves.WaveError, match="empty"):
        waves.average([0, 1], [0, 1], 1, 1)


def test_value_outside_trace_fails():
    with pytest.raises(waves.WaveError, match="outside"):
        waves.value_at([0, 1], [0, 1], 2)


def write(path, text):
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    path = write(tmp_path / "t.txt", " time v(a) i(vw)\n 0 1 2\n 1e-9 3 4\n")
    table = waves.read_table(path, ["v(a)", "i(vw)"])
    assert table["time"] == pytest.approx([0, 1e-9])
    assert table["i(vw)"] == pytest.approx([2, 4])


def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="no such"):
        waves.read_table(tmp_path / "absent.txt", ["v(a)"])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "t.txt", " time v(a)\n 0 1\n 1 2\n")
    with pytest.raises(waves.WaveError, match="no column v\\(b\\)"):
        waves.read_table(path, ["v(b)"])


def test_garbled_number_fails(tmp_path):
    path = write(tmp_path / "t.txt", " time v(a)\n 0 1\n 1 x2\n")
    with pytest.raises(waves.WaveError, match="unreadable"):
        waves.read_table(path, ["v(a)"])


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "t.txt", " time v(a)\n 0 1\n 1\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path, ["v(a)"])


def test_empty_table_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="empty"):
        waves.read_table(write(tmp_path / "t.txt", ""), ["v(a)"])


def test_nan_fails(tmp_path):
    path = write(tmp_path / "t.txt", " time v(a)\n 0 1\n 1 nan\n")
    with pytest.raises(waves.WaveError, match="finite"):
        waves.read_table(path, ["v(a)"])
