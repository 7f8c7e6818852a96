#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_flow.py  make trim: calibrate, write the trim file, reconvert
# ------------------------------------------------------------------------------
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import converter                                      # noqa: E402
from waspcal import correction, linearity, pipeline, trimfile      # noqa: E402
from waspcal.linearity import MeasurementError                     # noqa: E402

CONFIG = "signoff/waspcal.toml"
# Half the 1.28 LSB jump that each skewed capacitor makes, so the skew stands
# out before trim and a jump of half of it or more after trim is untrimmed.
LIMIT = 0.64
COMPARATORS = range(1, 7)       # comparator k switches sub-DAC unit Ck


def start(bench, corner, extra):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    return subprocess.Popen(command, cwd=ROOT, env={**os.environ, **extra},
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish(process, bench, corner):
    stdout, stderr = process.communicate()
    print(stdout.strip())
    # signoff sim exits with 1 when a row of the bench is missed or not measured
    # (model_agreement has no model yet), so a run is judged by what it wrote.
    if process.returncode not in (0, 1) or f"the command of bench {bench} exited" in stdout:
        sys.exit(f"{bench} at {corner} failed:\n{stderr}")
    folder = ROOT / "build" / "signoff" / f"waspcal.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"{bench} at {corner} left no run folder {folder}")
    return folder


def sim(bench, corner, extra):
    return finish(start(bench, corner, extra), bench, corner)


def jumps(folder, path, codes):
    """Jump at each stage-1 boundary of a ramp, in LSB, keyed by the capacitor
    that switches there, from the corrected values under the trim codes that
    the run applied. The ramp's table is moved to path first, so a later run
    that writes none cannot leave this one to be read again."""
    if not (folder / "ramp.csv").exists():
        sys.exit(f"the ramp wrote no table in {folder}")
    shutil.move(folder / "ramp.csv", path)
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    try:
        inputs = [float(row["input_v"]) for row in rows]
        logged = [int(row["code"]) for row in rows]
        raws = [int(row["raw"]) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path} has a row that cannot be read: {error}") from None

    # The 10-bit codes alone can move a jump by 0.9 LSB, so the jumps are read
    # from the values before truncation, each checked against its logged code.
    values = correction.checked_values(raws, logged, codes)
    decisions = [pipeline.stage1_code(raw) for raw in raws]
    by_boundary = linearity.subrange_jumps(inputs, [value / 8 for value in values], decisions)
    return {f"C{k}": by_boundary[pipeline.comparator_boundary(k)]
            for k in COMPARATORS if pipeline.comparator_boundary(k) in by_boundary}


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss"
    out = ROOT / "build" / "trim" / corner
    out.mkdir(parents=True, exist_ok=True)

    # Calibrate, and convert the boundary list on the skewed core without codes
    # at the same time: the two benches run in folders of their own.
    dense = {"WASPCAL_SKEW": "1", "WASPCAL_RAMP": "boundaries"}
    calibration = start("trim", corner, {})
    untrimmed = start("ramp", corner, dense)
    try:
        folder = finish(calibration, "trim", corner)
    except SystemExit:
        untrimmed.kill()
        raise
    before = jumps(finish(untrimmed, "ramp", corner), out / "before.csv", [0] * trimfile.CODES)

    # Keep the codes through a trim record, then reconvert with them
    log = converter.read_logic_log(folder / "logic.log")
    if len(log["cals"]) != 1:
        sys.exit(f"{len(log['cals'])} calibrations ended in the trim run, one expected")
    codes = log["cals"][0][1]
    record = out / "part.trim"
    trimfile.write(record, codes)
    if trimfile.read(record) != codes:
        sys.exit(f"{record} reads back other codes than were written")
    after = jumps(sim("ramp", corner, {**dense, "WASPCAL_TRIM": str(record)}), out / "after.csv", codes)

    names = [f"C{k}" for k in COMPARATORS]
    with open(out / "jumps.csv", "w") as handle:
        handle.write("comparator,capacitor,before_lsb,after_lsb\n")
        for k, name in zip(COMPARATORS, names):
            handle.write(f"{k},{name},{before.get(name, math.nan):.4f},{after.get(name, math.nan):.4f}\n")
    print(f"{'comparator':>10} {'capacitor':>9} {'before':>8} {'after':>8}   (LSB)")
    for k, name in zip(COMPARATORS, names):
        print(f"{k:>10} {name:>9} {before.get(name, math.nan):8.3f} {after.get(name, math.nan):8.3f}")

    skewed = [f"C{k}" for k in sorted(converter.SKEW)]
    failures = linearity.trim_failures(before, after, names, skewed, LIMIT)
    if failures:
        sys.exit("make trim failed:\n  " + "\n  ".join(failures))
    print(f"make trim passed: {', '.join(skewed)} beyond {LIMIT} LSB before trim, "
          f"every boundary below it after")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, trimfile.TrimError) as error:
        sys.exit(f"make trim failed: {error}")
