#!/usr/bin/env python3
"""Gather the raw results of make ramps or make mc1000 into CSV under build/records.

The complete runs are written even when others are not, and the exit status is 1
when any run is missing, failed, or left a short or unreadable file.
"""
import argparse
import csv
import math
import os
import re
import sys

RECORDS = "build/records"
CODES = 1024
CELLS = 64


def worker_status(out):
    """None when the worker's signoff sim exited 0, else why not."""
    try:
        with open(f"{out}.rc") as stream:
            code = stream.read().strip()
    except FileNotFoundError:
        return f"{out}.rc is missing, so the worker never finished"
    return None if code == "0" else f"signoff sim exited {code or 'without a code'}; see {out}.log"


def read_table(path, header, count, low, high):
    """The second column of a wrdata table whose first column counts 0 to count - 1."""
    with open(path) as stream:
        lines = stream.read().split("\n")
    if lines[-1] == "":
        lines.pop()
    if not lines or lines[0].split() != header:
        raise ValueError(f"{path}: the header is not {' '.join(header)}")
    if len(lines) - 1 != count:
        raise ValueError(f"{path}: {len(lines) - 1} rows, not {count}")
    values = []
    for index, line in enumerate(lines[1:]):
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}: row {index} has {len(words)} columns")
        position, value = float(words[0]), float(words[1])
        if position != index:
            raise ValueError(f"{path}: row {index} is numbered {words[0]}")
        if not (math.isfinite(value) and low < value < high):
            raise ValueError(f"{path}: row {index} holds {words[1]}, outside {low} to {high}")
        values.append(value)
    return values


def write_csv(path, header, rows):
    # write aside and rename, so that an interrupted run leaves no short table
    with open(path + ".part", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(header)
        table.writerows(rows)
    os.replace(path + ".part", path)


def ramps(corners):
    rows, problems = [], []
    for corner in corners:
        out = f"{RECORDS}/ramp_full_{corner}"
        if status := worker_status(out):
            problems.append(f"ramp {corner}: {status}")
            continue
        try:
            levels = read_table(f"{out}/spec/ramp_full/{corner}/levels.txt", ["code", "vout_v"], CODES, 0.0, 2.0)
        except (OSError, ValueError) as error:
            problems.append(f"ramp {corner}: {error}")
            continue
        rows += [(corner, code, f"{level:.10e}") for code, level in enumerate(levels)]
    write_csv(f"{RECORDS}/ramps.csv", ["corner", "code", "vout_v"], rows)
    print(f"{RECORDS}/ramps.csv: {len(rows) // CODES} of {len(corners)} corners")
    return problems


def vb_src(log):
    with open(log) as stream:
        found = re.findall(r"(?m)^vb_src_v = (\S+)\s*$", stream.read())
    if len(found) != 1:
        raise ValueError(f"{log}: {len(found)} lines vb_src_v, not 1")
    value = float(found[0])
    if not (math.isfinite(value) and 0.0 < value < 2.0):
        raise ValueError(f"{log}: vb_src_v = {found[0]}")
    return value


def mc1000(corner, samples, seeds):
    rows, problems = [], []
    for seed in seeds:
        out = f"{RECORDS}/cells_draw_{seed}"
        if status := worker_status(out):
            problems.append(f"draws of seed {seed}: {status}")

        # signoff sim draws the seeds 10000 seed + 1 and on
        for sample in range(samples):
            draw = abs(seed) % 100_000 * 10_000 + sample + 1
            folder = f"{out}/spec/cells_draw/{corner}_sample_{draw}"
            try:
                currents = read_table(f"{folder}/currents.txt", ["cell", "current_a"], CELLS, 0.0, 1e-4)
                rows.append((draw, *(f"{current:.10e}" for current in currents), f"{vb_src(f'{folder}/run.log'):.10e}"))
            except (OSError, ValueError) as error:
                problems.append(f"draw {draw}: {error}")
    header = ["draw", *(f"i{cell}_a" for cell in range(CELLS)), "vb_src_v"]
    write_csv(f"{RECORDS}/mc1000.csv", header, rows)
    print(f"{RECORDS}/mc1000.csv: {len(rows)} of {samples * len(seeds)} draws at {corner}")
    return problems


def main():
    parser = argparse.ArgumentParser()
    targets = parser.add_subparsers(dest="target", required=True)
    ramp = targets.add_parser("ramps")
    ramp.add_argument("corners", nargs="+")
    draws = targets.add_parser("mc1000")
    draws.add_argument("--corner", required=True)
    draws.add_argument("--samples", type=int, required=True)
    draws.add_argument("seeds", nargs="+", type=int)
    args = parser.parse_args()
    if args.target == "ramps":
        problems = ramps(args.corners)
    else:
        problems = mc1000(args.corner, args.samples, args.seeds)
    for problem in problems:
        print(problem)
    if problems:
        print(f"{len(problems)} problems; the table holds only the complete runs")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
