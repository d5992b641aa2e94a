# ----------------------------------------------------------------------------
# test_trim.py    Trim search and DAC weights on synthetic DACs
# ----------------------------------------------------------------------------

import math

import pytest

from curdrop import trim

LSB = 95e-6


def carry_dac(offset):
    """Residual of a DAC whose MSB is 0.5 LSB heavy, so 31 to 32 steps 1.5 LSB.

    Offset binary with no zero code: 31 is -0.5 LSB and 32 is +1 LSB.
    """

    def residual(code):
        return offset + LSB * (code - 31.5) + (0.5 * LSB if code & 32 else 0.0)

    return residual


def measured(residual):
    """sign and residual functions that count calls by code."""
    calls = []

    def sign(code):
        calls.append(("sign", code))
        return -1 if residual(code) < 0 else 1

    def counted(code):
        calls.append(("residual", code))
        return residual(code)

    return sign, counted, calls


def test_neighbour_better_than_sar_below_carry():
    sign, residual, _ = measured(carry_dac(-70e-6))
    result = trim.search(sign, residual)
    assert (result.sar_code, result.neighbour_code) == (31, 32)
    assert result.sar_residual == pytest.approx(-117.5e-6)
    assert result.neighbour_residual == pytest.approx(25e-6)
    assert abs(result.sar_residual) > LSB
    assert result.code == 32
    assert abs(result.residual) < 71e-6


def test_neighbour_better_than_sar_above_carry():
    sign, residual, _ = measured(carry_dac(70e-6))
    result = trim.search(sign, residual)
    assert (result.sar_code, result.neighbour_code) == (30, 31)
    assert result.sar_residual == pytest.approx(-72.5e-6)
    assert result.code == 31
    assert result.residual == pytest.approx(22.5e-6)


def test_sar_better_than_neighbour():
    sign, residual, _ = measured(carry_dac(20e-6))
    result = trim.search(sign, residual)
    assert (result.sar_code, result.neighbour_code) == (31, 32)
    assert result.code == 31
    assert result.residual == pytest.approx(-27.5e-6)
    assert result.neighbour_residual == pytest.approx(115e-6)


def test_tie_keeps_sar_code():
    def residual(code):
        return LSB * (code - 31.5)

    sign, counted, _ = measured(residual)
    result = trim.search(sign, counted)
    assert (result.sar_code, result.neighbour_code) == (31, 32)
    assert result.code == 31


@pytest.mark.parametrize("offset_lsb", [x / 8 for x in range(-24, 25)])
def test_chosen_code_is_best_of_its_neighbours(offset_lsb):
    dac = carry_dac(offset_lsb * LSB)
    sign, residual, calls = measured(dac)
    result = trim.search(sign, residual)
    best = min(abs(dac(code)) for code in range(64))
    assert abs(result.residual) == pytest.approx(best)
    assert result.residual == dac(result.code)
    for neighbour in (result.code - 1, result.code + 1):
        assert abs(result.residual) <= abs(dac(neighbour))
    assert len(calls) == len(set(calls))


def test_code_range_ends():
    sign, residual, _ = measured(carry_dac(-40 * LSB))
    result = trim.search(sign, residual)
    assert (result.code, result.neighbour_code, result.neighbour_residual) == (63, None, None)
    sign, residual, _ = measured(carry_dac(40 * LSB))
    assert trim.search(sign, residual).code == 0


def test_search_refuses_nan():
    with pytest.raises(trim.NullError, match="NaN"):
        trim.search(lambda code: math.nan, lambda code: 0.0)


def binary_dac(weights_lsb, offset=-3.1 * LSB):
    """Nulled input offset at a code for DAC bit weights in LSB."""
    calls = []

    def null_at_code(code):
        calls.append(code)
        return offset + LSB * sum(weight for bit, weight in enumerate(weights_lsb) if code >> bit & 1)

    return null_at_code, calls


def test_weights_of_a_correct_dac():
    null_at_code, calls = binary_dac([1, 2, 4, 8, 16, 32])
    span_low, span_high, bit_weights = trim.weights(null_at_code)
    assert span_low == pytest.approx(-3.1 * LSB)
    assert span_high == pytest.approx(59.9 * LSB)
    assert bit_weights == pytest.approx([LSB * 2**bit for bit in range(6)])
    assert sorted(calls) == [0, 1, 2, 4, 8, 16, 32, 63]
    assert trim.check_weights(bit_weights) == []


def test_swapped_bits_are_flagged():
    null_at_code, _ = binary_dac([1, 2, 4, 16, 8, 32])
    problems = trim.check_weights(trim.weights(null_at_code)[2])
    assert len(problems) == 2
    assert problems[0].startswith("bit 3 ") and problems[1].startswith("bit 4 ")


def test_half_unit_current_still_doubles():
    null_at_code, _ = binary_dac([0.5, 1, 2, 4, 8, 16])
    span_low, span_high, bit_weights = trim.weights(null_at_code)
    assert span_high - span_low == pytest.approx(31.5 * LSB)
    assert trim.check_weights(bit_weights) == []


def test_wrong_sign_and_zero_unit_are_flagged():
    problems = trim.check_weights([LSB, 2 * LSB, -4 * LSB, 8 * LSB, 16 * LSB, 32 * LSB])
    assert len(problems) == 1 and "other sign" in problems[0]
    assert trim.check_weights([0.0, 2 * LSB, 4 * LSB]) == ["bit 0 weight is 0.0, no unit to compare with"]


# ----------------------------------------------------------------------------
# Carry steps
# ----------------------------------------------------------------------------

def carry_offsets(steps_lsb, low=-31.5 * LSB):
    """Offsets at the codes of carry_steps, 1 LSB a code but for the carries given."""
    offsets = {0: low, 63: low + 63 * LSB}
    for bit, step in enumerate(steps_lsb):
        below = offsets.setdefault((1 << bit) - 1, low + ((1 << bit) - 1) * LSB)
        offsets[1 << bit] = below + step * LSB
    return offsets


def test_carry_codes():
    assert trim.carry_codes() == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63]
    assert trim.carry_codes(3) == [0, 1, 2, 3, 4, 7]


def test_carry_steps_of_a_correct_dac():
    null_at_code, _ = binary_dac([1, 2, 4, 8, 16, 32])
    steps, worst = trim.carry_steps({code: null_at_code(code) for code in trim.carry_codes()})
    assert steps == pytest.approx({1: 1, 2: 1, 4: 1, 8: 1, 16: 1, 32: 1})
    assert worst == pytest.approx(1)


def test_bit_swap_passes_the_weights_and_fails_the_carry():
    # two bit-4 units wired to bit 5: 14 and 34 units, span still 63
    null_at_code, _ = binary_dac([1, 2, 4, 8, 14, 34])
    assert trim.check_weights(trim.weights(null_at_code)[2]) == []
    steps, worst = trim.carry_steps({code: null_at_code(code) for code in trim.carry_codes()})
    assert steps == pytest.approx({1: 1, 2: 1, 4: 1, 8: 1, 16: -1, 32: 5})
    assert worst == pytest.approx(5)


def test_heavy_msb_carry_in_lsb_of_the_span():
    # MSB 0.5 LSB heavy: the span is 63.5 units, so the LSB is 63.5 / 63 units
    null_at_code, _ = binary_dac([1, 2, 4, 8, 16, 32.5])
    steps, worst = trim.carry_steps({code: null_at_code(code) for code in trim.carry_codes()})
    assert steps[32] == pytest.approx(1.5 * 63 / 63.5)
    assert steps[1] == pytest.approx(63 / 63.5)
    assert worst == steps[32]


@pytest.mark.parametrize("steps_lsb, worst", [
    ([0.4, 1, 1, 1, 1, 1.3], 0.4),
    ([1.3, 1, 1, 1, 1, 0.4], 0.4),
    ([0.8, 1, 1, 1, 1, 1.45], 1.45),
    ([1.45, 1, 1, 1, 1, 0.8], 1.45),
])
def test_worst_carry_is_farthest_from_one_lsb(steps_lsb, worst):
    steps, found = trim.carry_steps(carry_offsets(steps_lsb))
    assert list(steps.values()) == pytest.approx(steps_lsb)
    assert found == pytest.approx(worst)


def test_missing_carry_code_fails():
    offsets = carry_offsets([1] * 6)
    del offsets[31]
    with pytest.raises(ValueError, match=r"no offset at codes \[31\]"):
        trim.carry_steps(offsets)


def test_garbled_carry_offset_fails():
    offsets = carry_offsets([1] * 6)
    offsets[15] = math.nan
    with pytest.raises(ValueError, match="not a number"):
        trim.carry_steps(offsets)


@pytest.mark.parametrize("span", [0.0, -63 * LSB])
def test_span_that_does_not_rise_fails(span):
    offsets = carry_offsets([1] * 6)
    offsets[63] = offsets[0] + span
    with pytest.raises(ValueError, match="no LSB"):
        trim.carry_steps(offsets)
