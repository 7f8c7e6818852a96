# ------------------------------------------------------------------------------
# test_pipeline.py  stage-1 subranges from raw bits
# ------------------------------------------------------------------------------
import pytest

from waspcal.linearity import MeasurementError
from waspcal.pipeline import comparator_boundary, stage1_code, stage_fields, subranges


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


def test_stage_fields_of_a_known_word():
    raw = (thermometer(4) | thermometer(2) << 6 | 0b01 << 12 | 0b11 << 14 | 0b00 << 16
           | 0b10 << 18 | thermometer(5) << 20)
    assert stage_fields(raw) == {"stage1": 4, "stage2": 2, "cell3": 0b01, "cell4": 0b11,
                                 "cell5": 0b00, "cell6": 0b10, "flash": 5}


def test_cell_low_comparator_is_bit_zero():
    assert stage_fields(1 << 12)["cell3"] == 1
    assert stage_fields(1 << 13)["cell3"] == 2
    assert stage_fields(1 << 18)["cell6"] == 1
    assert stage_fields(1 << 19) == {"stage1": 0, "stage2": 0, "cell3": 0, "cell4": 0,
                                     "cell5": 0, "cell6": 2, "flash": 0}


def test_full_flash_and_stages_do_not_spill():
    fields = stage_fields((1 << 27) - 1)
    assert (fields["stage1"], fields["stage2"], fields["flash"]) == (6, 6, 7)
    assert stage_fields(thermometer(7) << 20)["cell6"] == 0


@pytest.mark.parametrize("raw", [1 << 27, -1])
def test_stage_fields_of_bad_word_fail(raw):
    with pytest.raises(MeasurementError):
        stage_fields(raw)


def test_comparator_boundary_matches_the_thermometer():
    for comparator in range(1, 7):
        boundary = comparator_boundary(comparator)
        assert stage1_code(thermometer(comparator)) == boundary
        assert stage1_code(thermometer(comparator - 1)) == boundary - 1
    assert comparator_boundary(2) == -1
    assert comparator_boundary(5) == 2


@pytest.mark.parametrize("comparator", [0, 7, -1])
def test_no_such_comparator_fails(comparator):
    with pytest.raises(MeasurementError):
        comparator_boundary(comparator)
