"""Wake-up time from the two power-down cases."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ctsdm import read_wrdata, settling_time  # noqa: E402

PERIOD = 1 / 512e3
BIAS_BAND = 0.02
CM_BAND = 0.01

# pd falls at these instants of the deck, and each case is judged until its stop
CASES = {"ramp": (30e-6, 80e-6), "running": (130e-6, 170e-6)}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {run / 'wake.txt'}")
    waveforms = read_wrdata(run / "wake.txt")
    time = waveforms.time
    current, reference, cm1, cm2 = (waveforms.column(index) for index in range(4))
    print(f"analog_reference_ua = {1e6 * reference[0]:.4f}")

    unsettled = []
    for case, (start, stop) in CASES.items():
        try:
            bias = settling_time(time, current / reference, 1.0, BIAS_BAND, start, stop, PERIOD)
            common = max(settling_time(time, cm, 0.0, CM_BAND, start, stop, PERIOD) for cm in (cm1, cm2))
        except ValueError as error:
            print(f"{case} case has not settled: {error}")
            unsettled.append(case)
            continue
        print(f"{case}_bias_us = {1e6 * bias:.3f}")
        print(f"{case}_cm_us = {1e6 * common:.3f}")
        print(f"wake_us = {1e6 * max(bias, common):.3f}")
    if unsettled:
        sys.exit(f"not settled: {', '.join(unsettled)}")


if __name__ == "__main__":
    main()
