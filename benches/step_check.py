"""Compare the bit decisions of two incremental runs, bit by bit."""

import sys
from pathlib import Path


def read_bits(folder):
    """The window's bits of one incremental run's folder."""
    path = Path(folder) / "bits.txt"
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    text = path.read_text().strip()
    if not text or set(text) - {"0", "1"}:
        raise SystemExit(f"{path}: not a line of bits")
    print(f"read {len(text)} bits from {path}")
    return text


def main(bench, fine):
    # Read both runs
    coarse_bits = read_bits(bench)
    fine_bits = read_bits(fine)
    if len(coarse_bits) != len(fine_bits):
        raise SystemExit(f"the runs hold {len(coarse_bits)} and {len(fine_bits)} bits")

    # Compare every bit
    differ = [index for index, (a, b) in enumerate(zip(coarse_bits, fine_bits)) if a != b]
    print(f"bits compared: {len(coarse_bits)}")
    print(f"bits that differ: {len(differ)}" + (f", first at bit {differ[0]}" if differ else ""))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: step_check.py BENCH_RUN_FOLDER FINE_RUN_FOLDER (each holding bits.txt)")
    main(*sys.argv[1:])
