# ------------------------------------------------------------------------------
# test_transient.py  start-up and power from transients
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from waspcal.linearity import MeasurementError
from waspcal.transient import (average_power, cycle_edges, edge_difference, falling_edges, largest_difference,
                              read_wrdata, startup_cycles)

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


def clock(periods=5, high=0.5, vdd=1.8, step=0.1e-9, edge=1e-9):
    """Clock of the given period count with 1 ns edges, high for the first part of each period."""
    points = [(0.0, 0.0)]
    for index in range(periods):
        start = index * PERIOD
        points += [(start + 10e-9, 0.0), (start + 10e-9 + edge, vdd),
                   (start + high * PERIOD, vdd), (start + high * PERIOD + edge, 0.0)]
    time = np.arange(0, periods * PERIOD, step)
    return time, np.interp(time, *zip(*points))


def test_falling_edges_at_their_crossing():
    time, wave = clock()
    edges = falling_edges(time, wave, 0.9, 0, time[-1])
    assert edges == pytest.approx(np.arange(5) * PERIOD + 200.5e-9, abs=1e-13)


def test_rising_edges_are_not_taken():
    time, wave = clock()
    edges = falling_edges(time, 1.8 - wave, 0.9, 0, time[-1])
    assert edges == pytest.approx(np.arange(5) * PERIOD + 10.5e-9, abs=1e-13)


def test_falling_edges_keep_to_the_window():
    time, wave = clock()
    edges = falling_edges(time, wave, 0.9, PERIOD, 3 * PERIOD)
    assert edges == pytest.approx(np.array([1, 2]) * PERIOD + 200.5e-9, abs=1e-13)


@pytest.mark.parametrize("values", [[0, 1], [0, float("nan"), 1]])
def test_falling_edges_of_garbled_wave_fail(values):
    with pytest.raises(MeasurementError):
        falling_edges([0, 1e-9, 2e-9], values, 0.5, 0, 2e-9)


def test_cycle_edges_accepts_a_regular_train():
    edges = np.arange(5) * PERIOD + 200e-9
    assert list(cycle_edges(edges, PERIOD, 5)) == list(edges)


def test_missing_or_extra_edge_fails():
    edges = np.arange(6) * PERIOD + 200e-9
    with pytest.raises(MeasurementError):
        cycle_edges(np.delete(edges, 3), PERIOD, 6)
    with pytest.raises(MeasurementError):
        cycle_edges(np.delete(edges, 3), PERIOD, 5)
    with pytest.raises(MeasurementError):
        cycle_edges(np.sort(np.append(edges[:-1], 1.3 * PERIOD)), PERIOD, 6)
    with pytest.raises(MeasurementError):
        cycle_edges([], PERIOD, 3)


def test_largest_difference_picks_the_worst_of_either_sign_in_either_order():
    time = np.linspace(0, 4e-6, 4001)
    plus = np.full_like(time, 0.9)
    minus = np.full_like(time, 0.9)
    plus[1000] += 0.004
    minus[3000] += 0.012
    forward = largest_difference(time, plus, minus, [1e-6, 3e-6])
    backward = largest_difference(time, plus, minus, [3e-6, 1e-6])
    assert forward == pytest.approx(0.012, abs=1e-12)
    assert backward == pytest.approx(0.012, abs=1e-12)
    assert largest_difference(time, plus, minus, [1e-6]) == pytest.approx(0.004, abs=1e-12)
    assert largest_difference(time, minus, plus, [1e-6]) == pytest.approx(0.004, abs=1e-12)


def test_largest_difference_without_instants_or_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        largest_difference(time, time, time, [])
    with pytest.raises(MeasurementError):
        largest_difference(time, time, time, [2e-6])


def test_edge_difference_reads_at_the_falling_edge():
    time, wave = clock()
    # a 5 mV difference where the clock falls, 50 mV where it rises
    difference = np.where(np.abs((time % PERIOD) - 200.5e-9) < 0.3e-9, 0.005, 0.0)
    difference += np.where(np.abs((time % PERIOD) - 10.5e-9) < 0.3e-9, 0.050, 0.0)
    plus, minus = 0.9 + difference / 2, 0.9 - difference / 2
    assert edge_difference(time, wave, plus, minus, 0.9, 0, PERIOD, 5) == pytest.approx(0.005, abs=1e-12)
    assert edge_difference(time, 1.8 - wave, plus, minus, 0.9, 0, PERIOD, 5) == pytest.approx(0.05, abs=1e-12)


def test_edge_difference_with_a_lost_edge_fails():
    time, wave = clock()
    wave = wave.copy()
    wave[(time > 2 * PERIOD) & (time < 3 * PERIOD)] = 1.8
    with pytest.raises(MeasurementError):
        edge_difference(time, wave, wave, wave, 0.9, 0, PERIOD, 5)
