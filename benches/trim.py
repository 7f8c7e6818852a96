#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py  stage-1 error codes against the netlist's capacitors
# ------------------------------------------------------------------------------
# Runs the whole converter in cal mode on a copy of the stage-1 core whose C2
# is 1% large and C5 1% small (both 40 fF units of both sides), and compares
# the codes that the logic holds when CAL_BUSY falls with the codes computed
# from the copy's capacitors at this corner.
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import converter                        # noqa: E402
from waspcal import capcodes                         # noqa: E402

FIRST = 8                       # start-up cycles before CAL rises
CAL_CYCLES = 34                 # 28 cycles at CAL_AVG = 0, and margin


def capacitor_values(env, sizes):
    """Each MIM size's capacitance at this corner, from an AC run of the kit model."""
    distinct = sorted(set(sizes.values()))
    lines = [f"* capacitor values at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}"]
    for index, (width, length) in enumerate(distinct):
        lines += [f"V{index} n{index} 0 DC 0 AC 1",
                  f"XC{index} n{index} 0 sky130_fd_pr__cap_mim_m3_1 W={width} L={length}"]
    prints = " ".join(f"i(v{index})" for index in range(len(distinct)))
    lines += [".control", "ac lin 1 1meg 1meg", f"print {prints}", ".endc", ".end"]
    folder = converter.run(env, "\n".join(lines) + "\n", name="capacitors")
    log = (folder / "capacitors.log").read_text()
    values = {}
    for index, size in enumerate(distinct):
        match = re.search(rf"^i\(v{index}\)\s*=\s*([-0-9.eE+]+),\s*([-0-9.eE+]+)", log, re.M | re.I)
        if not match:
            sys.exit(f"no current for capacitor size {size}")
        values[size] = abs(float(match.group(2))) / (2 * 3.141592653589793 * 1e6)
    return {name: values[size] for name, size in sizes.items()}


def main():
    env = converter.corner()
    folder = Path(env["SIGNOFF_DIR"])
    core, text = converter.skewed_core(folder)
    expected = capcodes.expected_codes(capacitor_values(env, capcodes.mim_sizes(text)), stage=1)

    rise = converter.RAMP + FIRST * converter.PERIOD + 10e-9
    stop = converter.RAMP + (FIRST + CAL_CYCLES) * converter.PERIOD
    deck = converter.deck(env, f"waspcal trim at {env['SIGNOFF_CORNER']}",
                          converter.levels({"mdac1": str(core)}), [], (rise, rise + 2 * converter.PERIOD),
                          0, [0] * 128, stop, converter.vvp())
    converter.run(env, deck)
    log = converter.read_logic_log(folder / "logic.log")
    if len(log["cals"]) != 1:
        sys.exit(f"{len(log['cals'])} calibrations ended, one expected")
    measured = [code / 8 for code in log["cals"][0][1][:8]]
    with open(folder / "trim.csv", "w") as handle:
        handle.write("capacitor,measured_lsb,expected_lsb\n")
        for index, (got, want) in enumerate(zip(measured, expected)):
            handle.write(f"C{index},{got:.4f},{want:.4f}\n")
    print(f"max_error_lsb = {max(abs(got - want) for got, want in zip(measured, expected)):.4f}")


if __name__ == "__main__":
    main()
