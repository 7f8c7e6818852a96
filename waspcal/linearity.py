# ------------------------------------------------------------------------------
# linearity.py  code error from the best-fit line
# ------------------------------------------------------------------------------
import numpy as np


class MeasurementError(ValueError):
    pass


def best_fit_error(inputs, codes):
    """Largest distance, in LSB, of a code from the least-squares line through
    the codes against their inputs."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(codes, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasurementError("inputs and codes must be two equal one-dimensional records")
    if len(x) < 3:
        raise MeasurementError("a best-fit line needs at least three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a record holds a value that is not a number")
    if np.ptp(x) == 0:
        raise MeasurementError("the inputs do not move")
    slope, offset = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (slope * x + offset))))


def subrange_jumps(inputs, codes, subranges):
    """Step of the transfer at each boundary between neighbouring stage-1
    subranges, in LSB. One slope is fitted through all points with an offset of
    its own for each subrange, and a jump is an offset less the one below it.
    Keyed by the upper subrange's decision."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(codes, dtype=float)
    d = np.asarray(subranges)
    if not (x.shape == y.shape == d.shape) or len(x) < 3:
        raise MeasurementError("inputs, codes and subranges must be equal records of three or more")
    present = sorted(set(d.tolist()))
    design = np.column_stack([x] + [(d == value).astype(float) for value in present])
    solution, _, rank, _ = np.linalg.lstsq(design, y, rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("each subrange needs points enough to fix its offset")
    offsets = dict(zip(present, solution[1:]))
    return {upper: float(offsets[upper] - offsets[lower])
            for lower, upper in zip(present, present[1:]) if upper == lower + 1}


def trim_failures(before, after, boundaries, skewed, limit):
    """Reasons that a trim falls short, from the jumps before and after it,
    each a dict keyed by boundary. A skewed boundary must jump by more than
    limit before trim, and every boundary by less than limit after it. A
    boundary missing from either record is a failure."""
    failures = []
    for name, jumps in (("before", before), ("after", after)):
        missing = [key for key in boundaries if key not in jumps or not np.isfinite(jumps[key])]
        if missing:
            failures.append(f"no jump {name} trim at {', '.join(map(str, missing))}")
    for key in skewed:
        if key not in boundaries:
            raise MeasurementError(f"skewed boundary {key} is not among the boundaries")
        if key in before and np.isfinite(before[key]) and abs(before[key]) <= limit:
            failures.append(f"{key} jumps {before[key]:+.3f} LSB before trim, within {limit}")
    for key in boundaries:
        if key in after and np.isfinite(after[key]) and abs(after[key]) >= limit:
            failures.append(f"{key} jumps {after[key]:+.3f} LSB after trim, not below {limit}")
    return failures
