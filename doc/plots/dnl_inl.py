# generates doc/dnl_inl.png from the full-code ramp records (build/records/ramps.csv, made by make ramps)
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from common import new_figure, save

# the project's extractor, from the project's root
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.linearity import extract  # noqa: E402

CODES = 1024


def read_ramps(path, corners):
    """Each corner's 1024 levels, in code order, from the corner,code,vout_v table."""
    levels = {corner: {} for corner in corners}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            if row["corner"] in levels:
                levels[row["corner"]][int(row["code"])] = float(row["vout_v"])
    ramps = {}
    for corner, by_code in levels.items():
        if sorted(by_code) != list(range(CODES)):
            raise ValueError(f"{path}: corner {corner} has {len(by_code)} of {CODES} codes")
        ramps[corner] = np.array([by_code[code] for code in range(CODES)])
    return ramps


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("ramps", help="CSV with columns corner, code, vout_v")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--out", default="doc/dnl_inl.png")
    args = parser.parse_args()

    try:
        ramps = read_ramps(args.ramps, args.corners)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"dnl_inl: {error}")

    figure, (dnl_axis, inl_axis) = new_figure(2, 1, sharex=True)
    for corner, levels in ramps.items():
        linearity = extract(levels)
        label = f"{corner} ({linearity.peak_dnl():.3f}, {linearity.peak_inl():.3f})"
        dnl_axis.plot(np.arange(1, CODES), linearity.dnl, linewidth=0.6, label=label)
        inl_axis.plot(np.arange(CODES), linearity.inl, linewidth=0.8)

    dnl_axis.set_ylabel("DNL (LSB)")
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    inl_axis.set_xlim(0, CODES - 1)
    inl_axis.set_xticks([*range(0, CODES, 128), CODES - 1])
    figure.legend(loc="outside upper center", ncols=min(len(ramps), 4), title="corner (peak |DNL|, peak |INL| in LSB)",
                  title_fontsize=7, frameon=False)
    save(figure, args.out)


if __name__ == "__main__":
    main()
