# ------------------------------------------------------------------------------
# logiclog.py  co-simulation log of the logic wrapper
# ------------------------------------------------------------------------------
import math
from collections import namedtuple

from .linearity import MeasurementError
from .pipeline import RAW_BITS

Conversion = namedtuple("Conversion", "time stage meas raw value")

GUARD = 10
MEASUREMENTS = ["B+", "B-"] + [f"C{index}" for index in range(8)] + ["guard"]
CODE_RANGE = (-128, 127)


def _time(text):
    value = float(text) * 1e-9
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def _within(value, low, high):
    if not low <= value <= high:
        raise ValueError(value)
    return value


def parse(text):
    """Code, cal and calconv lines of a logic log, times in seconds.

    code: (time, code, raw). cal: (time, sixteen codes, stage-1 C0 first).
    calconv: Conversion(time, stage, meas, raw, value), meas 0 for B+, 1 for
    B-, 2 + i for Ci and 10 for the guard, value in 1/8 LSB."""
    codes, cals, conversions = [], [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "code" and len(fields) == 4:
                codes.append((_time(fields[1]), _within(int(fields[2]), 0, 1023),
                              _within(int(fields[3]), 0, (1 << RAW_BITS) - 1)))
            elif fields[0] == "cal" and len(fields) == 18:
                cals.append((_time(fields[1]), [_within(int(value), *CODE_RANGE) for value in fields[2:]]))
            elif fields[0] == "calconv" and len(fields) == 6:
                conversions.append(Conversion(_time(fields[1]), _within(int(fields[2]), 1, 2),
                                              _within(int(fields[3]), 0, GUARD),
                                              _within(int(fields[4]), 0, (1 << RAW_BITS) - 1),
                                              int(fields[5])))
            else:
                raise ValueError(fields[0])
        except ValueError:
            raise MeasurementError(f"unreadable logic log line: {line}") from None
    return {"codes": codes, "cals": cals, "calconvs": conversions}


def stage_sums(conversions, stage, average):
    """Sum of the values of each measurement 0 to 9 of one stage, checked
    complete: 2^average conversions of each and one guard."""
    counts = [0] * (GUARD + 1)
    sums = [0] * GUARD
    for conversion in conversions:
        if conversion.stage != stage:
            continue
        counts[conversion.meas] += 1
        if conversion.meas != GUARD:
            sums[conversion.meas] += conversion.value
    if not any(counts):
        raise MeasurementError(f"no calibration conversion of stage {stage} was logged")
    wanted = [1 << average] * GUARD + [1]
    wrong = [f"{name} {count}" for name, count, want in zip(MEASUREMENTS, counts, wanted) if count != want]
    if wrong:
        raise MeasurementError(f"stage {stage} conversions logged: {', '.join(wrong)}, "
                               f"{1 << average} of each measurement and one guard expected")
    return sums


def codes_from_conversions(conversions, stage, average):
    """Error codes C0 to C7 of one stage, in 1/8 LSB, from its logged
    conversions as the sequencer forms them: Ci less B- for C0 to C3, B+ less
    Ci for C4 to C7, rounded half up over 2^average and clamped to 8 bits."""
    sums = stage_sums(conversions, stage, average)
    codes = []
    for index in range(8):
        if index < 4:
            difference = sums[2 + index] - sums[1]
        else:
            difference = sums[0] - sums[2 + index]
        if average:
            difference = (difference + (1 << (average - 1))) >> average
        codes.append(min(max(difference, CODE_RANGE[0]), CODE_RANGE[1]))
    return codes
