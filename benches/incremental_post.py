"""Result and error of the incremental conversion."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ctsdm import DECISION_WINDOW, crossings, latch_changes, read_wrdata, sample_bits  # noqa: E402

PERIOD = 1 / 512e3
LENGTH = 256
INPUT_FS = 0.2
WIDTH = 18

# pd falls at 10 us in the deck; latch changes from then on are judged
PD_RELEASE = 10e-6

def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {run / 'result.txt'}")
    waveforms = read_wrdata(run / "result.txt")
    time = waveforms.time
    valid = waveforms.column(0)
    bus = [waveforms.column(index) for index in range(1, 1 + WIDTH)]
    rst = waveforms.column(1 + WIDTH)
    clock = waveforms.column(2 + WIDTH)
    bit = waveforms.column(3 + WIDTH)

    # Check the window from the rst edges
    falls = crossings(time, rst, vdd / 2, "falling")
    rises = crossings(time, rst, vdd / 2, "rising")
    rises = rises[rises > falls[0]] if falls.size else rises
    if falls.size != 1 or rises.size < 1:
        raise ValueError(f"expected one conversion window, found {falls.size} rst falls")
    print(f"window_periods = {(rises[0] - falls[0]) / PERIOD:.3f}")

    # Write the window's bits, sampled at the rising edges, for the step check
    edges = crossings(time, clock, vdd / 2, "rising")
    edges = edges[(edges > falls[0]) & (edges < rises[0])]
    bits = sample_bits(time, bit, edges, vdd)
    (run / "bits.txt").write_text("".join("1" if value > 0 else "0" for value in bits) + "\n")
    print(f"wrote {bits.size} bits to {run / 'bits.txt'}")

    # Count latch changes outside the decision windows
    print(f"reading {run / 'latch.txt'}")
    latch = read_wrdata(run / "latch.txt")
    count = latch_changes(latch.time, latch.column(0), latch.column(1), vdd, DECISION_WINDOW, start=PD_RELEASE)
    print(f"latch_changes = {count}")

    # Read the result half a period after valid rises
    starts = crossings(time, valid, vdd / 2, "rising")
    if starts.size != 1:
        raise ValueError(f"expected one valid pulse, found {starts.size}")
    levels = [sample_bits(time, line, [starts[0] + PERIOD / 2], vdd)[0] > 0 for line in bus]
    code = sum(1 << (WIDTH - 1 - index) for index, high in enumerate(levels) if high)
    if levels[0]:
        code -= 1 << WIDTH

    # Normalise by N squared
    result = code / LENGTH**2
    error = 100 * (result - INPUT_FS)
    print(f"code = {code}")
    print(f"result_fs = {result:.6f}")
    print(f"signed_error_pct_fs = {error:.4f}")
    print(f"error_pct_fs = {abs(error):.4f}")

if __name__ == "__main__":
    main()
