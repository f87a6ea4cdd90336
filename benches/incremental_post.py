"""Result and error of the incremental conversion."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ctsdm import crossings, read_wrdata, sample_bits  # noqa: E402

PERIOD = 1 / 512e3
LENGTH = 256
INPUT_FS = 0.2
WIDTH = 18

def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {run / 'result.txt'}")
    waveforms = read_wrdata(run / "result.txt")
    time = waveforms.time
    valid = waveforms.column(0)
    bus = [waveforms.column(index) for index in range(1, 1 + WIDTH)]
    rst = waveforms.column(1 + WIDTH)

    # Check the window from the rst edges
    falls = crossings(time, rst, vdd / 2, "falling")
    rises = crossings(time, rst, vdd / 2, "rising")
    rises = rises[rises > falls[0]] if falls.size else rises
    if falls.size != 1 or rises.size < 1:
        raise ValueError(f"expected one conversion window, found {falls.size} rst falls")
    print(f"window_periods = {(rises[0] - falls[0]) / PERIOD:.3f}")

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
