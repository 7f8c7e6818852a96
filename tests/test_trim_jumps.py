# ------------------------------------------------------------------------------
# test_trim_jumps.py  make trim jumps on a synthetic ramp
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import converter, ramp, trim_flow
from waspcal.correction import corrected_value, output_code
from waspcal.linearity import MeasurementError, trim_failures

NAMES = [f"C{k}" for k in trim_flow.COMPARATORS]
SKEWED = [f"C{k}" for k in sorted(converter.SKEW)]
FULL_SCALE = 2 * (converter.VRP - converter.VRN)
IDEAL = [0.0] * 8
SKEW = [0.0, 0.0, 0.01, 0.0, 0.0, -0.01, 0.0, 0.0]
ZERO = [0] * 16
# 1.28 LSB rounded to 1/8 LSB, C2 up and C5 down
TRIM = [0, 0, 10, 0, 0, -10, 0, 0] + [0] * 8
# Within 2 LSB the ramp's end points stay in range, and 2 LSB spans eight
# steps of the back end.
OFFSETS = np.random.default_rng(2024).uniform(-16.0, 16.0, 100)


def thermometer(count):
    return (1 << count) - 1


def convert(volts, offset, errors):
    """Raw word of an ideal pipeline whose stage-1 units Ck are 1 + errors[k]
    of their nominal size, offset in 1/8 LSB. The back end resolves 4 units
    (half an LSB)."""
    level = volts / FULL_SCALE * 8192 + offset
    comparators = [level > (2 * k - 7) * 512 for k in range(1, 7)]
    bits = [1] + comparators + [0]
    residue = level - sum(1024 * (1 + error) * (bit - 0.5) for error, bit in zip(errors, bits))

    count = sum(residue > (2 * k - 7) * 128 for k in range(1, 7))
    residue -= 256 * (count - 3)
    raw = thermometer(sum(comparators)) | thermometer(count) << 6
    for index, weight in enumerate((128, 64, 32, 16)):
        step = 1 if residue > weight / 4 else -1 if residue < -weight / 4 else 0
        residue -= weight * step
        raw |= {-1: 0b00, 0: 0b01, 1: 0b11}[step] << (12 + 2 * index)
    flash = int(np.floor(residue / 4 + 0.5)) + 3
    assert 0 <= flash <= 7
    return raw | thermometer(flash) << 20


def ramp_jumps(folder, offset, errors, applied, read=None, values=ramp.VALUES):
    """Jumps that make trim reads from a ramp logged with the codes applied
    and read back under the codes read."""
    raws = [convert(volts, offset, errors) for volts in values]
    logged = [output_code(corrected_value(raw, applied)) for raw in raws]
    converter.write_table(folder / "ramp.csv", values, logged, raws)
    return trim_flow.jumps(folder, folder / "read.csv", applied if read is None else read)


# ------------------------------------------------------------------------------
# Synthetic converter
# ------------------------------------------------------------------------------
def test_ideal_pipeline_is_within_a_quarter_lsb():
    for volts in np.linspace(-0.59, 0.59, 97):
        exact = volts / FULL_SCALE * 8192 + 4096 + 9.0
        assert abs(corrected_value(convert(volts, 9.0, IDEAL), ZERO) - exact) <= 2.0


def test_skewed_units_step_at_their_own_boundaries(tmp_path):
    jumps = ramp_jumps(tmp_path, 9.0, SKEW, ZERO)
    assert jumps["C2"] == pytest.approx(-1.28, abs=0.3)
    assert jumps["C5"] == pytest.approx(1.28, abs=0.3)
    assert all(abs(jumps[name]) < 0.5 for name in NAMES if name not in SKEWED)


# ------------------------------------------------------------------------------
# Separation at the ramp's inputs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", OFFSETS)
def test_trim_separates_at_every_offset(tmp_path, offset):
    ideal = ramp_jumps(tmp_path, offset, IDEAL, ZERO)
    before = ramp_jumps(tmp_path, offset, SKEW, ZERO)
    after = ramp_jumps(tmp_path, offset, SKEW, TRIM)
    assert max(abs(value) for value in ideal.values()) < trim_flow.LIMIT
    assert trim_failures(before, after, NAMES, SKEWED, trim_flow.LIMIT) == []


def test_boundary_list_reads_an_ideal_converter_within_a_fifth_of_an_lsb(tmp_path):
    worst = max(max(abs(value) for value in
                    ramp_jumps(tmp_path, offset, IDEAL, ZERO, values=ramp.BOUNDARY_VALUES).values())
                for offset in OFFSETS)
    assert worst < 0.2


@pytest.mark.parametrize("offset", OFFSETS[:20])
def test_trim_separates_on_the_boundary_list(tmp_path, offset):
    before = ramp_jumps(tmp_path, offset, SKEW, ZERO, values=ramp.BOUNDARY_VALUES)
    after = ramp_jumps(tmp_path, offset, SKEW, TRIM, values=ramp.BOUNDARY_VALUES)
    assert trim_failures(before, after, NAMES, SKEWED, trim_flow.LIMIT) == []
    assert max(abs(value) for value in after.values()) < 0.35


def test_boundary_list_keeps_three_points_each_side_of_every_threshold():
    for threshold in ramp.THRESHOLDS:
        below = [v for v in ramp.BOUNDARY_VALUES if threshold - 0.03 < v < threshold]
        above = [v for v in ramp.BOUNDARY_VALUES if threshold < v < threshold + 0.03]
        assert len(below) == len(above) == 3
        assert min(abs(v - threshold) for v in below + above) > 0.025 - 1e-9


def test_unknown_input_list_fails(monkeypatch):
    monkeypatch.setenv("WASPCAL_RAMP", "dense")
    with pytest.raises(MeasurementError):
        ramp.input_list()


# ------------------------------------------------------------------------------
# Logged codes
# ------------------------------------------------------------------------------
def test_code_that_disagrees_with_its_value_fails(tmp_path):
    raws = [convert(volts, 9.0, SKEW) for volts in ramp.VALUES]
    logged = [output_code(corrected_value(raw, TRIM)) for raw in raws]
    logged[7] += 1
    converter.write_table(tmp_path / "ramp.csv", ramp.VALUES, logged, raws)
    with pytest.raises(MeasurementError):
        trim_flow.jumps(tmp_path, tmp_path / "read.csv", TRIM)


def test_trimmed_ramp_read_without_its_codes_fails(tmp_path):
    # C2's 10 units lower every code below its boundary by one or two
    with pytest.raises(MeasurementError):
        ramp_jumps(tmp_path, 9.0, SKEW, TRIM, read=ZERO)


@pytest.mark.parametrize("text", ["input_v,code,raw\n0.1,512,x\n", "input_v,code\n0.1,512\n",
                                  "input_v,code,raw\n0.1,512\n", "input_v,code,raw\n"])
def test_unreadable_table_fails(tmp_path, text):
    (tmp_path / "ramp.csv").write_text(text)
    with pytest.raises(MeasurementError):
        trim_flow.jumps(tmp_path, tmp_path / "read.csv", ZERO)
