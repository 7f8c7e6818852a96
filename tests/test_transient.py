# ------------------------------------------------------------------------------
# test_transient.py  start-up and power from transients
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from waspcal.linearity import MeasurementError
from waspcal.transient import average_power, read_wrdata, startup_cycles

PERIOD = 400e-9


def settling(cycles_to_settle, offset=0.3):
    time = np.linspace(0, 20 * PERIOD, 20001)
    values = 0.9 + offset * np.clip(1 - time / (cycles_to_settle * PERIOD), 0, None)
    return time, values


def instants(count=20):
    return (np.arange(count) + 0.9) * PERIOD


def test_startup_counts_cycles():
    time, values = settling(5)
    assert startup_cycles(time, [np.full_like(time, 0.9)], instants(), 0.9) == 1
    # within 20 mV of 0.9 V once the ramp is under 1/15 of its start
    assert startup_cycles(time, [values], instants(), 0.9) == 5


def test_startup_takes_the_slowest_amplifier_in_either_order():
    time, fast = settling(2)
    _, slow = settling(7)
    assert startup_cycles(time, [fast, slow], instants(), 0.9) == 7
    assert startup_cycles(time, [slow, fast], instants(), 0.9) == 7


def test_startup_sees_a_late_excursion():
    time, values = settling(2)
    values = values.copy()
    values[(time > 10.5 * PERIOD) & (time < 11.2 * PERIOD)] += 0.05
    assert startup_cycles(time, [values], instants(), 0.9) == 12


def test_startup_never_settled_fails():
    time, values = settling(2)
    with pytest.raises(MeasurementError):
        startup_cycles(time, [values + 0.05], instants(), 0.9)


def test_startup_outside_record_fails():
    time, values = settling(2)
    with pytest.raises(MeasurementError):
        startup_cycles(time, [values], instants(25), 0.9)


def test_power_of_a_known_square_wave():
    time = np.linspace(0, 4e-6, 40001)
    current = np.where((time % 1e-6) < 0.25e-6, 4e-3, 0.0)
    voltage = np.full_like(time, 1.8)
    assert average_power(time, current, voltage, 0, 4e-6) == pytest.approx(1.8e-3, rel=2e-3)


def test_power_window_is_respected():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, 1e-3, 3e-3)
    voltage = np.full_like(time, 1.0)
    assert average_power(time, current, voltage, 0, 1e-6) == pytest.approx(1e-3, rel=2e-3)
    assert average_power(time, current, voltage, 1e-6, 2e-6) == pytest.approx(3e-3, rel=2e-3)


def test_power_window_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        average_power(time, time, time, 0, 2e-6)


def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) i(vdd)\n 0 1 2\n 1e-9 3 4\n")
    table = read_wrdata(path)
    assert list(table["v(a)"]) == [1, 3]
    assert list(table["i(vdd)"]) == [2, 4]


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1\n", " time v(a)\n 0 x\n"])
def test_wrdata_short_or_garbled_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path)
