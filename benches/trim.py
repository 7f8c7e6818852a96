#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py  error codes against the netlists' capacitors
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import converter                        # noqa: E402
from waspcal import capcodes, logiclog, pipeline, transient     # noqa: E402
from waspcal.linearity import MeasurementError       # noqa: E402

FIRST = 3                       # start-up cycles before CAL rises
CAL_CYCLES = 31                 # 30 cycles at CAL_AVG = 0, and one of margin
CAL_AVG = 0
STAGE2 = converter.ROOT / "analog" / "stage2.sp"


def capacitor_values(env, sizes):
    """Capacitance of each MIM size (W, L) at this corner, from one AC run of the kit model."""
    distinct = sorted(set(sizes))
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
    return values


def write_codes(path, measured, expected):
    with open(path, "w") as handle:
        handle.write("stage,capacitor,measured_lsb,expected_lsb\n")
        for stage in (1, 2):
            for index, (got, want) in enumerate(zip(measured[stage], expected[stage])):
                handle.write(f"{stage},C{index},{got:.4f},{want:.4f}\n")


def write_conversions(path, conversions):
    with open(path, "w") as handle:
        handle.write("time_ns,stage,measurement,raw,stage1,stage2,cell3_hl,cell4_hl,cell5_hl,cell6_hl,"
                     "flash,value\n")
        for conversion in conversions:
            fields = pipeline.stage_fields(conversion.raw)
            cells = ",".join(f"{fields[f'cell{cell}']:02b}" for cell in range(3, 7))
            handle.write(f"{conversion.time * 1e9:.1f},{conversion.stage},"
                         f"{logiclog.MEASUREMENTS[conversion.meas]},{conversion.raw},{fields['stage1']},"
                         f"{fields['stage2']},{cells},{fields['flash']},{conversion.value}\n")


def main():
    env = converter.corner()
    folder = Path(env["SIGNOFF_DIR"])

    # Stage 1 runs on a skewed copy of its drawn core, whose expected codes
    # take the capacitance between each unit's plates, coupling included;
    # stage 2 is a schematic and takes its MIM sizes
    netlist, core = converter.skewed_core(env)
    drawn = capcodes.drawn_mims(core)
    sizes2 = capcodes.mim_sizes(STAGE2.read_text())
    values = capacitor_values(env, [(width, length) for *_, width, length in drawn] + list(sizes2.values()))
    expected = {1: capcodes.drawn_codes(capcodes.plate_capacitances(core, lambda size: values[size])),
                2: capcodes.expected_codes({name: values[size] for name, size in sizes2.items()}, stage=2)}

    rise = converter.RAMP + FIRST * converter.PERIOD + 10e-9
    stop = converter.RAMP + (FIRST + CAL_CYCLES) * converter.PERIOD
    solver, spans, breaks = converter.edge_control(env, stop)
    deck = converter.deck(dict(env, SIGNOFF_NETLIST=str(netlist)), f"waspcal trim at {env['SIGNOFF_CORNER']}",
                          converter.levels(), [], (rise, rise + 2 * converter.PERIOD),
                          CAL_AVG, [0] * 128, stop, converter.vvp(env), converter.latch_probes(), solver, breaks)
    converter.run(env, deck)
    if spans:
        waves = transient.read_wrdata(folder / "waves.txt")
        converter.check_edges(waves, spans, float(env["SIGNOFF_VDD"]), converter.RAMP, stop)
    log = converter.read_logic_log(folder / "logic.log")
    if len(log["cals"]) != 1:
        sys.exit(f"{len(log['cals'])} calibrations ended, one expected")
    codes = log["cals"][0][1]
    measured = {1: [code / 8 for code in codes[:8]], 2: [code / 8 for code in codes[8:]]}

    write_codes(folder / "trim.csv", measured, expected)
    write_conversions(folder / "calconv.csv", log["calconvs"])

    # The logged conversions must rebuild the codes, or they cannot trace them
    for stage, held in ((1, codes[:8]), (2, codes[8:])):
        rebuilt = logiclog.codes_from_conversions(log["calconvs"], stage, CAL_AVG)
        if rebuilt != held:
            sys.exit(f"stage {stage} codes {held} differ from {rebuilt} rebuilt from the logged conversions")

    print(f"max_error_lsb = {capcodes.largest_distance(measured[1], expected[1]):.4f}")
    print(f"stage2_max_error_lsb = {capcodes.largest_distance(measured[2], expected[2]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"trim: {error}")
