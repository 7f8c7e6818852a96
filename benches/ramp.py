#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ramp.py  whole-converter ramp through every stage-1 subrange
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import converter                                       # noqa: E402
from waspcal import linearity, pipeline, transient, trimfile        # noqa: E402
from waspcal.linearity import MeasurementError                      # noqa: E402

FIRST = 4                      # start-up takes two cycles with the common-mode preset

# Three points in each stage-1 subrange, 25 mV or more from its thresholds,
# and the end points 4 LSB inside full scale.
VALUES = sorted([-0.595, -0.525, -0.450, 0.450, 0.525, 0.595]
                + [0.15 * k + offset for k in range(-2, 3) for offset in (-0.05, 0.0, 0.05)])

# make trim reads the jump at each stage-1 boundary from the offsets of the
# subranges on its two sides. Three points on each side, 25 mV or more from the
# threshold (three comparator sigmas), a third of a raw step (LSB / 6) apart so
# that their average spans one step of the raw resolution and its rounding
# averages out; the three-a-subrange list leaves up to 0.49 LSB on an ideal
# converter.
LSB = 2 * (converter.VRP - converter.VRN) / 1024
THRESHOLDS = [(2 * k - 7) * (converter.VRP - converter.VRN) / 8 for k in range(1, 7)]
BOUNDARY_VALUES = sorted(threshold + side * (0.025 + step * LSB / 6)
                         for threshold in THRESHOLDS for side in (-1, 1) for step in range(3))


def input_list():
    """The bench's input list: the boundary list when make trim asks for it."""
    choice = os.environ.get("WASPCAL_RAMP", "subranges")
    if choice not in ("subranges", "boundaries"):
        raise MeasurementError(f"WASPCAL_RAMP is {choice}, not subranges or boundaries")
    return BOUNDARY_VALUES if choice == "boundaries" else VALUES


def stair(values):
    # change the input in the middle of the amplifying phase before each sample
    times = [converter.RAMP + (FIRST + index - 1) * converter.PERIOD + 300e-9 for index in range(len(values))]
    return list(zip(times, values))


def main():
    env = converter.corner()
    # make trim converts on the skewed core of the trim bench, with and without its codes
    trim_path = os.environ.get("WASPCAL_TRIM")
    netlist = env
    if os.environ.get("WASPCAL_SKEW") == "1":
        netlist = dict(env, SIGNOFF_NETLIST=str(converter.skewed_core(env)[0]))
    codes = trimfile.read(trim_path) if trim_path else [0] * 16
    trim_bits = trimfile.code_bits(codes)
    points = stair(input_list())
    count = len(points)
    # The last conversion's code line is written as the clock falls in cycle
    # FIRST + count - 1 + LATENCY; the run stops 50 ns later.
    cycles = FIRST + count + converter.LATENCY
    stop = converter.RAMP + (cycles - 1) * converter.PERIOD + converter.PERIOD / 2 + 50e-9
    solver, spans, breaks = converter.edge_control(env, stop)
    text = converter.deck(netlist, f"waspcal ramp at {env['SIGNOFF_CORNER']}", converter.levels(),
                          points, None, 0, trim_bits, stop, converter.vvp(env),
                          converter.reset_probes() + converter.latch_probes(), solver, breaks)
    folder = converter.run(env, text)

    log = converter.read_logic_log(folder / "logic.log")
    samples = converter.sample_cycles(FIRST, count)
    outputs = converter.codes_by_cycle(log, samples)
    inputs = [value for _, value in points]
    codes = [outputs[cycle][0] for cycle in samples]
    raws = [outputs[cycle][1] for cycle in samples]

    vdd = float(env["SIGNOFF_VDD"])
    waves = transient.read_wrdata(folder / "waves.txt")
    if spans:
        converter.check_edges(waves, spans, vdd, converter.RAMP, stop)
    startup = converter.startup(waves, vdd)
    start = converter.RAMP + FIRST * converter.PERIOD
    power = converter.power(waves, vdd, start, start + count * converter.PERIOD)
    # over the conversions only, since the first cycle after the supply ramp
    # still carries its start-up transient
    top, out = converter.reset_differences(waves, vdd, cycles - 1, FIRST)

    converter.write_table(folder / "ramp.csv", inputs, codes, raws)
    print(f"max_error_lsb = {linearity.best_fit_error(inputs, codes):.4f}")
    print(f"subranges = {pipeline.subranges(raws)}")
    print(f"startup_cycles = {startup}")
    print(f"power_mw = {power * 1e3:.4f}")
    for stage, value in enumerate(top, 1):
        print(f"top_diff_mv_{stage} = {value * 1e3:.4f}")
    for stage, value in enumerate(out, 1):
        print(f"out_diff_mv_{stage} = {value * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, trimfile.TrimError) as error:
        sys.exit(f"ramp: {error}")
