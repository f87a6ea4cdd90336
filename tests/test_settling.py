"""Tests of the settling measurement."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ctsdm import settling_time, window_means  # noqa: E402

PERIOD = 1 / 512e3


def exponential(tau, step=10e-9, stop=60e-6, start=10e-6, height=0.1):
    time = np.arange(0, stop, step)
    value = np.where(time < start, height, height * np.exp(-(time - start) / tau))
    return time, value


def test_window_means_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 2.0])
    assert window_means(time, value, [0.0, 0.5], 1.0) == pytest.approx([0.5, 1.0])


def test_exponential_settles_at_its_known_time():
    # 0.1 decays to 0.01 after tau ln 10; the figure adds at most one period
    tau = 2e-6
    time, value = exponential(tau)
    settled = settling_time(time, value, 0.0, 0.01, 10e-6, 60e-6, PERIOD)
    expected = tau * np.log(10)
    assert expected < settled < expected + PERIOD


def test_twice_the_time_constant_doubles_the_figure():
    first = settling_time(*exponential(2e-6), 0.0, 0.01, 10e-6, 60e-6, PERIOD)
    second = settling_time(*exponential(4e-6), 0.0, 0.01, 10e-6, 60e-6, PERIOD)
    assert 1.6 < second / first < 2.4


def test_ripple_of_one_period_averages_out():
    # A square ripple far beyond the band, zero mean over each period
    time = np.arange(0, 40e-6, 5e-9)
    ripple = 0.05 * np.sign(np.sin(2 * np.pi * time / PERIOD))
    assert settling_time(time, 0.6 + ripple, 0.6, 0.01, 5e-6, 40e-6, PERIOD) == pytest.approx(0.0, abs=PERIOD / 4)


def test_offset_final_value_fails():
    # Settles, but 25 mV away from the target: a wrong final state
    time, value = exponential(1e-6)
    with pytest.raises(ValueError, match="outside the band"):
        settling_time(time, value + 0.025, 0.0, 0.01, 10e-6, 60e-6, PERIOD)


def test_sign_of_the_error_does_not_matter():
    time, value = exponential(2e-6)
    above = settling_time(time, value, 0.0, 0.01, 10e-6, 60e-6, PERIOD)
    below = settling_time(time, -value, 0.0, 0.01, 10e-6, 60e-6, PERIOD)
    assert above == pytest.approx(below)


def test_windows_outside_the_record_fail():
    time, value = exponential(2e-6)
    with pytest.raises(ValueError, match="inside the record"):
        window_means(time, value, [55e-6], 10e-6)


def test_span_shorter_than_a_period_fails():
    time, value = exponential(2e-6)
    with pytest.raises(ValueError, match="shorter than one period"):
        settling_time(time, value, 0.0, 0.01, 10e-6, 11e-6, PERIOD)
