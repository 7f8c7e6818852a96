# ------------------------------------------------------------------------------
# transient.py  start-up and power from a transient record
# ------------------------------------------------------------------------------
import numpy as np

from .linearity import MeasurementError


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, as a dict of arrays keyed by vector name."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise MeasurementError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} has a row of the wrong width")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a value that is not a number") from error
    return {name: table[:, column] for column, name in enumerate(header)}


def sample_at(time, values, instants):
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("a sampling instant lies outside the record")
    return np.interp(instants, time, values)


def falling_edges(time, values, level, start, stop):
    """Instants between start and stop where values fall through level,
    interpolated between the samples on either side."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("a wave needs two or more samples on its own time axis")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("a wave holds a value that is not a number")
    above = values > level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    instants = time[index] + (before - level) / (before - after) * (time[index + 1] - time[index])
    return instants[(instants >= start) & (instants <= stop)]


def cycle_edges(edges, period, count, tolerance=0.1):
    """The edges, checked to be exactly count of them, one period apart."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) != count:
        raise MeasurementError(f"{len(edges)} edges found, {count} expected")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - period) > tolerance * period):
        raise MeasurementError("an edge is missing or doubled, edges are not one period apart")
    return edges


def largest_difference(time, plus, minus, instants):
    """Largest magnitude of plus - minus at the instants."""
    if len(instants) == 0:
        raise MeasurementError("no instant to sample")
    difference = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    return float(np.max(np.abs(sample_at(time, difference, instants))))


def edge_difference(time, phase, plus, minus, level, start, period, count):
    """Largest magnitude of plus - minus where the phase falls, which it must
    do count times, one period apart, from start."""
    edges = falling_edges(time, phase, level, start, start + count * period)
    return largest_difference(time, plus, minus, cycle_edges(edges, period, count))


def startup_cycles(time, common_modes, instants, target, window=0.020):
    """Cycles until every common mode lies within window of target at every
    later instant, one instant at the end of each cycle. A circuit that is on
    target at the first instant took one cycle."""
    if len(instants) < 2:
        raise MeasurementError("start-up needs at least two sampling instants")
    if not common_modes:
        raise MeasurementError("no common mode to judge")
    good = np.ones(len(instants), dtype=bool)
    for values in common_modes:
        good &= np.abs(sample_at(time, values, instants) - target) <= window
    if not good[-1]:
        raise MeasurementError("a common mode is still off target at the end of the record")
    last_bad = np.flatnonzero(~good)
    return 1 if len(last_bad) == 0 else int(last_bad[-1]) + 2


def average_power(time, current, voltage, start, stop):
    """Mean power delivered by a source between start and stop, with current
    taken as flowing out of its positive terminal into the circuit."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the power window lies outside the record")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = np.interp(grid, time, np.asarray(current) * np.asarray(voltage))
    return float(np.trapezoid(power, grid) / (stop - start))
