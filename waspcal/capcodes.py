# ------------------------------------------------------------------------------
# capcodes.py  expected error codes from the netlist's capacitors
# ------------------------------------------------------------------------------
import math
import re

from .linearity import MeasurementError

INSTANCE = re.compile(r"^(XC\w+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.I)
VALUE = re.compile(r"\b([WL])\s*=\s*([0-9.eE+-]+)", re.I)
ANY_MIM = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.I)
COUPLING = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)\s*$")
SCALE = {"": 1.0, "F": 1e-15, "FF": 1e-15, "P": 1e-12, "PF": 1e-12, "A": 1e-18, "AF": 1e-18, "N": 1e-9, "NF": 1e-9}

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


def subcircuit(text, name):
    """Lines of one subcircuit, with continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise MeasurementError(f"no complete subcircuit {name}")


def drawn_mims(lines):
    """(name, top, bottom, W, L) of every MIM in a drawn netlist, nets upper case."""
    units = []
    for line in lines:
        match = ANY_MIM.match(line)
        if not match:
            continue
        values = {key.upper(): float(number) for key, number in VALUE.findall(match.group(4))}
        if set(values) != {"W", "L"} or re.search(r"\bm(ult)?\s*=", match.group(4), re.I):
            raise MeasurementError(f"{match.group(1)}: W and L alone expected in '{line}'")
        units.append((match.group(1), match.group(2).upper(), match.group(3).upper(), values["W"], values["L"]))
    return units


def plate_capacitances(lines, mim_value):
    """Capacitance between each pair of nets of a drawn netlist: every MIM by
    mim_value((W, L)) and every extracted capacitor between the same two nets.
    Keys are frozensets of two net names."""
    pairs = {}
    for _, top, bottom, width, length in drawn_mims(lines):
        key = frozenset((top, bottom))
        pairs[key] = pairs.get(key, 0.0) + mim_value((width, length))
    for line in lines:
        match = COUPLING.match(line)
        if not match:
            continue
        suffix = match.group(5).upper()
        if suffix not in SCALE:
            raise MeasurementError(f"unit '{match.group(5)}' not understood in '{line}'")
        first, second = match.group(2).upper(), match.group(3).upper()
        if first == second:
            continue
        key = frozenset((first, second))
        pairs[key] = pairs.get(key, 0.0) + float(match.group(4)) * SCALE[suffix]
    return pairs


def drawn_codes(pairs, stage=1):
    """Error codes C0 to C7 from the capacitance between each unit's plates:
    CF is TOPs to OUTs and Ck is TOPs to DACks on each side s."""
    def between(first, second):
        key = frozenset((first, second))
        if key not in pairs:
            raise MeasurementError(f"no capacitance between {first} and {second}")
        return pairs[key]

    feedback = {side: between(f"TOP{side}", f"OUT{side}") for side in "PN"}
    return [STEP_LSB[stage] * (sum(between(f"TOP{side}", f"DAC{k}{side}") / feedback[side] for side in "PN") - 1.0)
            for k in range(8)]


def largest_distance(measured, expected):
    """Largest distance of a measured code from its expected code, in LSB."""
    if len(measured) != len(expected) or len(measured) == 0:
        raise MeasurementError("measured and expected codes must be two equal records")
    distances = [abs(got - want) for got, want in zip(measured, expected)]
    if not all(math.isfinite(distance) for distance in distances):
        raise MeasurementError("a code is not a number")
    return max(distances)
