# ------------------------------------------------------------------------------
# converter.py  whole-converter deck for the ramp and trim benches
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from waspcal import capcodes, logiclog, transient
from waspcal.linearity import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["gates", "stage1", "stage2", "stage15", "flash3", "waspcal_analog"]
PERIOD = 400e-9
RAMP = 0.3e-6                   # supply ramp, then the clock starts
VRP, VRN, VCM = 1.2, 0.6, 0.9
OTA_OUTPUTS = [("o1p", "o1n", "odd"), ("o2p", "o2n", "even"), ("o3p", "o3n", "odd"),
               ("o4p", "o4n", "even"), ("o5p", "o5n", "odd"), ("o6p", "o6n", "even")]
TOP_PLATES = [(f"xs{stage}.topp", f"xs{stage}.topn") for stage in range(1, 7)]
PHASES = ["ph1", "ph1e", "ph2", "ph2e"]


def corner():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit("missing " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def vector(prefix, count):
    return " ".join(f"{prefix}{index}" for index in reversed(range(count)))


def pwl(points):
    return " ".join(f"{time:.4e} {value:.6f}" for time, value in points)


def deck(env, title, levels, stair, cal_pulse, cal_avg, trim_bits, stop, vvp, probes=(),
         solver="edge", breaks=()):
    """stair: list of (time, differential input); cal_pulse: (rise, fall) or None;
    probes: more vectors to save and write; breaks: breakpoint times."""
    vdd = float(env["SIGNOFF_VDD"])
    start = RAMP
    include = "\n".join(f".include {path}" for path in levels)
    inp = [(0, VCM)]
    inn = [(0, VCM)]
    for time, value in stair:
        inp += [(time, inp[-1][1]), (time + 2e-9, VCM + value / 2)]
        inn += [(time, inn[-1][1]), (time + 2e-9, VCM - value / 2)]
    rst = [(0, 0), (start + 2 * PERIOD, 0), (start + 2 * PERIOD + 1e-9, vdd)]
    cal = [(0, 0)]
    if cal_pulse:
        rise, fall = cal_pulse
        cal += [(rise, 0), (rise + 1e-9, vdd), (fall, vdd), (fall + 1e-9, 0)]
    avg = [(cal_avg >> bit) & 1 for bit in (3, 2, 1, 0)]
    avg_nodes = " ".join("vdd" if bit else "0" for bit in avg)
    trim_nodes = " ".join("vdd" if bit else "0" for bit in trim_bits)
    raw_in = vector("r", 27)
    saved = " ".join([f"xdut.{p} xdut.{n}" for p, n, _ in OTA_OUTPUTS] + list(probes) + ["i(vvdd)"])
    return f"""* {title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{include}

*--- supply and references -----------------------------------------------------
VVDD vdd 0 PWL(0 0 {RAMP:.3e} {vdd})
VRPS vrps 0 {VRP}
RVRP vrps vrp 20
VRNS vrns 0 {VRN}
RVRN vrns vrn 20
VCMS vcms 0 {VCM}
RVCM vcms vcm 20
IBIAS vdd ibias PWL(0 0 {RAMP:.3e} 20u)
RBIAS vdd ibias 1meg

*--- clock and input ------------------------------------------------------------
VCLK clks 0 PULSE(0 {vdd} {start:.3e} 1n 1n 199n 400n)
RCLK clks clk 50
VINP inps 0 PWL({pwl(inp)})
RINP inps inp 50
VINN inns 0 PWL({pwl(inn)})
RINN inns inn 50
VRST rsts 0 PWL({pwl(rst)})
RRST rsts rstn 50
VCAL cals 0 PWL({pwl(cal)})

XDUT inp inn vrp vrn vcm ibias clk clkd {" ".join(f"r{index}" for index in range(27))}
+ {" ".join(f"k{index}" for index in range(22))} rstn vdd 0 waspcal_analog

*--- logic ----------------------------------------------------------------------
.model tologic adc_bridge(in_low={0.4 * vdd:.3f} in_high={0.6 * vdd:.3f} rise_delay=1n fall_delay=1n)
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model logic d_cosim simulation="ivlng" queue_size=512 sim_args=["{vvp}"]
ABIN [clkd rsts cals {avg_nodes} {trim_nodes} {raw_in}]
+ [dclk drst dcal da3 da2 da1 da0 {vector("dt", 128)} {vector("dr", 27)}] tologic
ALOGIC [dclk drst dcal da3 da2 da1 da0 {vector("dt", 128)} {vector("dr", 27)}]
+ [{vector("dd", 10)} dvalid dbusy dscan dscanv {vector("dk", 22)}] logic
ABOUT [{vector("dk", 22)}] [{vector("ka", 22)}] toanalog
{chr(10).join(f"RK{index} ka{index} k{index} 1k" for index in range(22))}
{breakpoint_source(breaks)}
.options {SOLVERS[solver]}
.control
save {saved}
tran 0.2n {stop:.4e} 0 5n
set wr_singlescale
set wr_vecnames
wrdata waves.txt {saved}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Solver settings and edge control
# ------------------------------------------------------------------------------
# Device bypass left the stage-1 residue 0.85 mV rms off at its sampling
# instants and moved raw words and error codes, so the decks run without it.
# chgtol 3e-14 takes a fifth of the time points away. The reference settings
# are those that the decks are checked against, word for word (make timestep,
# doc/failures.rst, section 6).
SOLVERS = {
    "edge":      "klu method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=3e-14",
    "reference": "klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6",
}

# The comparator clocks come through the clock generator's RC delays and make
# no breakpoint, so at reltol 1e-3 one step can carry a latch through reset,
# integration and regeneration at once. Two short runs of the clock generator
# at the corner find each latch edge in the cycle, one with the decks' 5 ns
# largest step and one with 0.1 ns, and the deck places breakpoints every GRID
# from EARLY before the earlier of the two to LATE after the later. The
# converter's own edges wander about that span with the steps that its other
# nodes force on the delay lines. On the drawn core stage 2's latch clock came
# 0.44 ns and 0.9 ns early in single cycles of the trim run at ss.
# Each breakpoint cuts the next step to a tenth of the gap, so no step inside
# a window exceeds 40 ps.
GRID = 0.1e-9
EARLY = 1.5e-9
LATE = 0.25e-9
MARGIN = 0.1e-9                 # least distance from a latch edge to its window's ends
PHASE_LOAD = "0.25p"            # switch gates on each phase line, fitted to the converter at ff
LATCH_CLOCKS = {                # converter node: latch clock of the clock run
    "ph1b": "ph1b",             # stage 1
    "xs2.ckl": "ck2",           # stage 2
    "xs4.ckl": "ck4",           # cells 4 and 6
    "xs6.ckl": "ck4",
    "xs3.ckl": "ck3",           # cells 3 and 5
    "xs5.ckl": "ck3",
    "xs7.clk": "ck7",           # flash
}


def solver():
    name = os.environ.get("WASPCAL_SOLVER", "edge")
    if name not in SOLVERS:
        raise MeasurementError(f"WASPCAL_SOLVER is {name}, not one of {' '.join(SOLVERS)}")
    return name


def clock_deck(env, largest_step):
    """The clock generator under the converter's phase and latch-clock loads,
    with the converter's solver settings, three cycles after the supply ramp."""
    vdd = float(env["SIGNOFF_VDD"])
    base = RAMP + 2 * PERIOD
    loads = "\n".join(f"CL{index} {phase} 0 {PHASE_LOAD}"
                      for index, phase in enumerate(["ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e",
                                                      "ph2eb"]))
    measures = []
    for node, edge in (("ph1b", "rise"), ("ck2", "rise"), ("ck4", "rise"), ("ck3", "rise"), ("ck7", "rise")):
        measures += [f"meas tran t_{node} when v({node})={vdd / 2:.4f} {edge}=1 from={base:.4e}",
                     f"let edge_{node} = t_{node} - {base:.4e}",
                     f'echo "edge_{node} = $&edge_{node}"']
    measures = "\n".join(measures)
    return f"""* latch edges at {env['SIGNOFF_CORNER']}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT / "analog" / "gates.sp"}

VVDD vdd 0 PWL(0 0 {RAMP:.3e} {vdd})
VCLK clks 0 PULSE(0 {vdd} {RAMP:.3e} 1n 1n 199n 400n)
RCLK clks clk 50
XCLK clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkd vdd 0 clkgen
{loads}

* each comparator's clock load: its tail (W=4) and four reset PMOS (W=1)
XN1 0 ph1b 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=6
XP1 vdd ph1b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 m=6
XI2 ph2e ck2 vdd 0 inv wn=2 wp=4
XN2 0 ck2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=6
XP2 vdd ck2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 m=6
XI4 ph2e ck4 vdd 0 inv wn=1 wp=2
XN4 0 ck4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=2
XP4 vdd ck4 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 m=2
XI3 ph1e ck3 vdd 0 inv wn=1 wp=2
XN3 0 ck3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=2
XP3 vdd ck3 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 m=2
XI7 ph1e ck7 vdd 0 inv wn=2 wp=4
XN7 0 ck7 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=7
XP7 vdd ck7 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 m=7

.options {SOLVERS["edge"]}
.control
tran 0.1n {base + PERIOD:.4e} 0 {largest_step:.2e}
{measures}
.endc
.end
"""


def latch_edges(env):
    """Offsets (earliest, latest) of each latch clock's rising edge from the
    start of its cycle, keyed by the clock run's node, from the two clock runs."""
    edges = {}
    for name, step in (("edges", 5e-9), ("edges_fine", 0.1e-9)):
        folder = run(env, clock_deck(env, step), name=name)
        log = (folder / f"{name}.log").read_text()
        for node in sorted(set(LATCH_CLOCKS.values())):
            match = re.search(rf"^edge_{node} = ([-0-9.eE+]+)$", log, re.M)
            if not match:
                sys.exit(f"the clock run found no {node} edge, see {folder / name}.log")
            edge = float(match.group(1))
            if not 0 < edge < PERIOD:
                sys.exit(f"the clock run put the {node} edge {edge:.3e} s into the cycle")
            low, high = edges.get(node, (edge, edge))
            edges[node] = (min(low, edge), max(high, edge))
    return edges


def windows(edges):
    """Windows (start, stop) within a cycle around the latch edges, each given
    as (earliest, latest), merged where they overlap."""
    spans = sorted((low - EARLY, high + LATE) for low, high in edges.values())
    merged = [list(spans[0])]
    for low, high in spans[1:]:
        if low <= merged[-1][1] + GRID:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(span) for span in merged]


def breakpoints(spans, stop):
    """Breakpoint times on the grid of each window, in every cycle before stop."""
    times = []
    for cycle in range(int((stop - RAMP) / PERIOD) + 1):
        for low, high in spans:
            count = int(round((high - low) / GRID))
            times += [RAMP + cycle * PERIOD + low + step * GRID for step in range(count + 1)]
    return [time for time in times if time < stop]


def breakpoint_source(breaks):
    """A source whose corners are the breakpoints, into a resistor; its
    values alternate so that every corner is a change of slope."""
    if not breaks:
        return ""
    points = [f"{time:.5e} {0.001 * (index % 2):g}" for index, time in enumerate(breaks)]
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return ("*--- edge control ---------------------------------------------------------------\n"
            "VEDGE edge 0 PWL(" + "\n+ ".join(lines) + ")\nREDGE edge 0 1meg\n")


def latch_probes():
    return [f"xdut.{node}" for node in LATCH_CLOCKS]


def edge_control(env, stop):
    """The solver of this run, and the latch windows and breakpoints that the
    edge-controlled solver needs (none for the reference)."""
    name = solver()
    if name != "edge":
        return name, [], []
    spans = windows(latch_edges(env))
    return name, spans, breakpoints(spans, stop)


def check_edges(waves, spans, vdd, start, stop):
    """Every rising edge of every latch clock between start and stop must lie
    inside a window, MARGIN or more from its ends."""
    time = waves["time"]
    for node in LATCH_CLOCKS:
        name = f"xdut.{node}"
        if name not in waves:
            raise MeasurementError(f"waves lack {name}")
        rising = transient.falling_edges(time, -waves[name], -vdd / 2, start, stop)
        if len(rising) < int((stop - start) / PERIOD) - 1:
            raise MeasurementError(f"{name} rose {len(rising)} times between {start:.3e} and {stop:.3e} s")
        for instant in rising:
            offset = (instant - RAMP) % PERIOD
            if not any(low + MARGIN <= offset <= high - MARGIN for low, high in spans):
                raise MeasurementError(f"{name} rose at {instant:.4e} s, outside its breakpoint window")


# XSPICE devices drop trtol to 1 unless xtrtol restores it
SPICEINIT = """set num_threads=1
set xtrtol=7
set ng_nomodcheck
set ngbehavior=hsa
"""


def run(env, text, name="converter"):
    folder = Path(env["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "unable to open" in line.lower()]
    if result.returncode != 0 or failed or "simulation interrupted" in log.lower():
        sys.exit(f"ngspice failed ({failed[:1]}), see {folder / name}.log")
    return folder


# ------------------------------------------------------------------------------
# Files and results
# ------------------------------------------------------------------------------
LATENCY = 5                     # cycles from a sample's posedge to its code line


def levels():
    return [str(ROOT / "analog" / f"{name}.sp") for name in LEVELS]


def vvp(env):
    """The logic's compiled image, copied into the run folder; the deck names it
    relative to that folder, since ngspice lowercases the path in sim_args and
    a project under a path with capitals would run with no logic."""
    path = ROOT / "build" / "logic" / "waspcal_cosim.vvp"
    if not path.exists():
        sys.exit(f"{path} is not built (make logic-build)")
    shutil.copyfile(path, Path(env["SIGNOFF_DIR"]) / path.name)
    return path.name


def read_logic_log(path):
    """Code lines as (time_s, code, raw), cal lines as (time_s, codes) and
    calconv lines as logiclog.Conversion."""
    if not path.exists():
        sys.exit(f"the logic wrote no log at {path}")
    try:
        return logiclog.parse(path.read_text())
    except MeasurementError as error:
        sys.exit(str(error))


def sample_cycles(first, count):
    return list(range(first, first + count))


def codes_by_cycle(log, cycles):
    """Code and raw word of the conversion sampled in each cycle."""
    found = {}
    for time, code, raw in log["codes"]:
        cycle = int(np.floor((time - RAMP) / PERIOD + 1e-3)) - LATENCY
        found[cycle] = (code, raw)
    missing = [cycle for cycle in cycles if cycle not in found]
    if missing:
        sys.exit(f"no code for the conversions of cycles {missing}")
    return found


def startup(waves, vdd):
    time = waves["time"]
    cycles = int((time[-1] - RAMP) / PERIOD) - 1
    worst = 0
    for phase, end in (("odd", 395e-9), ("even", 195e-9)):
        instants = RAMP + np.arange(cycles) * PERIOD + end
        modes = [(waves[f"xdut.{p}"] + waves[f"xdut.{n}"]) / 2
                 for p, n, kind in OTA_OUTPUTS if kind == phase]
        worst = max(worst, transient.startup_cycles(time, modes, instants, VCM))
    return worst


def reset_probes():
    return [f"xdut.{node}" for pair in TOP_PLATES for node in pair] + [f"xdut.{name}" for name in PHASES]


def reset_differences(waves, vdd, cycles, first=0):
    """Each stage's largest top-plate difference as its top plates open (its
    early phase falls) and largest output difference as its output reset ends
    (its sampling phase falls), over cycles first to cycles - 1, in V."""
    needed = ["time"] + reset_probes() + [f"xdut.{node}" for p, n, _ in OTA_OUTPUTS for node in (p, n)]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasurementError("waves lack " + " ".join(missing))
    time = waves["time"]
    start = RAMP + first * PERIOD
    top, out = [], []
    for (topp, topn), (outp, outn, kind) in zip(TOP_PLATES, OTA_OUTPUTS):
        sampling = "xdut.ph1" if kind == "odd" else "xdut.ph2"
        top.append(transient.edge_difference(time, waves[sampling + "e"], waves[f"xdut.{topp}"],
                                             waves[f"xdut.{topn}"], vdd / 2, start, PERIOD, cycles - first))
        out.append(transient.edge_difference(time, waves[sampling], waves[f"xdut.{outp}"],
                                             waves[f"xdut.{outn}"], vdd / 2, start, PERIOD, cycles - first))
    return top, out


def power(waves, vdd, start, stop):
    return transient.average_power(waves["time"], -waves["i(vvdd)"], np.full_like(waves["time"], vdd),
                                   start, stop)


def write_table(path, inputs, codes, raws):
    with open(path, "w") as handle:
        handle.write("input_v,code,raw\n")
        for value, code, raw in zip(inputs, codes, raws):
            handle.write(f"{value:.6f},{code},{raw}\n")


# ------------------------------------------------------------------------------
# Stage-1 core with two skewed capacitors
# ------------------------------------------------------------------------------
SKEW = {2: 1.01, 5: 0.99}       # C2 and C5, both 40 fF units of both sides
DW = 0.15                       # nominal MIM edge growth, um


def skewed_core(env):
    """A copy of the bench's netlist whose drawn stage-1 core has C2 and C5
    skewed, and the core's lines after the skew."""
    source = Path(env["SIGNOFF_NETLIST"])
    text = source.read_text()
    skewed_nets = {f"DAC{k}{side}": factor for k, factor in SKEW.items() for side in "PN"}
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == ["mdac1"]),
                 None)
    if start is None:
        sys.exit(f"{source} holds no subcircuit mdac1")
    count = 0
    for index in range(start, len(lines)):
        if lines[index].strip().lower().startswith(".ends"):
            break
        match = capcodes.ANY_MIM.match(lines[index].strip())
        if not match or match.group(3).upper() not in skewed_nets:
            continue
        factor = skewed_nets[match.group(3).upper()]

        def widen(found):
            return f"{found.group(1)}={(float(found.group(2)) + DW) * factor - DW:.4f}"

        lines[index], hits = re.subn(r"\b([wW])\s*=\s*([0-9.]+)", widen, lines[index], count=1)
        count += hits
    if count != 8:
        sys.exit(f"skewed {count} units of the drawn core, 8 expected")
    path = Path(env["SIGNOFF_DIR"]) / "cells_skewed.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, capcodes.subcircuit(path.read_text(), "mdac1")
