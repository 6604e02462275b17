#!/usr/bin/env python3
"""Print each bench's wall time from a sign-off run's folders: for every run, the
time from its command file to the last write of its log."""
import os
import sys


def runs(top):
    for bench in sorted(os.listdir(top)):
        folder = os.path.join(top, bench)
        if not os.path.isdir(folder):
            continue
        # a fault keeps its one run in its own folder
        names = [""] if os.path.exists(os.path.join(folder, "run.log")) else sorted(os.listdir(folder))
        for run in names:
            # a deck's run writes run.log, a command bench's command.log
            for name in ("run.log", "command.log"):
                log = os.path.join(folder, run, name)
                cmd = log + ".cmd"
                if os.path.exists(log) and os.path.exists(cmd):
                    yield bench, run, os.path.getmtime(log) - os.path.getmtime(cmd)
                    break


def main(config_folders):
    for config in config_folders:
        for part in ("spec", "faults"):
            top = os.path.join(config, part)
            if not os.path.isdir(top):
                continue
            table = {}
            for bench, run, seconds in runs(top):
                table.setdefault(bench, []).append((seconds, run))
            if not table:
                continue
            print(f"{'bench':<40} {'runs':>5} {'longest run':>24} {'sum of runs':>12}")
            for bench, times in sorted(table.items(), key=lambda kv: -max(kv[1])[0]):
                longest, run = max(times)
                total = sum(t for t, _ in times)
                name = f"{os.path.basename(config)}/{part}/{bench}"
                print(f"{name:<40} {len(times):>5} {longest:>9.0f} s {run or '-':>12} {total:>10.0f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
