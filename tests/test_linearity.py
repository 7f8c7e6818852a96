# ------------------------------------------------------------------------------
# test_linearity.py  best-fit code error
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from waspcal.linearity import MeasurementError, best_fit_error, subrange_jumps, trim_failures


def test_perfect_line_has_no_error():
    inputs = np.linspace(-0.6, 0.6, 35)
    assert best_fit_error(inputs, 512 + inputs / 1.2 * 1024) == pytest.approx(0, abs=1e-9)


def test_known_bump_is_measured_at_its_size():
    inputs = np.arange(20.0)
    codes = 3 * inputs + 7
    codes[10] += 2.0
    # the fit absorbs 1/20 of the bump through the offset and none through the slope
    slope, offset = np.polyfit(inputs, codes, 1)
    expected = abs(codes[10] - (slope * 10 + offset))
    assert best_fit_error(inputs, codes) == pytest.approx(expected)
    assert 1.6 < expected < 2.0


def test_error_scales_with_the_bump():
    inputs = np.arange(20.0)
    small = 3 * inputs
    small[5] += 1.0
    large = 3 * inputs
    large[5] += 2.0
    assert best_fit_error(inputs, large) == pytest.approx(2 * best_fit_error(inputs, small))


def test_worst_point_found_in_either_order():
    inputs = np.arange(30.0)
    codes = 2 * inputs
    codes[3] += 0.5
    codes[25] -= 1.5
    forward = best_fit_error(inputs, codes)
    backward = best_fit_error(inputs[::-1], codes[::-1])
    assert forward == pytest.approx(backward)
    assert forward > 1.2


def test_sign_of_error_does_not_matter():
    inputs = np.arange(20.0)
    up = inputs.copy()
    up[7] += 1
    down = inputs.copy()
    down[7] -= 1
    assert best_fit_error(inputs, up) == pytest.approx(best_fit_error(inputs, down))


@pytest.mark.parametrize("inputs, codes", [
    ([], []),
    ([0.1, 0.2], [1, 2]),
    ([0.1, 0.2, 0.3], [1, 2]),
    ([0.1, 0.1, 0.1], [1, 2, 3]),
    ([0.1, float("nan"), 0.3], [1, 2, 3]),
])
def test_short_or_garbled_record_fails(inputs, codes):
    with pytest.raises(MeasurementError):
        best_fit_error(inputs, codes)


def staircase(step_at, size):
    inputs = np.linspace(-0.59, 0.59, 21)
    subranges = np.clip(np.floor((inputs + 0.075) / 0.15).astype(int), -3, 3)
    codes = 512 + inputs / 1.2 * 1024
    codes = codes + np.where(subranges >= step_at, size, 0.0)
    return inputs, codes, subranges


def test_jump_found_at_its_boundary_with_its_sign():
    inputs, codes, subranges = staircase(-1, -1.28)
    jumps = subrange_jumps(inputs, codes, subranges)
    assert jumps[-1] == pytest.approx(-1.28, abs=0.05)
    assert all(abs(value) < 0.05 for key, value in jumps.items() if key != -1)


def test_jumps_of_both_signs_in_either_order():
    inputs, codes, subranges = staircase(-1, -1.28)
    codes = codes + np.where(subranges >= 2, 1.28, 0.0)
    forward = subrange_jumps(inputs, codes, subranges)
    backward = subrange_jumps(inputs[::-1], codes[::-1], subranges[::-1])
    assert forward == pytest.approx(backward, abs=1e-9)
    assert forward[-1] == pytest.approx(-1.28, abs=0.05)
    assert forward[2] == pytest.approx(1.28, abs=0.05)


def test_jump_doubles_with_its_cause():
    inputs, small, subranges = staircase(1, 1.0)
    _, large, _ = staircase(1, 2.0)
    assert subrange_jumps(inputs, large, subranges)[1] == pytest.approx(
        2 * subrange_jumps(inputs, small, subranges)[1], rel=1e-6)


def test_jumps_of_garbled_record_fail():
    with pytest.raises(MeasurementError):
        subrange_jumps([0.1, 0.2, 0.3], [1, 2], [0, 0, 1])


BOUNDARIES = ["C1", "C2", "C3", "C4", "C5", "C6"]
SKEWED = ["C2", "C5"]


def jumps_of(**values):
    jumps = dict.fromkeys(BOUNDARIES, 0.0)
    jumps.update(values)
    return jumps


def test_trim_that_removes_the_skew_passes():
    before = jumps_of(C2=1.28, C5=-1.28, C3=0.2)
    after = jumps_of(C2=0.1, C5=-0.3, C3=0.2)
    assert trim_failures(before, after, BOUNDARIES, SKEWED, 0.64) == []


def test_skew_not_seen_before_trim_fails():
    failures = trim_failures(jumps_of(C2=1.28, C5=-0.5), jumps_of(), BOUNDARIES, SKEWED, 0.64)
    assert len(failures) == 1 and "C5" in failures[0]
    failures = trim_failures(jumps_of(C2=0.5, C5=-1.28), jumps_of(), BOUNDARIES, SKEWED, 0.64)
    assert len(failures) == 1 and "C2" in failures[0]


def test_untrimmed_boundary_of_either_sign_fails_even_if_not_skewed():
    before = jumps_of(C2=1.28, C5=-1.28)
    for value in (5.0, -5.0, 0.7, -0.7):
        failures = trim_failures(before, jumps_of(C3=value), BOUNDARIES, SKEWED, 0.64)
        assert len(failures) == 1 and "C3" in failures[0]
    failures = trim_failures(before, jumps_of(C1=5.0, C6=-5.0), BOUNDARIES, SKEWED, 0.64)
    assert len(failures) == 2


def test_jump_at_the_limit_after_trim_fails():
    before = jumps_of(C2=1.28, C5=-1.28)
    assert trim_failures(before, jumps_of(C4=0.64), BOUNDARIES, SKEWED, 0.64)
    assert trim_failures(before, jumps_of(C4=0.63), BOUNDARIES, SKEWED, 0.64) == []


def test_missing_or_garbled_boundary_fails():
    before = jumps_of(C2=1.28, C5=-1.28)
    after = jumps_of()
    del after["C6"]
    assert trim_failures(before, after, BOUNDARIES, SKEWED, 0.64)
    assert trim_failures(before, jumps_of(C1=float("nan")), BOUNDARIES, SKEWED, 0.64)
    partial = dict(before)
    del partial["C2"]
    assert trim_failures(partial, jumps_of(), BOUNDARIES, SKEWED, 0.64)
    with pytest.raises(MeasurementError):
        trim_failures(before, jumps_of(), BOUNDARIES, ["C7"], 0.64)
