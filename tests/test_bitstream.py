"""Tests of the wrdata reader, bit decisions and current averages."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ctsdm import (crossings, decisions, latch_changes, mean_absolute_current, mean_current,  # noqa: E402
                   read_wrdata, sample_bits)

CASES = Path(__file__).resolve().parent / "cases"
# Generated file: written by ngspice -b clocked_bits.sp in tests/cases, and committed with it
CLOCKED_BITS = CASES / "clocked_bits.txt"
PATTERN = [1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1]
VDD = 1.8
PERIOD = 1.953125e-6
FIRST_EDGE = 1e-6 + 2.5e-9


def as_signs(bits):
    return [1 if bit else -1 for bit in bits]


def write_rows(path, rows, header=None):
    lines = [" ".join(header)] if header else []
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_ngspice_pairs_with_names():
    print("reading the ngspice file of tests/cases")
    waveforms = read_wrdata(CLOCKED_BITS)
    assert waveforms.names == ["v(clk)", "v(bit)", "i(vbit)"]
    assert waveforms.values.shape == (waveforms.time.size, 3)
    assert waveforms.time[0] == 0.0
    assert waveforms.time[-1] == pytest.approx(35e-6)


def test_rising_edges_read_the_pattern():
    print("sampling the bit on the rising clock edges after 2 us")
    instants, bits = decisions(CLOCKED_BITS, "v(bit)", "v(clk)", VDD, start=2e-6, count=16)
    assert instants == pytest.approx(FIRST_EDGE + PERIOD * np.arange(1, 17), abs=3e-9)
    assert list(bits) == as_signs(PATTERN)


def test_falling_edges_sample_late():
    print("sampling the same bit on falling edges, half a period late")
    instants, bits = decisions(CLOCKED_BITS, "v(bit)", "v(clk)", VDD, edge="falling", start=2e-6, count=16)
    assert instants == pytest.approx(FIRST_EDGE + PERIOD * np.arange(1, 17) + PERIOD / 2, abs=3e-9)


def test_sampling_on_the_changing_edge_goes_wrong():
    print("sampling a bit that steps exactly on the falling clock edges")
    falling = FIRST_EDGE + PERIOD / 2 + PERIOD * np.arange(16)
    time = np.sort(np.concatenate([[0.0], falling, falling + 1e-12, [falling[-1] + PERIOD]]))
    bit = np.zeros_like(time)
    for index, edge in enumerate(falling):
        bit[time > edge] = VDD * PATTERN[index]
    rising = falling + PERIOD / 2
    assert list(sample_bits(time, bit, rising, VDD)) == as_signs(PATTERN)
    assert list(sample_bits(time, bit, falling, VDD)) == as_signs([0] + PATTERN[:-1])


def test_clock_edges_are_where_the_source_puts_them():
    print("checking the edge instants of the clock")
    waveforms = read_wrdata(CLOCKED_BITS)
    rising = crossings(waveforms.time, waveforms.column("v(clk)"), VDD / 2, "rising")
    falling = crossings(waveforms.time, waveforms.column("v(clk)"), VDD / 2, "falling")

    # Allow half an edge, because ngspice can step over the end of a ramp
    assert rising[0] == pytest.approx(FIRST_EDGE, abs=3e-9)
    assert np.diff(rising) == pytest.approx(PERIOD, abs=3e-9)
    assert falling[0] - rising[0] == pytest.approx(PERIOD / 2, abs=3e-9)


def test_other_layouts_read_the_same(tmp_path):
    print("reading the same data with one time column and without names")
    waveforms = read_wrdata(CLOCKED_BITS)
    rows = np.column_stack([waveforms.time, waveforms.values])
    single = write_rows(tmp_path / "single.txt", rows, ["time", "v(clk)", "v(bit)", "i(vbit)"])
    bare = write_rows(tmp_path / "bare.txt", rows)
    for path in (single, bare):
        other = read_wrdata(path)
        assert np.array_equal(other.values, waveforms.values)
        _, bits = decisions(path, 1, 0, VDD, start=2e-6, count=16)
        assert list(bits) == as_signs(PATTERN)


def test_sampling_threshold_is_half_vdd():
    print("deciding levels just either side of vdd/2")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.91, 0.89, 0.0, 1.8])
    assert list(sample_bits(time, value, [0.0, 1.0, 2.0, 3.0], VDD)) == [1, -1, -1, 1]
    assert list(sample_bits(time, value, [0.0, 1.0], 1.7)) == [1, 1]


def test_mean_supply_current_of_the_bit_source():
    print("averaging the current of the bit source over uneven time steps")
    waveforms = read_wrdata(CLOCKED_BITS)
    current = waveforms.column("i(vbit)")

    # Add the areas of the high pulses of the source, each edge taking 5 ns
    edges = [1e-6 + PERIOD / 2 + 5.5e-9 + index * PERIOD for index in range(16)]
    level, rises = 0, []
    for index, bit in enumerate(PATTERN):
        if bit != level:
            rises.append(edges[index])
            level = bit
    stop = 35e-6
    high_time = sum(fall - rise for rise, fall in zip(rises[0::2], rises[1::2]))
    high_time += stop - rises[-1] - 2.5e-9
    expected = -VDD * high_time / 10e3 / stop

    assert mean_current(waveforms.time, current) == pytest.approx(expected, rel=1e-4)
    assert mean_absolute_current(waveforms.time, current) == pytest.approx(-expected, rel=1e-4)
    assert np.mean(current) != pytest.approx(expected, rel=1e-2)


@pytest.mark.parametrize("sign", [1, -1])
def test_mean_and_absolute_mean_across_zero(sign):
    print(f"integrating a current that crosses zero, sign {sign}")
    time = np.array([0.0, 1.0, 3.0, 4.0])
    current = sign * np.array([-1.0, 1.0, 1.0, -1.0])
    assert mean_current(time, current) == pytest.approx(sign * 0.5)
    assert mean_absolute_current(time, current) == pytest.approx(0.75)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   \n\n", "empty"),
    (" time v(a)\n", "header but no data"),
    (" 0.0 1.0\n 1.0 garbage\n", "line 2 is not a row of numbers"),
    (" 0.0 1.0\n 1.0 1.0 2.0\n", "different numbers of columns"),
    (" 0.0\n 1.0\n", "at least one signal"),
    (" 1.0 0.0\n 0.5 1.0\n", "time does not increase"),
    (" 0.0 nan\n 1.0 1.0\n", "not finite"),
    (" time v(a) v(b)\n 0.0 1.0\n 1.0 1.0\n", "header names 3 columns"),
])
def test_bad_files_fail(tmp_path, text, message):
    print(f"expecting '{message}'")
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such wrdata file"):
        read_wrdata(tmp_path / "absent.txt")


def test_unknown_signal_fails():
    with pytest.raises(ValueError, match="no signal named"):
        decisions(CLOCKED_BITS, "v(out)", "v(clk)", VDD)


def test_too_few_edges_fail():
    print("asking for more clock edges than the record holds")
    with pytest.raises(ValueError, match="clock edges found where 40 are needed"):
        decisions(CLOCKED_BITS, "v(bit)", "v(clk)", VDD, count=40)


def test_instants_outside_record_fail():
    with pytest.raises(ValueError, match="outside the record"):
        sample_bits([0.0, 1.0], [0.0, 1.8], [0.5, 1.5], VDD)


@pytest.mark.parametrize("time, current", [([0.0], [1.0]), ([1.0, 1.0], [1.0, 2.0])])
def test_too_few_samples_fail(time, current):
    with pytest.raises(ValueError, match="too few samples"):
        mean_current(time, current)
    with pytest.raises(ValueError, match="too few samples"):
        mean_absolute_current(time, current)


def clocked_latch(change_delays, periods=8, step=0.1e-9):
    """A 50 % clock rising at half periods, and a latch that toggles at the given delays after
    its rising edges (None: no change)."""
    time = np.arange(0, periods * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, 0.0, VDD)
    latch = np.zeros_like(time)
    level = 0.0
    changes = sorted((edge + 0.5) * PERIOD + delay for edge, delay in enumerate(change_delays) if delay is not None)
    for instant in changes:
        level = VDD - level
        latch[time >= instant] = level
    return time, latch, clock


def test_latch_changes_inside_windows_count_zero():
    print("latch toggling 5 ns after four rising edges")
    time, latch, clock = clocked_latch([5e-9, None, 5e-9, 5e-9, None, 5e-9])
    assert latch_changes(time, latch, clock, VDD, 100e-9) == 0


def test_latch_change_late_in_period_counts():
    print("one change 300 ns after its edge, two in their windows")
    time, latch, clock = clocked_latch([5e-9, 300e-9, None, 5e-9])
    assert latch_changes(time, latch, clock, VDD, 100e-9) == 1
    assert latch_changes(time, latch, clock, VDD, 400e-9) == 0


def test_latch_change_before_first_edge_counts_unless_skipped():
    print("a change before the first rising edge")
    time, latch, clock = clocked_latch([5e-9, 5e-9])
    latch = np.where(time >= 0.2e-6, latch, VDD)
    assert latch_changes(time, latch, clock, VDD, 100e-9) == 1
    assert latch_changes(time, latch, clock, VDD, 100e-9, start=0.3e-6) == 0


def test_latch_changes_refuse_a_dead_clock():
    print("a clock with no rising edge must fail")
    time, latch, clock = clocked_latch([5e-9])
    with pytest.raises(ValueError, match="no rising edge"):
        latch_changes(time, latch, np.zeros_like(clock), VDD, 100e-9)


def test_latch_changes_refuse_unequal_records():
    print("records of different lengths must fail")
    time, latch, clock = clocked_latch([5e-9])
    with pytest.raises(ValueError, match="samples"):
        latch_changes(time, latch[:-3], clock, VDD, 100e-9)
