#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# timestep.py  make timestep: edge-controlled decks against the reference
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from waspcal import runcompare                      # noqa: E402
from waspcal.linearity import MeasurementError      # noqa: E402

# Each run is made with the decks' own solver settings and with the reference
# settings (reltol 1e-4 without device bypass or edge control), and the two
# must agree word for word. signoff sim empties a configuration's run folder
# as it starts, so each run gets a configuration of its own in build/timestep.
# make trim's boundary ramp at ss (36 points beside the stage-1 thresholds,
# skewed core) is the run in which chgtol 1e-13 once turned a stage-2 decision.
RUNS = {
    "trim_ff":       ("trim", "ff", {}),
    "ramp_tt":       ("ramp", "tt", {}),
    "ramp_ss":       ("ramp", "ss", {}),
    "boundaries_ss": ("ramp", "ss", {"WASPCAL_SKEW": "1", "WASPCAL_RAMP": "boundaries"}),
}
SOLVERS = ["edge", "reference"]
TABLES = {
    "ramp": [("ramp.csv", ["input_v"], ["code", "raw"])],
    "trim": [("calconv.csv", ["stage", "measurement"], ["raw", "value"]),
             ("trim.csv", ["stage", "capacitor"], ["measured_lsb"])],
}


def config(out, run, solver):
    path = out / f"{solver}_{run}.toml"
    path.write_text('include = "signoff/waspcal.toml"\n')
    return path


def start(path, bench, corner, extra, solver, log):
    command = ["signoff", "sim", str(path), bench, "--corner", corner]
    return subprocess.Popen(command, cwd=ROOT, env={**os.environ, **extra, "WASPCAL_SOLVER": solver},
                            stdout=log, stderr=subprocess.STDOUT)


def folder(path, bench, corner):
    return ROOT / "build" / "signoff" / f"{path.stem}.sim.{bench}" / "spec" / bench / corner


def main():
    out = ROOT / "build" / "timestep"
    out.mkdir(parents=True, exist_ok=True)
    chosen = sys.argv[1:] or list(RUNS)
    unknown = [run for run in chosen if run not in RUNS]
    if unknown:
        sys.exit(f"no run named {' '.join(unknown)}; the runs are {' '.join(RUNS)}")
    started = {}
    for run in chosen:
        bench, corner, extra = RUNS[run]
        for solver in SOLVERS:
            log = open(out / f"{solver}_{run}.log", "w")
            path = config(out, run, solver)
            started[start(path, bench, corner, extra, solver, log).pid] = (run, solver, log)

    # signoff sim exits with 1 when a row is missed or not measured, so a run
    # is judged by the tables it wrote
    cpu = {}
    while started:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in started:
            continue
        run, solver, log = started.pop(pid)
        log.close()
        cpu[(run, solver)] = (usage.ru_utime + usage.ru_stime) / 60
        if os.waitstatus_to_exitcode(status) not in (0, 1):
            sys.exit(f"{run} with the {solver} settings failed, see {log.name}")

    failed = []
    print(f"{'run':>13} {'table':>12} {'rows':>5} {'differ':>6} {'edge CPU-min':>12} {'reference CPU-min':>17}")
    for run in chosen:
        bench, corner, _ = RUNS[run]
        for name, keys, fields in TABLES[bench]:
            try:
                tables = {solver: runcompare.read_table(folder(out / f"{solver}_{run}.toml", bench, corner) / name,
                                                        keys, fields)
                          for solver in SOLVERS}
                found = runcompare.differences(tables["reference"], tables["edge"])
            except MeasurementError as error:
                failed.append(f"{run}, {name}: {error}")
                continue
            print(f"{run:>13} {name:>12} {len(tables['edge']):>5} {len(found):>6} "
                  f"{cpu[(run, 'edge')]:>12.1f} {cpu[(run, 'reference')]:>17.1f}")
            for key, want, got in found:
                failed.append(f"{run}, {name} {'/'.join(key)}: reference {want}, edge {got}")
    if failed:
        sys.exit("make timestep failed:\n  " + "\n  ".join(failed))
    print("make timestep passed: every raw word and code agrees with the reference settings")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"make timestep failed: {error}")
