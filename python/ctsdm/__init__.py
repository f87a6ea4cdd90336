"""Measurement code of the continuous-time sigma-delta modulator."""

from .bitstream import (DECISION_WINDOW, Waveforms, crossings, decisions, latch_changes, mean_absolute_current,
                        mean_current, read_wrdata, sample_bits)
from .settling import settling_time, window_means
from .spectrum import SndrResult, plot_psd, power_spectrum, sndr, window
from .transfer import Transfer, incremental_code, ota_transfer

__all__ = [
    "DECISION_WINDOW",
    "SndrResult",
    "Transfer",
    "Waveforms",
    "crossings",
    "decisions",
    "incremental_code",
    "latch_changes",
    "mean_absolute_current",
    "mean_current",
    "ota_transfer",
    "plot_psd",
    "power_spectrum",
    "read_wrdata",
    "sample_bits",
    "settling_time",
    "sndr",
    "window",
    "window_means",
]
