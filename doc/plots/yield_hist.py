# generates doc/yield.png from the model_mc run's draws.csv (build/plots/model_mc/spec/model_mc/ss_hot_sample_1)
import argparse
from pathlib import Path

import numpy as np

from common import new_figure, save

# the specification's limits on each draw
PANELS = [("peak_dnl_lsb", "peak |DNL| (LSB)", 0.5), ("peak_inl_lsb", "peak |INL| (LSB)", 1.0)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder of one model_mc sample")
    parser.add_argument("--out", default="doc/yield.png")
    args = parser.parse_args()

    draws = np.genfromtxt(Path(args.run) / "draws.csv", delimiter=",", names=True)
    figure, axes = new_figure(1, 2)
    for axis, (column, name, limit) in zip(axes, PANELS):
        values = draws[column]
        inside = 100 * np.mean(values <= limit)
        top = max(values.max(), limit) * 1.1
        axis.hist(values, bins=np.linspace(0, top, 41), color="tab:blue", alpha=0.8)
        axis.axvline(limit, color="tab:red", linewidth=1.2)
        axis.text(limit, 0.97, f"limit {limit:g} LSB \n{inside:.1f} % within ", transform=axis.get_xaxis_transform(),
                  ha="right", va="top", color="tab:red")
        axis.set_xlim(0, top)
        axis.set_xlabel(name)
    sample = Path(args.run).name.replace("_sample_", " sample ")
    axes[0].set_ylabel(f"draws of {len(draws)} ({sample})")
    save(figure, args.out)


if __name__ == "__main__":
    main()
