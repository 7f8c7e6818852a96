# ------------------------------------------------------------------------------
# test_pipeline.py  stage-1 subranges from raw bits
# ------------------------------------------------------------------------------
import pytest

from waspcal.linearity import MeasurementError
from waspcal.pipeline import stage1_code, subranges


def thermometer(count):
    return (1 << count) - 1


def test_stage1_code_from_thermometer():
    assert [stage1_code(thermometer(count)) for count in range(7)] == [-3, -2, -1, 0, 1, 2, 3]


def test_later_stages_do_not_count():
    assert stage1_code(thermometer(3) | (0x3F << 6) | (1 << 26)) == 0


def test_all_seven_subranges():
    assert subranges([thermometer(count) for count in range(7)]) == 7


def test_missing_end_subrange_is_seen():
    assert subranges([thermometer(count) for count in range(6)]) == 6
    assert subranges([thermometer(count) for count in range(1, 7)]) == 6


@pytest.mark.parametrize("words", [[], [1 << 27], [-1]])
def test_bad_words_fail(words):
    with pytest.raises(MeasurementError):
        subranges(words)
