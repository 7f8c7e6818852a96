# ------------------------------------------------------------------------------
# capcodes.py  expected error codes from the netlist's capacitors
# ------------------------------------------------------------------------------
import math
import re

from .linearity import MeasurementError

INSTANCE = re.compile(r"^(XC\w+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.I)
VALUE = re.compile(r"\b([WL])\s*=\s*([0-9.eE+-]+)", re.I)

# one LSB of the stage's sub-DAC unit, input-referred
STEP_LSB = {1: 128.0, 2: 32.0}


def mim_sizes(text):
    """W and L of every MIM instance at the top of a subcircuit text, by name."""
    sizes = {}
    for line in text.splitlines():
        match = INSTANCE.match(line.strip())
        if not match:
            continue
        values = {key.upper(): float(number) for key, number in VALUE.findall(match.group(4))}
        if set(values) != {"W", "L"}:
            raise MeasurementError(f"{match.group(1)} lacks W or L")
        name = match.group(1).upper()
        if name in sizes:
            raise MeasurementError(f"{name} is defined twice")
        sizes[name] = (values["W"], values["L"])
    return sizes


def _side_sum(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError("missing capacitor " + ", ".join(missing))
    return sum(values[name] for name in names)


def expected_codes(values, stage=1):
    """Error code of each sub-DAC capacitor C0 to C7, in LSB, from capacitor
    values keyed by instance name (units XCkA/XCkB and XCFsu of each side s).

    The code is the jump that switching Ck makes, less the ideal step:
    step x ((CkP / CFP + CkN / CFN) - 1)."""
    feedback = {side: _side_sum(values, [f"XCF{side}{unit}" for unit in range(4)]) for side in "PN"}
    codes = []
    for k in range(8):
        ratio = sum(_side_sum(values, [f"XC{k}A{side}", f"XC{k}B{side}"]) / feedback[side] for side in "PN")
        codes.append(STEP_LSB[stage] * (ratio - 1.0))
    return codes


def largest_distance(measured, expected):
    """Largest distance of a measured code from its expected code, in LSB."""
    if len(measured) != len(expected) or len(measured) == 0:
        raise MeasurementError("measured and expected codes must be two equal records")
    distances = [abs(got - want) for got, want in zip(measured, expected)]
    if not all(math.isfinite(distance) for distance in distances):
        raise MeasurementError("a code is not a number")
    return max(distances)
