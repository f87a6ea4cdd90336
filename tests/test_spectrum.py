"""Tests of the spectrum and SNDR measurement."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ctsdm import plot_psd, power_spectrum, sndr  # noqa: E402

SAMPLE_RATE = 512e3
BAND = 4e3
LENGTH = 4096
TONE = 1e3
MINUS_5_DBFS = 10 ** (-5 / 20)


def sine(amplitude, frequency, length=LENGTH):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(length) / SAMPLE_RATE)


def second_order_modulator(samples):
    """Single-bit loop with two delaying integrators and NTF (1 - z^-1)^2."""
    first, second = 0.0, 0.0
    bits = np.empty_like(samples)
    for index, value in enumerate(samples):
        bit = 1.0 if second >= 0 else -1.0
        bits[index] = bit
        first += value - bit
        second += first - bit
    return bits


def error_feedback_modulator(samples, levels):
    """Multi-level loop with NTF (1 - z^-1)^2, whose error is close to white."""
    step = 2 / (levels - 1)
    error_1, error_2 = 0.0, 0.0
    output = np.empty_like(samples)
    for index, value in enumerate(samples):
        target = value - 2 * error_1 + error_2
        level = np.clip(np.round((target + 1) / step) * step - 1, -1, 1)
        output[index] = level
        error_1, error_2 = level - target, error_1
    return output


def first_order_modulator(samples):
    integral = 0.0
    bits = np.empty_like(samples)
    for index, value in enumerate(samples):
        bit = 1.0 if integral >= 0 else -1.0
        bits[index] = bit
        integral += value - bit
    return bits


@pytest.mark.parametrize("window_name", ["hann", "blackman-harris"])
def test_sine_level_in_dbfs(window_name):
    print(f"checking a -5 dBFS sine with the {window_name} window")
    samples = sine(MINUS_5_DBFS, TONE) + sine(1e-4, 3 * TONE)
    result = sndr(samples, SAMPLE_RATE, BAND, TONE, window_name)
    assert result.tone_bin == 8
    assert result.band_bin == 32
    assert result.signal_dbfs == pytest.approx(-5.0, abs=0.01)


def test_noise_bins_add_up_to_variance():
    print("checking the scale of white noise")
    generator = np.random.default_rng(7)
    noise = generator.normal(0.0, 0.1, 1 << 16)
    assert power_spectrum(noise).sum() == pytest.approx(np.var(noise), rel=0.02)


def test_sndr_of_known_tones():
    print("checking SNDR against a third harmonic 60 dB down")
    samples = (0.2 + sine(0.5, TONE) + sine(0.5e-3, 3 * TONE)
               + sine(0.3, 20 * TONE) + sine(0.1, 100 * TONE))
    result = sndr(samples, SAMPLE_RATE, BAND, TONE)
    assert result.sndr_db == pytest.approx(60.0, abs=0.05)
    assert result.signal_dbfs == pytest.approx(20 * np.log10(0.5), abs=0.01)

    print("checking that twice the harmonic costs 6 dB")
    doubled = samples + sine(0.5e-3, 3 * TONE)
    assert sndr(doubled, SAMPLE_RATE, BAND, TONE).sndr_db == pytest.approx(54.0, abs=0.05)


@pytest.mark.parametrize("larger, smaller", [(TONE, 3 * TONE), (3 * TONE, TONE)])
def test_found_tone_is_the_larger_one(larger, smaller):
    print(f"finding the tone at {larger:g} Hz next to one at {smaller:g} Hz")
    samples = sine(0.5, larger) + sine(0.05, smaller)
    result = sndr(samples, SAMPLE_RATE, BAND)
    assert result.tone_bin == round(larger * LENGTH / SAMPLE_RATE)
    assert result.sndr_db == pytest.approx(20.0, abs=0.01)


def test_shaped_noise_matches_theory():
    print("running a 16-level second-order loop against linear theory")
    length = 16384
    levels = 16
    output = error_feedback_modulator(sine(MINUS_5_DBFS, TONE, length), levels)
    result = sndr(output, SAMPLE_RATE, BAND, TONE)

    # Sum the shaped error over the bins that count as noise
    variance = (2 / (levels - 1)) ** 2 / 12
    frequency = 2 * np.pi * np.arange(length // 2 + 1) / length
    shaped = variance * 2 / length * (2 * np.sin(frequency / 2)) ** 4
    expected = 10 * np.log10(result.signal_power / shaped[1:result.band_bin + 1].sum())
    print(f"SQNR {result.sndr_db:.2f} dB, theory {expected:.2f} dB")
    assert result.sndr_db == pytest.approx(expected, abs=1.0)


def test_white_noise_level_in_short_records():
    print("reading white noise of known level in 200 records of 2048 periods")
    length = 2048
    sigma = 1e-3
    generator = np.random.default_rng(11)
    expected = sigma**2 * BAND / (SAMPLE_RATE / 2)
    readings = []
    for _ in range(200):
        samples = sine(MINUS_5_DBFS, TONE, length) + generator.normal(0.0, sigma, length)
        readings.append(sndr(samples, SAMPLE_RATE, BAND, TONE).noise_power)
    error_db = 10 * np.log10(np.mean(readings) / expected)
    print(f"in-band noise {error_db:+.2f} dB from its known level")
    assert abs(error_db) < 0.5


def test_ideal_second_order_modulator():
    print("running an ideal single-bit second-order modulator at -5 dBFS")
    bits = second_order_modulator(sine(MINUS_5_DBFS, TONE))
    assert set(np.unique(bits)) == {-1.0, 1.0}
    result = sndr(bits, SAMPLE_RATE, BAND, TONE)
    print(f"SQNR {result.sndr_db:.1f} dB at {result.signal_dbfs:.2f} dBFS")
    assert result.signal_dbfs == pytest.approx(-5.0, abs=0.1)

    # A single-bit quantizer sets its own gain, so only a range is known
    assert 63 < result.sndr_db < 85

    print("checking that a first-order loop reads at least 20 dB worse")
    first_order = sndr(first_order_modulator(sine(MINUS_5_DBFS, TONE)), SAMPLE_RATE, BAND, TONE)
    assert first_order.sndr_db < result.sndr_db - 20


def test_inverted_stream_keeps_its_level():
    print("checking that the sign of the stream does not change the figures")
    bits = second_order_modulator(sine(MINUS_5_DBFS, TONE))
    upright = sndr(bits, SAMPLE_RATE, BAND, TONE)
    inverted = sndr(-bits, SAMPLE_RATE, BAND, TONE)
    assert inverted.sndr_db == pytest.approx(upright.sndr_db)
    assert inverted.signal_dbfs == pytest.approx(upright.signal_dbfs)


@pytest.mark.parametrize("tone", [0.0, 5e3, -1e3, 300e3])
def test_tone_outside_band_fails(tone):
    print(f"expecting a tone at {tone:g} Hz to be refused")
    with pytest.raises(ValueError, match="outside the band"):
        sndr(sine(0.5, TONE), SAMPLE_RATE, BAND, tone)


def test_tone_on_dc_bins_fails():
    print("expecting a tone whose main lobe meets the DC bins to be refused")
    with pytest.raises(ValueError, match="does not fit"):
        sndr(sine(0.5, TONE, 2048), SAMPLE_RATE, BAND, TONE, "blackman-harris")


@pytest.mark.parametrize("samples, message", [
    (np.ones(8), "too few samples"),
    (np.array([0.0] * 100 + [np.nan] * 4), "not finite"),
])
def test_bad_samples_fail(samples, message):
    print(f"expecting '{message}'")
    with pytest.raises(ValueError, match=message):
        sndr(samples, SAMPLE_RATE, BAND, TONE)


def test_unknown_window_fails():
    with pytest.raises(ValueError, match="unknown window"):
        sndr(sine(0.5, TONE), SAMPLE_RATE, BAND, TONE, "kaiser")


def test_plot_writes_png(tmp_path):
    print("writing a PSD plot")
    bits = second_order_modulator(sine(MINUS_5_DBFS, TONE))
    path = plot_psd(tmp_path / "psd.png", bits, SAMPLE_RATE, BAND, title="ideal loop")
    assert Path(path).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
