# ------------------------------------------------------------------------------
# test_runcompare.py  code-for-code comparison of two runs
# ------------------------------------------------------------------------------
import pytest

from waspcal import runcompare
from waspcal.linearity import MeasurementError

RAMP = "input_v,code,raw\n-0.100000,426,700000\n0.000000,512,800000\n0.100000,598,900000\n"


def table(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return runcompare.read_table(path, ["input_v"], ["code", "raw"])


def test_equal_runs_differ_nowhere(tmp_path):
    assert runcompare.differences(table(tmp_path, "a.csv", RAMP), table(tmp_path, "b.csv", RAMP)) == []


def test_one_raw_word_is_reported_with_both_values(tmp_path):
    moved = RAMP.replace("512,800000", "512,800001")
    found = runcompare.differences(table(tmp_path, "a.csv", RAMP), table(tmp_path, "b.csv", moved))
    assert found == [(("0.000000",), ("512", "800000"), ("512", "800001"))]


def test_both_orders_report_the_same_row(tmp_path):
    moved = RAMP.replace("598,900000", "597,899990")
    first = runcompare.differences(table(tmp_path, "a.csv", RAMP), table(tmp_path, "b.csv", moved))
    second = runcompare.differences(table(tmp_path, "b.csv", moved), table(tmp_path, "a.csv", RAMP))
    assert [key for key, _, _ in first] == [key for key, _, _ in second] == [("0.100000",)]
    assert first[0][1] == second[0][2]


def test_a_missing_row_fails(tmp_path):
    short = "\n".join(RAMP.splitlines()[:3]) + "\n"
    with pytest.raises(MeasurementError):
        runcompare.differences(table(tmp_path, "a.csv", RAMP), table(tmp_path, "b.csv", short))


@pytest.mark.parametrize("text", ["", "input_v,code\n0.1,512\n", "input_v,code,raw\n0.1,512\n",
                                  "input_v,code,raw\n0.1,512,,\n"])
def test_a_garbled_table_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        table(tmp_path, "bad.csv", text)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        runcompare.read_table(tmp_path / "none.csv", ["input_v"], ["code"])
