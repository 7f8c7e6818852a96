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

# Each run is made with the decks' own solver settings (signoff/waspcal.toml)
# and with the reference settings (benches/reference.toml, reltol 1e-4 without
# device bypass or edge control), and the two must agree word for word.
RUNS = [("trim", "ff"), ("ramp", "tt"), ("ramp", "ss")]
SOLVERS = {"edge": "signoff/waspcal.toml", "reference": "benches/reference.toml"}
TABLES = {
    "ramp": [("ramp.csv", ["input_v"], ["code", "raw"])],
    "trim": [("calconv.csv", ["stage", "measurement"], ["raw", "value"]),
             ("trim.csv", ["stage", "capacitor"], ["measured_lsb"])],
}


def start(config, bench, corner, solver, log):
    command = ["signoff", "sim", config, bench, "--corner", corner]
    return subprocess.Popen(command, cwd=ROOT, env={**os.environ, "WASPCAL_SOLVER": solver},
                            stdout=log, stderr=subprocess.STDOUT)


def folder(config, bench, corner):
    return ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / corner


def main():
    out = ROOT / "build" / "timestep"
    out.mkdir(parents=True, exist_ok=True)
    started = {}
    for bench, corner in RUNS:
        for solver, config in SOLVERS.items():
            log = open(out / f"{bench}_{corner}_{solver}.log", "w")
            started[start(config, bench, corner, solver, log).pid] = (bench, corner, solver, log)

    # signoff sim exits with 1 when a row is missed or not measured, so a run
    # is judged by the tables it wrote
    cpu = {}
    while started:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in started:
            continue
        bench, corner, solver, log = started.pop(pid)
        log.close()
        cpu[(bench, corner, solver)] = (usage.ru_utime + usage.ru_stime) / 60
        if os.waitstatus_to_exitcode(status) not in (0, 1):
            sys.exit(f"{bench} at {corner} with the {solver} settings failed, see {log.name}")

    failed = []
    print(f"{'bench':>6} {'corner':>6} {'table':>12} {'rows':>5} {'differ':>6} "
          f"{'edge CPU-min':>12} {'reference CPU-min':>17}")
    for bench, corner in RUNS:
        for name, keys, fields in TABLES[bench]:
            tables = {solver: runcompare.read_table(folder(config, bench, corner) / name, keys, fields)
                      for solver, config in SOLVERS.items()}
            found = runcompare.differences(tables["reference"], tables["edge"])
            print(f"{bench:>6} {corner:>6} {name:>12} {len(tables['edge']):>5} {len(found):>6} "
                  f"{cpu[(bench, corner, 'edge')]:>12.1f} {cpu[(bench, corner, 'reference')]:>17.1f}")
            for key, want, got in found:
                failed.append(f"{bench} at {corner}, {name} {'/'.join(key)}: reference {want}, edge {got}")
    if failed:
        sys.exit("make timestep failed:\n  " + "\n  ".join(failed))
    print("make timestep passed: every raw word and code agrees with the reference settings")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"make timestep failed: {error}")
