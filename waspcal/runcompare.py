# ------------------------------------------------------------------------------
# runcompare.py  code-for-code comparison of two runs' tables
# ------------------------------------------------------------------------------
import csv

from .linearity import MeasurementError


def read_table(path, keys, fields):
    """Rows of a run's CSV table as (key, values) pairs in file order, each a
    tuple of strings taken from the named columns."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None
    if not rows:
        raise MeasurementError(f"{path} holds no rows")
    table = []
    for number, row in enumerate(rows, 2):
        if None in row or any(row.get(name) in (None, "") for name in keys + fields):
            raise MeasurementError(f"{path} line {number} lacks a column")
        table.append((tuple(row[name] for name in keys), tuple(row[name] for name in fields)))
    return table


def differences(reference, checked):
    """Rows whose values differ between two tables of the same keys, as
    (key, reference values, checked values)."""
    if [key for key, _ in reference] != [key for key, _ in checked]:
        raise MeasurementError("the two runs hold different rows")
    return [(key, want, got) for (key, want), (_, got) in zip(reference, checked) if want != got]
