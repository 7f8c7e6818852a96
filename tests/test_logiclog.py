# ------------------------------------------------------------------------------
# test_logiclog.py  logic log lines and codes rebuilt from them
# ------------------------------------------------------------------------------
import pytest

from waspcal.linearity import MeasurementError
from waspcal.logiclog import GUARD, Conversion, codes_from_conversions, parse

LOG = """code 4700.0 512 7
cal 14900.0 10 -10 3 -3 64 -64 0 1 8 -8 2 -2 5 -5 0 0

calconv 12300.0 2 0 1048575 -517
calconv 12700.0 1 10 134217727 4096
"""


def test_parse_reads_every_kind_of_line():
    log = parse(LOG)
    assert log["codes"] == [(pytest.approx(4.7e-6), 512, 7)]
    assert log["cals"][0][0] == pytest.approx(14.9e-6)
    assert log["cals"][0][1] == [10, -10, 3, -3, 64, -64, 0, 1, 8, -8, 2, -2, 5, -5, 0, 0]
    first, second = log["calconvs"]
    assert (first.stage, first.meas, first.raw, first.value) == (2, 0, 1048575, -517)
    assert first.time == pytest.approx(12.3e-6)
    assert (second.stage, second.meas, second.raw, second.value) == (1, GUARD, (1 << 27) - 1, 4096)


@pytest.mark.parametrize("line", [
    "calconv 12300.0 3 0 7 5",
    "calconv 12300.0 0 0 7 5",
    "calconv 12300.0 1 11 7 5",
    "calconv 12300.0 1 -1 7 5",
    "calconv 12300.0 1 0 134217728 5",
    "calconv 12300.0 1 0 7",
    "calconv 12300.0 1 0 7 5 1",
    "calconv 12300.0 1 0 7 x",
    "calconv nan 1 0 7 5",
    "calconv 12300.0 1 2.5 7 5",
    "code 4700.0 1024 7",
    "code 4700.0 512",
    "cal 14900.0 10 -10",
    "cal 14900.0 128 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0",
    "conv 12300.0 1 0 7 5",
])
def test_unreadable_line_fails(line):
    with pytest.raises(MeasurementError):
        parse(LOG + line + "\n")


def sequence(stage, values, repeats=1, guard=True):
    """Conversions of one stage, values[meas] repeated, a guard at the end."""
    conversions = []
    for meas, value in enumerate(values):
        items = value if isinstance(value, list) else [value] * repeats
        conversions += [Conversion(0.0, stage, meas, 0, item) for item in items]
    if guard:
        conversions.append(Conversion(0.0, stage, GUARD, 0, 99999))
    return conversions


def stage_values(errors, plus=520, minus=-512):
    """B+, B-, then each Ci placed so that its code is errors[i]."""
    values = [plus, minus]
    values += [minus + errors[index] for index in range(4)]
    values += [plus - errors[index] for index in range(4, 8)]
    return values


ERRORS = [3, -5, 11, 0, -7, 2, 40, -1]


def test_codes_rebuilt_with_their_signs():
    conversions = sequence(2, stage_values([0] * 8)) + sequence(1, stage_values(ERRORS))
    assert codes_from_conversions(conversions, 1, 0) == ERRORS
    assert codes_from_conversions(conversions, 2, 0) == [0] * 8


def test_each_stage_uses_its_own_conversions_in_either_order():
    stage1 = sequence(1, stage_values(ERRORS))
    stage2 = sequence(2, stage_values([-value for value in ERRORS], plus=300, minus=-290))
    assert codes_from_conversions(stage2 + stage1, 2, 0) == [-value for value in ERRORS]
    assert codes_from_conversions(stage1[::-1] + stage2, 1, 0) == ERRORS


def test_averaged_codes_round_half_up():
    # summed over two, C0 less B- is 3 and B+ less C4 is -3
    values = [[260, 260], [-256, -256], [-254, -255], [-256, -256], [-256, -256], [-256, -256],
              [262, 261], [260, 260], [260, 260], [260, 260]]
    codes = codes_from_conversions(sequence(1, values), 1, 1)
    assert codes[0] == 2
    assert codes[4] == -1
    assert codes[1:4] == [0, 0, 0]


def test_codes_clamp_to_eight_bits():
    codes = codes_from_conversions(sequence(1, stage_values([200, -300, 0, 0, 0, 0, 0, 0])), 1, 0)
    assert codes[:2] == [127, -128]


@pytest.mark.parametrize("conversions", [
    [],
    sequence(1, stage_values(ERRORS)[:9]),
    sequence(1, stage_values(ERRORS), guard=False),
    sequence(1, stage_values(ERRORS)) + [Conversion(0.0, 1, 4, 0, 0)],
    sequence(1, stage_values(ERRORS)) + [Conversion(0.0, 1, GUARD, 0, 0)],
    sequence(2, stage_values(ERRORS)),
])
def test_incomplete_or_doubled_sequence_fails(conversions):
    with pytest.raises(MeasurementError):
        codes_from_conversions(conversions, 1, 0)


def test_too_few_for_the_average_fails():
    with pytest.raises(MeasurementError):
        codes_from_conversions(sequence(1, stage_values(ERRORS)), 1, 1)
