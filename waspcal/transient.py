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
