"""DC transfer of a loaded OTA and the incremental decimation."""

from dataclasses import dataclass

import numpy as np

# The limit is where the incremental gain has fallen to this fraction of the small-signal gain
KNEE_GAIN_FRACTION = 0.1

# The cubic term is fitted where the output stays within this fraction of the limit
FIT_FRACTION = 0.5


@dataclass
class Transfer:
    offset: float
    limit: float
    cubic: float
    fit_points: int


def ota_transfer(vin, vout, gain):
    """Offset, limit and cubic term of a differential DC transfer vout(vin).

    The model's form is vout = gain (u - cubic u^3) with u = vin - offset, clipped at
    +/- limit. The offset is the input at which the output crosses zero. The limit is the
    output at the knee on each side, where the local slope has fallen to a tenth of the
    gain, averaged over both sides. The cubic term is a least-squares fit, with the gain
    held, over the points whose output is within half the limit.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 8:
        raise ValueError(f"a transfer needs matching input and output sweeps of 8 points or more, got {vin.shape} and {vout.shape}")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ValueError("the transfer holds values that are not finite")
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"the small-signal gain must be above zero, not {gain}")
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if np.any(np.diff(vin) <= 0):
        raise ValueError("the input sweep repeats a value")
    if np.any(np.diff(vout) < 0):
        raise ValueError("the output falls where the input rises")

    # Offset from the zero crossing
    if not vout[0] < 0 < vout[-1]:
        raise ValueError(f"the output runs from {vout[0]:.4g} to {vout[-1]:.4g} V and never crosses zero")
    above = int(np.argmax(vout > 0))
    offset = vin[above - 1] - vout[above - 1] * (vin[above] - vin[above - 1]) / (vout[above] - vout[above - 1])

    # Limit at the knee of each side
    slope = np.diff(vout) / np.diff(vin)
    middle = (vout[1:] + vout[:-1]) / 2
    flat = slope < KNEE_GAIN_FRACTION * gain
    knees = []
    for name, side in (("positive", middle > 0), ("negative", middle < 0)):
        found = np.nonzero(flat & side)[0]
        if found.size == 0:
            raise ValueError(f"the output never flattens to {KNEE_GAIN_FRACTION} of the gain on the {name} side")
        nearest = found[0] if name == "positive" else found[-1]
        knees.append(abs(middle[nearest]))
    limit = float(np.mean(knees))

    # Cubic term with the gain held
    u = vin - offset
    used = np.abs(vout) <= FIT_FRACTION * limit
    if used.sum() < 5:
        raise ValueError(f"only {used.sum()} points lie within {FIT_FRACTION} of the limit for the cubic fit")
    basis = gain * u[used] ** 3
    cubic = float(np.sum((gain * u[used] - vout[used]) * basis) / np.sum(basis**2))
    return Transfer(offset=float(offset), limit=limit, cubic=cubic, fit_points=int(used.sum()))


def incremental_code(bits):
    """Code of a second-order cascade of integrators over one window of +1/-1 bits.

    Bit k of N weighs 2 (N - k) - 1, as in D = 2 acc2 - acc1, so D / N^2 is the input over
    full scale.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("an incremental window needs a list of bits")
    if not np.all((bits == 1) | (bits == -1)):
        raise ValueError("incremental bits must be +1 or -1")
    length = bits.size
    weights = 2 * (length - np.arange(length)) - 1
    return int(np.dot(weights, bits.astype(int)))
