#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_flow.py  make trim: calibrate, write the trim file, reconvert
# ------------------------------------------------------------------------------
# Calibrates the skewed core of the trim bench at one corner, writes the codes
# to a trim file with its CRC, reads the file back, and converts the ramp on
# the same core without and with the codes on TRIM. Fails if the jumps at the
# thresholds of C2 and C5 remain after trim.
import csv
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from waspcal import linearity, pipeline, trimfile      # noqa: E402

CONFIG = "signoff/waspcal.toml"
LIMIT = 0.64                   # half the 1.28 LSB that each skewed capacitor makes


def sim(bench, corner, extra):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, env={**os.environ, **extra}, capture_output=True, text=True)
    print(result.stdout.strip())
    if result.returncode != 0:
        sys.exit(f"{bench} at {corner} failed:\n{result.stderr}")
    return ROOT / "build" / "signoff" / f"waspcal.sim.{bench}" / "spec" / bench / corner


def jumps(folder):
    with open(folder / "ramp.csv") as handle:
        rows = list(csv.DictReader(handle))
    inputs = [float(row["input_v"]) for row in rows]
    codes = [int(row["code"]) for row in rows]
    decisions = [pipeline.stage1_code(int(row["raw"])) for row in rows]
    return linearity.subrange_jumps(inputs, codes, decisions)


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss"
    out = ROOT / "build" / "trim" / corner
    out.mkdir(parents=True, exist_ok=True)

    folder = sim("trim", corner, {})
    lines = [line for line in (folder / "logic.log").read_text().splitlines() if line.startswith("cal ")]
    if len(lines) != 1:
        sys.exit("the calibration left no codes")
    codes = [int(value) for value in lines[0].split()[2:]]
    record = out / "part.trim"
    trimfile.write(record, codes)
    codes = trimfile.read(record)

    before = jumps(sim("ramp", corner, {"WASPCAL_SKEW": "1"}))
    (out / "before.csv").write_text((ROOT / "build/signoff/waspcal.sim.ramp/spec/ramp" / corner / "ramp.csv").read_text())
    after = jumps(sim("ramp", corner, {"WASPCAL_SKEW": "1", "WASPCAL_TRIM": str(record)}))

    print(f"{'boundary':>9} {'before':>8} {'after':>8}   (LSB, stage-1 comparator k)")
    for key in sorted(before):
        print(f"{key + 3:>9} {before[key]:8.3f} {after.get(key, float('nan')):8.3f}")
    # comparator 2 switches C2 and comparator 5 switches C5
    remaining = {k: after[k - 3] for k in (2, 5) if abs(after[k - 3]) >= LIMIT}
    if remaining:
        sys.exit(f"jumps remain after trim at comparators {sorted(remaining)}")


if __name__ == "__main__":
    main()
