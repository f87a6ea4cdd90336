"""Spectrum and SNDR of a modulator bitstream."""

from dataclasses import dataclass

import numpy as np

# Window shapes and the bins that their main lobe covers on each side
WINDOWS = {
    "hann": ([0.5, 0.5], 2),
    "blackman-harris": ([0.35875, 0.48829, 0.14128, 0.01168], 4),
}

# A +/-1 stream has its full scale at a sine of amplitude 1
FULL_SCALE_POWER = 0.5


@dataclass
class SndrResult:
    sndr_db: float
    signal_dbfs: float
    signal_power: float
    noise_power: float
    tone_bin: int
    band_bin: int


def window(name, length):
    """Return a periodic window of the given length."""
    if name not in WINDOWS:
        raise ValueError(f"unknown window {name!r}, choose one of {sorted(WINDOWS)}")
    coefficients, _ = WINDOWS[name]
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(coefficients))


def power_spectrum(samples, window_name="hann"):
    """One-sided power per bin, in full-scale units squared.

    The scale makes the bins of white noise add up to its variance and the
    bins of a tone's main lobe add up to its power.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise ValueError(f"too few samples ({samples.size}) for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the samples hold values that are not finite")
    weights = window(window_name, samples.size)
    spectrum = np.fft.rfft(samples * weights)
    power = np.abs(spectrum) ** 2 / (samples.size * np.sum(weights**2))
    power[1:] *= 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    return power


def hidden_noise_filled(power, dc_bins, low, high, band_bin, span):
    """In-band bins 1 to band_bin, with the DC bins and the lobe from low to high
    replaced by the mean of up to `span` counted bins on each side."""
    bins = np.arange(band_bin + 1)
    counted = (bins >= dc_bins) & ((bins < low) | (bins > high))
    if not counted.any():
        raise ValueError(f"no in-band bin is left for the noise between bin {dc_bins} and bin {band_bin}")
    counted_bins = bins[counted]
    filled = power[:band_bin + 1].copy()
    for hidden in bins[1:][~counted[1:]]:
        below = counted_bins[counted_bins < hidden][-span:]
        above = counted_bins[counted_bins > hidden][:span]
        filled[hidden] = power[np.concatenate([below, above])].mean()
    return filled[1:]


def sndr(samples, sample_rate, band, tone=None, window_name="hann", dc_bins=None):
    """SNDR in a band from DC to `band` Hz.

    The signal is the main lobe around the tone. When no tone frequency is
    given, the largest in-band bin above the DC bins is taken. The lowest
    `dc_bins` bins (by default the window's main lobe) are left out of the
    signal, and everything else in band counts as noise and distortion.

    The noise stands for every in-band bin from 1 to the band edge. Bins that
    the DC and the tone's lobe hide get the mean of the nearest counted bins
    on either side, so white noise reads its level in a short record, and a
    shaped noise is read a little high near DC.
    """
    power = power_spectrum(samples, window_name)
    length = len(samples)
    lobe = WINDOWS[window_name][1]
    dc_bins = lobe if dc_bins is None else dc_bins
    band_bin = int(np.floor(band * length / sample_rate))
    if band <= 0 or band_bin >= power.size:
        raise ValueError(f"band {band} Hz does not fit below half the sample rate {sample_rate / 2} Hz")

    # Locate the tone
    if tone is None:
        tone_bin = dc_bins + int(np.argmax(power[dc_bins:band_bin + 1]))
    elif 0 < tone <= band:
        tone_bin = int(round(tone * length / sample_rate))
    else:
        raise ValueError(f"tone {tone} Hz lies outside the band 0 to {band} Hz")
    low, high = tone_bin - lobe, tone_bin + lobe
    if low < dc_bins or high > band_bin:
        raise ValueError(
            f"the tone at bin {tone_bin} with its main lobe (bins {low} to {high}) does not fit "
            f"between the DC bins (0 to {dc_bins - 1}) and the band edge (bin {band_bin})")

    # Split signal from noise
    signal_power = power[low:high + 1].sum()
    noise_power = hidden_noise_filled(power, dc_bins, low, high, band_bin, lobe + 1).sum()
    if noise_power <= 0:
        raise ValueError("no noise was found in band, so the SNDR is unbounded")
    return SndrResult(
        sndr_db=10 * np.log10(signal_power / noise_power),
        signal_dbfs=10 * np.log10(signal_power / FULL_SCALE_POWER),
        signal_power=signal_power,
        noise_power=noise_power,
        tone_bin=tone_bin,
        band_bin=band_bin,
    )


def plot_psd(path, samples, sample_rate, band=None, window_name="hann", title=None):
    """Write the spectrum as a PNG, in dBFS per bin on a log frequency axis."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    power = power_spectrum(samples, window_name)
    frequency = np.arange(power.size) * sample_rate / len(samples)
    level = 10 * np.log10(np.maximum(power, 1e-30) / FULL_SCALE_POWER)

    figure, axes = pyplot.subplots(figsize=(8, 4.5))
    axes.semilogx(frequency[1:], level[1:], linewidth=0.8)
    if band is not None:
        axes.axvline(band, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(f"Power (dBFS per bin, {window_name} window)")
    axes.set_ylim(max(level[1:].min(), -180) - 5, 5)
    axes.grid(True, which="both", linewidth=0.3)
    if title:
        axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path
