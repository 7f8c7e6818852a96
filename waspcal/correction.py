# ------------------------------------------------------------------------------
# correction.py  corrected value and output code of a conversion
# ------------------------------------------------------------------------------
from .linearity import MeasurementError
from .pipeline import STAGE1, STAGE2, stage_fields
from .trimfile import CODES

# weights in 1/8 LSB
MIDSCALE = 4096
STAGE_WEIGHTS = {1: 1024, 2: 256}
CELL_WEIGHTS = {3: 128, 4: 64, 5: 32, 6: 16}
FLASH_WEIGHT = 4
FLASH_CENTRE = 3
TOP_VALUE = 8191
CELL_STEPS = {0b00: -1, 0b01: 0, 0b10: 0, 0b11: 1}


def _check_codes(codes):
    if len(codes) != CODES:
        raise MeasurementError(f"{len(codes)} trim codes, {CODES} expected")
    if any(not isinstance(code, int) or not -128 <= code <= 127 for code in codes):
        raise MeasurementError("a trim code is not a signed 8-bit integer")


def error_sum(thermometer, errors):
    """Error terms of one stage in 1/8 LSB, from its six comparator bits and
    its codes C0 to C7. Bit i of the stage code is comparator i, with bit 0
    held at 1 and bit 7 at 0, so C0 and C7 never count. Ci is taken off for
    i < 4 while its bit is 0 and added for i >= 4 while its bit is 1."""
    code = 1 | thermometer << 1
    total = 0
    for index, error in enumerate(errors):
        bit = (code >> index) & 1
        if index < 4 and not bit:
            total -= error
        elif index >= 4 and bit:
            total += error
    return total


def corrected_value(raw, codes):
    """Value of a normal conversion in 1/8 LSB from its aligned 27-bit raw
    word and the sixteen trim codes (stage-1 C0 first), before truncation."""
    fields = stage_fields(raw)
    _check_codes(codes)

    value = MIDSCALE
    for cell, weight in CELL_WEIGHTS.items():
        value += weight * CELL_STEPS[fields[f"cell{cell}"]]
    value += FLASH_WEIGHT * (fields["flash"] - FLASH_CENTRE)

    for stage, (first, width), errors in ((1, STAGE1, codes[:8]), (2, STAGE2, codes[8:])):
        thermometer = (raw >> first) & ((1 << width) - 1)
        value += STAGE_WEIGHTS[stage] * (fields[f"stage{stage}"] - 3)
        value += error_sum(thermometer, errors)
    return value


def output_code(value):
    """DOUT from a corrected value: bits 12 to 3, held at 0 below zero and
    at 1023 above the top value."""
    if value < 0:
        return 0
    if value > TOP_VALUE:
        return 1023
    return value >> 3


def checked_values(raws, logged, codes):
    """Corrected values of the conversions, each checked to truncate to the
    code that the logic logged for it."""
    if len(raws) != len(logged) or not raws:
        raise MeasurementError("raw words and logged codes must be two equal records")
    values = [corrected_value(raw, codes) for raw in raws]
    wrong = [(index, raw, code, value) for index, (raw, code, value) in enumerate(zip(raws, logged, values))
             if output_code(value) != code]
    if wrong:
        index, raw, code, value = wrong[0]
        raise MeasurementError(f"{len(wrong)} conversions disagree with their logged code, the first "
                               f"(row {index}, raw {raw}) logged {code} against value {value} "
                               f"giving {output_code(value)}")
    return values
