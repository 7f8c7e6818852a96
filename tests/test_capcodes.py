# ------------------------------------------------------------------------------
# test_capcodes.py  expected error codes from capacitor values
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from waspcal.capcodes import (drawn_codes, expected_codes, largest_distance, mim_sizes, plate_capacitances,
                              subcircuit)
from waspcal.linearity import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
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


def kit_values(sizes):
    # the kit's area-only MIM model at nominal
    return {name: 2e-15 * (width + 0.15) * (length + 0.15) for name, (width, length) in sizes.items()}


def test_stage2_netlist_gives_zero_codes_and_a_skew_a_quarter_of_stage1():
    sizes = mim_sizes((ROOT / "analog" / "stage2.sp").read_text())
    assert all(f"XCF{side}{unit}" in sizes for side in "PN" for unit in range(4))
    assert all(f"XC{k}{half}{side}" in sizes for side in "PN" for half in "AB" for k in range(8))
    values = kit_values(sizes)
    assert expected_codes(values, stage=2) == pytest.approx([0] * 8, abs=1e-9)
    codes = expected_codes(skew(values, 3, 1.01), stage=2)
    assert codes[3] == pytest.approx(0.32)
    assert codes[4] == pytest.approx(0, abs=1e-9)


def test_largest_distance_in_either_order_and_sign():
    measured = [0.5, -1.5, 1.25, 0.0]
    expected = [0.0, 0.0, 0.0, 0.25]
    assert largest_distance(measured, expected) == pytest.approx(1.5)
    assert largest_distance(measured[::-1], expected[::-1]) == pytest.approx(1.5)
    assert largest_distance(expected, measured) == pytest.approx(1.5)
    assert largest_distance([1.28, 0.0], [1.28, 0.0]) == 0


@pytest.mark.parametrize("measured, expected", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, float("nan")], [0.0, 0.0]),
])
def test_largest_distance_of_garbled_records_fails(measured, expected):
    with pytest.raises(MeasurementError):
        largest_distance(measured, expected)


# ------------------------------------------------------------------------------
# Drawn core: capacitance between each unit's plates
# ------------------------------------------------------------------------------
def drawn_core(extra=()):
    """A flat core as the extraction writes it: one MIM a unit, then capacitors."""
    lines = [".subckt mdac1 TOPP TOPN OUTP OUTN VSS"]
    count = 0
    for side in "PN":
        for _ in range(4):
            lines.append(f"X{count} TOP{side} OUT{side} sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32")
            count += 1
        for k in range(8):
            for _ in range(2):
                lines.append(f"X{count} TOP{side} DAC{k}{side} sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32")
                count += 1
    lines += ["C0 TOPP VSS 61.2f", "C1 DAC3P VSS 4.1f", *extra, ".ends"]
    return "\n".join(lines) + "\n"


def drawn_codes_of(text):
    core = subcircuit(text, "mdac1")
    return drawn_codes(plate_capacitances(core, lambda size: 2e-15 * (size[0] + 0.15) * (size[1] + 0.15)))


def test_drawn_core_without_coupling_has_zero_codes():
    assert drawn_codes_of(drawn_core()) == pytest.approx([0] * 8, abs=1e-12)


def test_coupling_onto_one_unit_raises_its_code_by_its_share_of_cf():
    unit = 2e-15 * 4.47 * 4.47
    codes = drawn_codes_of(drawn_core(["C7 DAC3P TOPP 0.2f"]))
    assert codes[3] == pytest.approx(128 * 0.2e-15 / (4 * unit))
    assert codes[3] > 0
    assert codes[4] == pytest.approx(0, abs=1e-12)


def test_coupling_onto_feedback_lowers_every_code():
    unit = 2e-15 * 4.47 * 4.47
    codes = drawn_codes_of(drawn_core(["C7 OUTN TOPN 0.5f"]))
    want = 64 * (4 * unit / (4 * unit + 0.5e-15) - 1)
    assert all(code == pytest.approx(want) for code in codes)
    assert want < 0


def test_drawn_core_with_a_missing_pair_fails():
    text = drawn_core().replace("DAC6N", "DAC6X")
    with pytest.raises(MeasurementError):
        drawn_codes_of(text)


@pytest.mark.parametrize("line", ["C7 DAC3P TOPP 0.2q", "X99 TOPP DAC3P sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 m=2"])
def test_drawn_core_refuses_what_it_cannot_read(line):
    with pytest.raises(MeasurementError):
        drawn_codes_of(drawn_core([line]))
