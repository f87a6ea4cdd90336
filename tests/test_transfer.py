"""Tests of the OTA transfer fit and the incremental decimation."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ctsdm import incremental_code, ota_transfer  # noqa: E402

GAIN = 47.6
LIMIT = 0.8
OFFSET = 0.4e-3


def sweep():
    """Input points as the model bench sweeps them: 1 mV steps about zero, 10 mV beyond."""
    return np.concatenate([np.arange(-0.1, -0.025, 0.01), np.arange(-0.025, 0.0255, 0.001), np.arange(0.03, 0.105, 0.01)])


def tanh_ota(vin, offset=OFFSET, gain=GAIN, limit=LIMIT):
    return limit * np.tanh(gain * (vin - offset) / limit)


def test_tanh_transfer():
    print("fitting a tanh transfer of known gain, limit and offset")
    vin = sweep()
    result = ota_transfer(vin, tanh_ota(vin), GAIN)
    assert result.offset == pytest.approx(OFFSET, abs=20e-6)
    # sech^2 falls to a tenth at tanh = 0.949, and the knee lies between two sweep points
    assert result.limit == pytest.approx(0.949 * LIMIT, rel=0.05)
    # tanh(x) = x - x^3 / 3 gives k3 = gain^2 / (3 limit^2) for small inputs
    assert result.cubic == pytest.approx(GAIN**2 / (3 * LIMIT**2), rel=0.25)
    assert result.fit_points >= 10


def test_offset_sign_and_order():
    print("negative offset, and the sweep given from high to low")
    vin = sweep()[::-1]
    result = ota_transfer(vin, tanh_ota(vin, offset=-1.5e-3), GAIN)
    assert result.offset == pytest.approx(-1.5e-3, abs=20e-6)


def test_expansive_transfer_gives_negative_cubic():
    print("a transfer whose gain rises before it clips")
    vin = sweep()
    vout = np.clip(GAIN * (vin + 40 * vin**3), -LIMIT, LIMIT)
    result = ota_transfer(vin, vout, GAIN)
    assert result.cubic == pytest.approx(-40, rel=0.05)
    assert result.limit == pytest.approx(LIMIT, rel=0.05)


def test_limits_of_each_side_are_averaged():
    print("a transfer that clips at 0.6 V on one side and 0.9 V on the other")
    vin = sweep()
    vout = np.clip(GAIN * vin, -0.6, 0.9)
    result = ota_transfer(vin, vout, GAIN)
    assert result.limit == pytest.approx(0.75, rel=0.05)


def test_transfer_without_a_limit_fails():
    print("a straight line never flattens")
    vin = sweep()
    with pytest.raises(ValueError, match="never flattens"):
        ota_transfer(vin, GAIN * vin, GAIN)


def test_transfer_without_a_zero_crossing_fails():
    print("an output that stays above zero")
    vin = sweep()
    with pytest.raises(ValueError, match="never crosses zero"):
        ota_transfer(vin, tanh_ota(vin) + 2 * LIMIT, GAIN)


def test_garbled_transfer_fails():
    print("a sweep with a value that is not a number, and one that is too short")
    vin = sweep()
    vout = tanh_ota(vin)
    vout[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        ota_transfer(vin, vout, GAIN)
    with pytest.raises(ValueError, match="8 points"):
        ota_transfer(vin[:4], tanh_ota(vin[:4]), GAIN)


def first_order_bits(fraction, length):
    """Bits of a first-order modulator from reset with a DC input."""
    state, bits = 0.0, []
    for _ in range(length):
        bit = 1 if state >= 0 else -1
        bits.append(bit)
        state += fraction - bit
    return np.array(bits)


def test_incremental_code_of_full_scale():
    print("all ones give N squared")
    assert incremental_code(np.ones(256, dtype=int)) == 256**2
    assert incremental_code(-np.ones(256, dtype=int)) == -(256**2)


def test_incremental_code_weighs_early_bits_most():
    print("one +1 first and one +1 last, the rest alternating")
    early = np.array([1, -1, 1, -1])
    late = np.array([-1, 1, -1, 1])
    assert incremental_code(early) == 7 - 5 + 3 - 1
    assert incremental_code(late) == -(7 - 5 + 3 - 1)


def test_incremental_code_reads_a_dc_input():
    print("a first-order bit stream of +0.2 FS over 256 periods")
    code = incremental_code(first_order_bits(0.2, 256))
    assert code / 256**2 == pytest.approx(0.2, abs=0.01)


def test_incremental_code_rejects_other_values():
    print("bits of 0 and 1 are not +1 and -1")
    with pytest.raises(ValueError, match="must be"):
        incremental_code(np.array([1, 0, 1, 0]))
    with pytest.raises(ValueError, match="list of bits"):
        incremental_code(np.array([]))


def test_inverted_transfer_fails():
    print("an output that falls as the input rises, as with swapped output pins")
    vin = sweep()
    with pytest.raises(ValueError, match="falls"):
        ota_transfer(vin, -tanh_ota(vin), GAIN)
