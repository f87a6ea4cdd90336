"""SNDR of the transient bitstream, with its PSD plot."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ctsdm import DECISION_WINDOW, crossings, latch_changes, plot_psd, read_wrdata, sndr  # noqa: E402

SAMPLE_RATE = 512e3
BAND = 4e3
TONE = 1e3
RECORD = 2048


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Read the bit decisions at the rising clock edges
    print(f"reading {run / 'bits.txt'}")
    waveforms = read_wrdata(run / "bits.txt")
    levels = waveforms.values[:, 0]
    if levels.size < RECORD:
        raise ValueError(f"{levels.size} decisions found where {RECORD} are needed")
    bits = (levels[:RECORD] > vdd / 2) * 2.0 - 1.0

    # Measure in band
    result = sndr(bits, SAMPLE_RATE, BAND, tone=TONE, window_name="hann")
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"signal_dbfs = {result.signal_dbfs:.2f}")
    print(f"ones_fraction = {(bits > 0).mean():.4f}")

    # Count latch changes outside the decision windows
    print(f"reading {run / 'latch.txt'}")
    latch = read_wrdata(run / "latch.txt")
    # The record starts just after a strobe, so changes are judged from the first edge in it.
    first_edge = crossings(latch.time, latch.column(1), vdd / 2, "rising")[:1]
    if first_edge.size == 0:
        raise ValueError(f"{run / 'latch.txt'}: the clock has no rising edge in the record")
    count = latch_changes(latch.time, latch.column(0), latch.column(1), vdd, DECISION_WINDOW, start=first_edge[0])
    print(f"latch_changes = {count}")

    # Plot the spectrum
    corner = os.environ.get("SIGNOFF_CORNER", "")
    plot_psd(run / "psd.png", bits, SAMPLE_RATE, band=BAND, window_name="hann",
             title=f"Transistor-level bitstream, -5 dBFS 1 kHz, {RECORD} periods, {corner}")
    print(f"wrote {run / 'psd.png'}")


if __name__ == "__main__":
    main()
