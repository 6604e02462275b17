#!/usr/bin/env python3
"""Fail when a product netlist holds an ideal source: V, I, B, E, F, G or H
elements (probes and stimuli belong to the benches and their copies).

Usage: python3 tests/check_netlists.py [FILE ...]   (default: spice/*.spice)
"""
import glob
import sys

IDEAL = "VIBEFGH"


def ideal_lines(path):
    found = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            token = line.strip()
            if token and token[0].upper() in IDEAL:
                found.append(f"{path}:{number}: {token}")
    return found


def main(paths):
    paths = paths or sorted(glob.glob("spice/*.spice"))
    if not paths:
        print("check_netlists: no netlist to read")
        return 1
    found = [hit for path in paths for hit in ideal_lines(path)]
    for hit in found:
        print(hit)
    print(f"check_netlists: {len(paths)} files, {len(found)} ideal elements")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
