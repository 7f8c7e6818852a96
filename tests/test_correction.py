# ------------------------------------------------------------------------------
# test_correction.py  corrected values and output codes from raw words
# ------------------------------------------------------------------------------
import pytest

from waspcal.correction import checked_values, corrected_value, output_code
from waspcal.linearity import MeasurementError
from waspcal.logiclog import parse

ZERO = [0] * 16
# Powers of two show which codes were taken and with which sign. C0 and C7
# carry values that would stand out if either were ever taken.
BINARY = [1, 2, 4, 8, 16, 32, 64, -128]


def word(stage1=0b000111, stage2=0b000111, cells=(0b01, 0b01, 0b01, 0b01), flash=0b0000111):
    raw = stage1 | stage2 << 6 | flash << 20
    for index, bits in enumerate(cells):
        raw |= bits << (12 + 2 * index)
    return raw


def thermometer(count):
    return (1 << count) - 1


# ------------------------------------------------------------------------------
# Weights and offsets
# ------------------------------------------------------------------------------
def test_midscale_word_is_4096_whatever_the_codes():
    assert corrected_value(word(), ZERO) == 4096
    assert corrected_value(word(), [50] * 16) == 4096
    assert corrected_value(word(cells=(0b10, 0b10, 0b10, 0b10)), ZERO) == 4096


@pytest.mark.parametrize("fields, step", [
    ({"stage1": 0b001111}, 1024),
    ({"stage1": 0b000011}, -1024),
    ({"stage2": 0b001111}, 256),
    ({"stage2": 0b000011}, -256),
    ({"cells": (0b11, 0b01, 0b01, 0b01)}, 128),
    ({"cells": (0b00, 0b01, 0b01, 0b01)}, -128),
    ({"cells": (0b01, 0b11, 0b01, 0b01)}, 64),
    ({"cells": (0b01, 0b01, 0b00, 0b01)}, -32),
    ({"cells": (0b01, 0b01, 0b01, 0b11)}, 16),
    ({"flash": 0b0001111}, 4),
    ({"flash": 0b0000001}, -8),
])
def test_each_field_moves_the_value_by_its_weight(fields, step):
    assert corrected_value(word(**fields), ZERO) == 4096 + step


@pytest.mark.parametrize("count, shift", [(0, -14), (1, -12), (2, -8), (3, 0), (4, 16), (5, 48), (6, 112)])
def test_codes_taken_with_their_signs(count, shift):
    # C1 to C3 come off while their comparators are low, C4 to C6 go on while
    # theirs are high
    untrimmed = 4096 + 1024 * (count - 3)
    assert corrected_value(word(stage1=thermometer(count)), BINARY + ZERO[8:]) == untrimmed + shift
    untrimmed = 4096 + 256 * (count - 3)
    assert corrected_value(word(stage2=thermometer(count)), ZERO[:8] + BINARY) == untrimmed + shift


def test_each_stage_takes_only_its_own_codes():
    for count in range(7):
        stage1 = word(stage1=thermometer(count))
        stage2 = word(stage2=thermometer(count))
        assert corrected_value(stage1, ZERO[:8] + BINARY) == 4096 + 1024 * (count - 3)
        assert corrected_value(stage2, BINARY + ZERO[8:]) == 4096 + 256 * (count - 3)


def test_codes_follow_the_comparator_bits_not_their_count():
    # comparators 3 and 6 high: C1 and C2 off, C6 on, two ones in all
    assert corrected_value(word(stage1=0b100100), BINARY + ZERO[8:]) == 4096 - 1024 - 2 - 4 + 64


def test_worked_word():
    # 4096 + 2 x 1024 - 2 x 256 + 128 - 64 + 0 + 0 + 3 x 4 = 5708, then
    # stage 1 adds C4 and C5 (11 - 13) and stage 2 takes off C2 and C3 (-4, 6)
    raw = word(stage1=0b011111, stage2=0b000001, cells=(0b11, 0b00, 0b10, 0b01), flash=0b0111111)
    codes = [50, -3, 5, -7, 11, -13, 17, 60] + [40, 2, -4, 6, -8, 10, -12, 70]
    assert corrected_value(raw, ZERO) == 5708
    assert corrected_value(raw, codes) == 5704
    assert output_code(5704) == 713


def test_ends_of_the_range():
    # every field at its bottom: 4096 - 3072 - 768 - 240 - 12
    assert corrected_value(0, ZERO) == 4
    assert corrected_value(0, BINARY + ZERO[8:]) == -10
    # every field at its top: 4096 + 3072 + 768 + 240 + 16
    top = (1 << 27) - 1
    assert corrected_value(top, ZERO) == 8192
    assert corrected_value(top, [0, 0, 0, 0, 0, 0, -9, 0] + ZERO[8:]) == 8183


# ------------------------------------------------------------------------------
# Truncation
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("value, code", [
    (0, 0), (7, 0), (8, 1), (4095, 511), (4096, 512), (5704, 713), (8183, 1022), (8184, 1023),
    (8191, 1023), (8192, 1023), (12000, 1023), (-1, 0), (-10, 0), (-4000, 0),
])
def test_output_code_truncates_and_saturates(value, code):
    assert output_code(value) == code


# ------------------------------------------------------------------------------
# Values against a logged ramp
# ------------------------------------------------------------------------------
TRIM = BINARY + [0, 3, -5, 7, -9, 11, -13, 0]

# value: 4096, 4096 + 3072 + 112, 4096 - 3072 - 14, 8192 + 112 - 11, 4 - 14 - 5,
# 4096 + 1024 - 256 - 128 + 64 + 8 + 16 - 7
ROWS = [
    (word(), 4096, 512),
    (word(stage1=thermometer(6)), 7280, 910),
    (word(stage1=thermometer(0)), 1010, 126),
    ((1 << 27) - 1, 8293, 1023),
    (0, -15, 0),
    (word(stage1=thermometer(4), stage2=thermometer(2), cells=(0b00, 0b11, 0b01, 0b10), flash=0b0011111),
     4817, 602),
]
LOG = "".join(f"code {4700.0 + 400 * index:.1f} {code} {raw}\n" for index, (raw, _, code) in enumerate(ROWS))


def logged(text):
    lines = parse(text)["codes"]
    return [raw for _, _, raw in lines], [code for _, code, _ in lines]


def test_values_agree_with_every_logged_code():
    raws, codes = logged(LOG)
    assert checked_values(raws, codes, TRIM) == [value for _, value, _ in ROWS]


def test_values_without_the_trim_disagree():
    raws, codes = logged(LOG)
    with pytest.raises(MeasurementError):
        checked_values(raws, codes, ZERO)
    with pytest.raises(MeasurementError):
        checked_values(raws, codes, [-code for code in TRIM])


@pytest.mark.parametrize("row, code", [(1, 911), (2, 125), (3, 0), (4, 1022)])
def test_one_wrong_code_fails(row, code):
    raws, codes = logged(LOG)
    codes[row] = code
    with pytest.raises(MeasurementError):
        checked_values(raws, codes, TRIM)


@pytest.mark.parametrize("raws, codes, trim", [
    ([], [], TRIM),
    ([word()], [512, 512], TRIM),
    ([1 << 27], [0], TRIM),
    ([-1], [0], TRIM),
    ([word()], [512], TRIM[:15]),
    ([word()], [512], TRIM + [0]),
    ([word()], [512], [128] + TRIM[1:]),
    ([word()], [512], [-129] + TRIM[1:]),
    ([word()], [512], [0.5] + TRIM[1:]),
])
def test_missing_or_garbled_input_fails(raws, codes, trim):
    with pytest.raises(MeasurementError):
        checked_values(raws, codes, trim)
