# ----------------------------------------------------------------------------
# trim.py    Offset trim code search and DAC weights
# ----------------------------------------------------------------------------
"""Offset trim of the channel by its 6-bit offset-binary code.

A higher code raises out - ref. The code search is MSB-first successive
approximation on the sign of out - ref, then a comparison with the code
across zero, which catches a DAC whose carry (31 to 32, say) steps by more
than one LSB. The span bench bounds each carry step on its own.
"""

import math
from dataclasses import dataclass


class NullError(Exception):
    """A measurement gave NaN."""


@dataclass(frozen=True)
class TrimResult:
    """Chosen code and residual, with the SAR code and its neighbour across zero.

    neighbour_code and neighbour_residual are None when the SAR code is at
    the end of the range and its neighbour across zero would be off it.
    """

    code: int
    residual: float
    sar_code: int
    sar_residual: float
    neighbour_code: int | None
    neighbour_residual: float | None


def search(sign, residual, bits=6):
    """Trim code whose residual is smallest, by SAR and the code across zero.

    sign(code) is the sign of out - ref at the code (zero counts as
    positive); residual(code) is the signed input-referred offset there.
    Neither is called twice for one code.
    """
    sign = _cached(sign)
    residual = _cached(residual)
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if sign(trial) < 0:
            code = trial
    neighbour = code + 1 if sign(code) < 0 else code - 1
    sar_residual = residual(code)
    if not 0 <= neighbour < 1 << bits:
        return TrimResult(code, sar_residual, code, sar_residual, None, None)
    neighbour_residual = residual(neighbour)
    if abs(neighbour_residual) < abs(sar_residual):
        chosen, chosen_residual = neighbour, neighbour_residual
    else:
        chosen, chosen_residual = code, sar_residual
    return TrimResult(chosen, chosen_residual, code, sar_residual, neighbour, neighbour_residual)


def weights(null_at_code, bits=6):
    """Span and bit weights of the trim DAC from nulled input offsets.

    Measures the codes 0, all ones and each single bit. Returns
    (span_low, span_high, bit_weights), the offsets at code 0 and at all
    ones, and bit_weights[i] = offset(1 << i) - offset(0).
    """
    offset = _cached(null_at_code)
    span_low = offset(0)
    span_high = offset((1 << bits) - 1)
    return span_low, span_high, [offset(1 << bit) - span_low for bit in range(bits)]


def check_weights(bit_weights, tolerance=0.25):
    """Problems with bit weights that should double in pin order, one sign.

    Each weight i must be 2**i times weight 0 within the relative
    tolerance. An empty list means the weights are right.
    """
    unit = bit_weights[0]
    if not (math.isfinite(unit) and unit != 0):
        return [f"bit 0 weight is {unit}, no unit to compare with"]
    problems = []
    for bit, weight in enumerate(bit_weights):
        expected = unit * 2**bit
        if not math.isfinite(weight):
            problems.append(f"bit {bit} weight is {weight}")
        elif (weight < 0) != (unit < 0):
            problems.append(f"bit {bit} weight {weight:.4g} has the other sign from bit 0 ({unit:.4g})")
        elif abs(weight - expected) > tolerance * abs(expected):
            problems.append(f"bit {bit} weight {weight:.4g} is {weight / unit:.3g} units, not {2**bit}")
    return problems


def carry_codes(bits=6):
    """Codes that carry_steps needs: 0, all ones and both sides of every carry."""
    codes = {0, (1 << bits) - 1}
    for bit in range(bits):
        codes |= {(1 << bit) - 1, 1 << bit}
    return sorted(codes)


def carry_steps(offsets, bits=6):
    """Offset step at every carry in LSB, and the step farthest from 1 LSB.

    offsets maps a code to its nulled input offset and must hold every code
    of carry_codes(bits). A carry is the step from 2**k - 1 to 2**k (0 to 1
    for k = 0), and the LSB is the span from code 0 to all ones over
    2**bits - 1. Returns (steps, worst), steps mapping the upper code of
    each carry to its step.
    """
    codes = carry_codes(bits)
    missing = [code for code in codes if code not in offsets]
    if missing:
        raise ValueError(f"no offset at codes {missing}")
    garbled = [code for code in codes if not math.isfinite(offsets[code])]
    if garbled:
        raise ValueError(f"offset at codes {garbled} is not a number")
    top = (1 << bits) - 1
    lsb = (offsets[top] - offsets[0]) / top
    if not lsb > 0:
        raise ValueError(f"offset falls from code 0 to {top} ({lsb:.4g} a code), no LSB to step in")
    steps = {1 << bit: (offsets[1 << bit] - offsets[(1 << bit) - 1]) / lsb for bit in range(bits)}
    worst = max(steps.values(), key=lambda step: abs(step - 1))
    return steps, worst


def _measured(function, x):
    value = function(x)
    if math.isnan(value):
        raise NullError(f"measurement at {x} gave NaN")
    return value


def _cached(function):
    """function with one measurement a code, and NaN refused."""
    values = {}

    def once(code):
        if code not in values:
            values[code] = _measured(function, code)
        return values[code]

    return once
