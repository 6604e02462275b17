#!/usr/bin/env python3
"""Run benches side by side at tt and print one table of their figures.

Usage: python3 benches/sim.py [--jobs N] [--samples N] BENCH ...

Each bench runs as `signoff sim` on one core into its own build/sim/BENCH, with its
output in build/sim/BENCH.log. The exit status is 1 when a run fails or a figure is
nan. A row that is missed is listed under the table but does not fail the command,
because signoff/pending holds the rows not met yet. Run from the project root.
"""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
import tomllib

CONFIG = "signoff/gouri.toml"


def read_config(path):
    """The configuration with its included files: ([[spec]] rows, {bench: deck})."""
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    specs = list(table.get("spec", []))
    decks = {bench["name"]: bench.get("deck") for bench in table.get("bench", [])}
    for name in [table["include"]] if isinstance(table.get("include"), str) else table.get("include", []):
        more_specs, more_decks = read_config(name)
        specs += more_specs
        decks |= more_decks
    return specs, decks


def measure_names(deck):
    """Names that the deck's meas lines set: signoff prints them, but they are not figures."""
    if not deck or not os.path.exists(deck):
        return set()
    with open(deck) as stream:
        return {name.lower() for name in re.findall(r"(?im)^\s*meas\s+\w+\s+(\w+)", stream.read())}


def run(bench, samples):
    out = f"build/sim/{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--out", out, "-j", "1"]
    if samples is not None:
        command += ["--samples", str(samples)]
    start = time.monotonic()
    with open(f"{out}.log", "w") as log:
        code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    return code, time.monotonic() - start


def figures(bench, skip):
    """([(figure, value)], [missed rows]) from the lines `BENCH tt: name=value, ...`
    and `row NAME, missed ...` of the log."""
    found, missed = [], []
    with open(f"build/sim/{bench}.log") as log:
        for line in log:
            row = re.match(r"row (\w+), missed", line)
            if row:
                missed.append(row[1])
            label, colon, rest = line.rstrip("\n").partition(": ")
            if not colon or not label.startswith(bench + " "):
                continue
            rest, more = re.subn(r" and (\d+) more$", "", rest)
            for pair in rest.split(", "):
                name, equals, value = pair.partition("=")
                if equals and re.fullmatch(r"\w+", name) and name.lower() not in skip:
                    found.append((name, value))
            if more:
                found.append(("...", "more in the log"))
    return found, missed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--samples", type=int, help="samples for the benches whose rows have any")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args()

    specs, decks = read_config(CONFIG)
    sampled = {spec["figure"].split(".")[0] for spec in specs if spec.get("samples")}
    os.makedirs("build/sim", exist_ok=True)

    # benches side by side
    start = time.monotonic()
    codes = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        running = {pool.submit(run, bench, args.samples if bench in sampled else None): bench
                   for bench in args.benches}
        for done in concurrent.futures.as_completed(running):
            bench = running[done]
            codes[bench], seconds = done.result()
            print(f"{bench} done in {seconds / 60:.1f} min, exit {codes[bench]}", flush=True)
    wall = time.monotonic() - start

    # one table
    rows, failed, missed = [], [], []
    for bench in args.benches:
        found, unmet = figures(bench, measure_names(decks.get(bench)))
        rows += [(bench, name, value) for name, value in found]
        missed += [f"{bench}: {name}" for name in unmet]
        bad = [name for name, value in found if value == "none" or "nan" in value.lower()]
        if codes[bench] and not unmet or not found or bad:
            failed.append(bench)
    widths = [max(len(row[k]) for row in rows + [("bench", "figure", "value")]) for k in range(3)]
    print()
    for row in [("bench", "figure", "value")] + rows:
        print("  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip())
    print(f"\n{len(args.benches)} benches in {wall / 60:.1f} min with {args.jobs} at once")
    for row in missed:
        print(f"row missed, {row}")
    for bench in failed:
        print(f"{bench} failed or printed nan: see build/sim/{bench}.log")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
