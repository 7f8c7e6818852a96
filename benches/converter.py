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

from waspcal import logiclog, transient
from waspcal.linearity import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["gates", "mdac1", "stage1", "stage2", "stage15", "flash3", "waspcal_analog"]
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


def deck(env, title, levels, stair, cal_pulse, cal_avg, trim_bits, stop, vvp, probes=()):
    """stair: list of (time, differential input); cal_pulse: (rise, fall) or None;
    probes: more vectors to save and write."""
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

* Device bypass skips the idle comparators' and switches' loads; the typical
* ramp and trim runs kept every code with it (doc/failures.rst, section 3).
.options klu method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 bypass=1
.control
save {saved}
tran 0.2n {stop:.4e} 0 5n
set wr_singlescale
set wr_vecnames
wrdata waves.txt {saved}
.endc
.end
"""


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


def levels(replace=None):
    replace = replace or {}
    return [replace.get(name, str(ROOT / "analog" / f"{name}.sp")) for name in LEVELS]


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


def skewed_core(folder):
    text = (ROOT / "analog" / "mdac1.sp").read_text()

    def widen(match):
        width = (float(match.group(3)) + DW) * SKEW[int(match.group(2))] - DW
        return f"{match.group(1)}W={width:.4f}"

    pattern = re.compile(r"^(XC([25])[AB][PN]\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+)W=([0-9.]+)", re.M)
    text, count = pattern.subn(widen, text)
    if count != 8:
        sys.exit(f"skewed {count} units, 8 expected")
    path = Path(folder) / "mdac1_skewed.sp"
    path.write_text(text)
    return path, text
