#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# timestep.py  make timestep: the decks' solver against the reference
# ------------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from waspcal import runcompare                      # noqa: E402
from waspcal.linearity import MeasurementError      # noqa: E402

CONFIG = "benches/timestep.toml"
# Each run is made with the decks' own solver settings and with the reference
# settings (reltol 1e-4 without device bypass or edge control), and the two
# must agree word for word: the trim run at ff and the ramp at every corner.
# make trim's boundary ramp at ss (36 points beside the stage-1 thresholds,
# skewed core) is the run in which chgtol 1e-13 once turned a stage-2 decision.
RUNS = {
    "trim_ff":       ("trim", "ff", {}),
    "ramp_tt":       ("ramp", "tt", {}),
    "ramp_ss":       ("ramp", "ss", {}),
    "ramp_ff":       ("ramp", "ff", {}),
    "boundaries_ss": ("ramp", "ss", {"WASPCAL_SKEW": "1", "WASPCAL_RAMP": "boundaries"}),
}
SOLVERS = ["edge", "reference"]
TABLES = {
    "ramp": [("ramp.csv", ["input_v"], ["code", "raw"])],
    "trim": [("calconv.csv", ["stage", "measurement"], ["raw", "value"]),
             ("trim.csv", ["stage", "capacitor"], ["measured_lsb"])],
}


def out(run, solver):
    # signoff sim empties its output folder as it starts, so each run has its own
    return ROOT / "build" / "timestep" / f"{solver}_{run}"


def folder(run, solver):
    bench, corner, _ = RUNS[run]
    return out(run, solver) / "spec" / bench / corner


def simulate(runs, solvers):
    """Runs every (run, solver) pair at once and returns each one's CPU minutes."""
    started = {}
    for run in runs:
        bench, corner, extra = RUNS[run]
        for solver in solvers:
            out(run, solver).parent.mkdir(parents=True, exist_ok=True)
            log = open(out(run, solver).with_suffix(".log"), "w")
            command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out(run, solver))]
            process = subprocess.Popen(command, cwd=ROOT, env={**os.environ, **extra, "WASPCAL_SOLVER": solver},
                                       stdout=log, stderr=subprocess.STDOUT)
            started[process.pid] = (run, solver, log)
    cpu = {}
    while started:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in started:
            continue
        run, solver, log = started.pop(pid)
        log.close()
        cpu[(run, solver)] = (usage.ru_utime + usage.ru_stime) / 60
        # signoff sim exits with 1 when a row is missed or not measured, so a
        # run is judged by the tables it wrote
        if os.waitstatus_to_exitcode(status) not in (0, 1):
            sys.exit(f"{run} with the {solver} settings failed, see {log.name}")
        print(f"{run} with the {solver} settings took {cpu[(run, solver)]:.1f} CPU-minutes", flush=True)
    return cpu


def compare(runs):
    failed = []
    print(f"{'run':>13} {'table':>12} {'rows':>5} {'differ':>6}")
    for run in runs:
        bench, _, _ = RUNS[run]
        for name, keys, fields in TABLES[bench]:
            try:
                tables = {solver: runcompare.read_table(folder(run, solver) / name, keys, fields)
                          for solver in SOLVERS}
                found = runcompare.differences(tables["reference"], tables["edge"])
            except MeasurementError as error:
                failed.append(f"{run}, {name}: {error}")
                continue
            print(f"{run:>13} {name:>12} {len(tables['edge']):>5} {len(found):>6}")
            for key, want, got in found:
                failed.append(f"{run}, {name} {'/'.join(key)}: reference {want}, edge {got}")
    return failed


def main():
    parser = argparse.ArgumentParser(description="the decks' solver against the reference, word for word")
    parser.add_argument("runs", nargs="*", metavar="RUN", help="any of " + " ".join(RUNS) + " (all by default)")
    parser.add_argument("--solver", choices=SOLVERS, help="simulate this side only, and compare nothing")
    parser.add_argument("--compare", action="store_true", help="compare the runs already made")
    args = parser.parse_args()
    args.runs = args.runs or list(RUNS)
    unknown = [run for run in args.runs if run not in RUNS]
    if unknown:
        parser.error(f"no run named {' '.join(unknown)}")
    if not args.compare:
        simulate(args.runs, [args.solver] if args.solver else SOLVERS)
    if args.solver:
        return
    failed = compare(args.runs)
    if failed:
        sys.exit("make timestep failed:\n  " + "\n  ".join(failed))
    print("make timestep passed: every raw word and code agrees with the reference settings")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"make timestep failed: {error}")
