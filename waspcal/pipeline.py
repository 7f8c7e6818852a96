# ------------------------------------------------------------------------------
# pipeline.py  raw-bit views of the stage decisions
# ------------------------------------------------------------------------------
from .linearity import MeasurementError

RAW_BITS = 27

# fields of the aligned raw word (first bit, width)
STAGE1 = (0, 6)
STAGE2 = (6, 6)
CELLS = {3: 12, 4: 14, 5: 16, 6: 18}
FLASH = (20, 7)


def _check(raw):
    if not 0 <= raw < 1 << RAW_BITS:
        raise MeasurementError(f"raw word {raw} is not {RAW_BITS} bits")


def _ones(raw, field):
    first, width = field
    return bin((raw >> first) & ((1 << width) - 1)).count("1")


def stage1_code(raw):
    """Stage-1 decision D1 (-3 to +3) from the 27 raw bits, bit 0 first."""
    _check(raw)
    return _ones(raw, STAGE1) - 3


def stage_fields(raw):
    """Decoded fields of an aligned raw word: thermometer counts of stages 1
    and 2 and of the flash, and each 1.5-bit cell's two bits as an integer
    whose bit 0 is the low comparator."""
    _check(raw)
    fields = {"stage1": _ones(raw, STAGE1), "stage2": _ones(raw, STAGE2)}
    for cell, first in CELLS.items():
        fields[f"cell{cell}"] = (raw >> first) & 3
    fields["flash"] = _ones(raw, FLASH)
    return fields


def comparator_boundary(comparator):
    """Upper stage-1 decision of the boundary where comparator k trips.

    Comparator k (1 to 6) trips at (2k - 7) Vref/8 and switches sub-DAC unit
    Ck, so its boundary lies between decisions k - 4 and k - 3."""
    if comparator not in range(1, 7):
        raise MeasurementError(f"stage 1 has no comparator {comparator}")
    return comparator - 3


def subranges(raw_words):
    """Number of distinct stage-1 subranges among the conversions."""
    if not raw_words:
        raise MeasurementError("no conversions")
    return len({stage1_code(word) for word in raw_words})
