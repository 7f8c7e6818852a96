# ------------------------------------------------------------------------------
# pipeline.py  raw-bit views of the stage decisions
# ------------------------------------------------------------------------------
from .linearity import MeasurementError

STAGE1_BITS = 6


def stage1_code(raw):
    """Stage-1 decision D1 (-3 to +3) from the 27 raw bits, bit 0 first."""
    if not 0 <= raw < 1 << 27:
        raise MeasurementError(f"raw word {raw} is not 27 bits")
    return bin(raw & ((1 << STAGE1_BITS) - 1)).count("1") - 3


def subranges(raw_words):
    """Number of distinct stage-1 subranges among the conversions."""
    if not raw_words:
        raise MeasurementError("no conversions")
    return len({stage1_code(word) for word in raw_words})
