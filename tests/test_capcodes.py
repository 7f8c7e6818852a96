# ------------------------------------------------------------------------------
# test_capcodes.py  expected error codes from capacitor values
# ------------------------------------------------------------------------------
import pytest

from waspcal.capcodes import expected_codes, mim_sizes
from waspcal.linearity import MeasurementError

UNIT = 40e-15


def nominal():
    values = {}
    for side in "PN":
        for unit in range(4):
            values[f"XCF{side}{unit}"] = UNIT
        for k in range(8):
            values[f"XC{k}A{side}"] = UNIT
            values[f"XC{k}B{side}"] = UNIT
    return values


def skew(values, k, factor):
    for name in [f"XC{k}A{side}" for side in "PN"] + [f"XC{k}B{side}" for side in "PN"]:
        values[name] *= factor
    return values


def test_nominal_array_has_zero_codes():
    assert expected_codes(nominal()) == pytest.approx([0] * 8, abs=1e-12)


def test_skewed_units_give_signed_codes():
    values = skew(skew(nominal(), 2, 1.01), 5, 0.99)
    codes = expected_codes(values)
    assert codes[2] == pytest.approx(1.28)
    assert codes[5] == pytest.approx(-1.28)
    assert codes[0] == pytest.approx(0, abs=1e-12)


def test_one_unit_of_one_side_is_a_quarter():
    values = nominal()
    values["XC3AP"] *= 1.01
    assert expected_codes(values)[3] == pytest.approx(0.32)


def test_larger_feedback_lowers_every_code():
    values = nominal()
    for unit in range(4):
        values[f"XCFP{unit}"] *= 1.01
    codes = expected_codes(values)
    assert all(code == pytest.approx(128 * (1 / 1.01 - 1) / 2) for code in codes)


def test_stage2_step_is_a_quarter_of_stage1():
    values = skew(nominal(), 4, 1.01)
    assert expected_codes(values, stage=2)[4] == pytest.approx(expected_codes(values, stage=1)[4] / 4)


def test_missing_capacitor_fails():
    values = nominal()
    del values["XC6BN"]
    with pytest.raises(MeasurementError):
        expected_codes(values)


def test_sizes_read_from_netlist():
    text = "XC2AP TOPP DAC2P sky130_fd_pr__cap_mim_m3_1 W=4.3647 L=4.32\nR1 a b 1k\n"
    assert mim_sizes(text) == {"XC2AP": (4.3647, 4.32)}


@pytest.mark.parametrize("text", [
    "XC2AP TOPP DAC2P sky130_fd_pr__cap_mim_m3_1 W=4.3\n",
    "XC2AP TOPP DAC2P sky130_fd_pr__cap_mim_m3_1 W=4 L=4\nXC2AP A B sky130_fd_pr__cap_mim_m3_1 W=4 L=4\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(MeasurementError):
        mim_sizes(text)
