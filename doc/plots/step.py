# generates doc/step.png from the plot_step runs (build/plots/plot_step/spec/plot_step/CORNER)
import argparse

import numpy as np

from common import corner_of, new_figure, read_figures, read_table, save

# clock edges of benches/plots/step.sp
EDGES = [("rising", "rise_ns", 4e-6, "lower right"), ("falling", "fall_ns", 8e-6, "upper right")]
BEFORE_S = 0.25e-6
AFTER_S = 1.25e-6
ERROR_SPAN_LSB = 3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="run folders, one a corner")
    parser.add_argument("--out", default="doc/step.png")
    args = parser.parse_args()

    figure, axes = new_figure(2, 2, sharex=True, sharey="row")
    for run in args.runs:
        corner = corner_of(run)
        step = read_table(f"{run}/step.txt")
        levels = read_table(f"{run}/levels.txt")["vout_v"]
        settled = read_figures(run)
        lsb = (levels[1] - levels[0]) / 1023
        finals = [levels[1], levels[0]]

        for column, ((edge, figure_name, start, _), final) in enumerate(zip(EDGES, finals)):
            window = (step["time"] >= start - BEFORE_S) & (step["time"] <= start + AFTER_S)
            time_ns = (step["time"][window] - start) * 1e9
            vout = step["v(vout)"][window]
            settle_ns = settled.get(figure_name, np.nan)
            label = f"{corner}: in the band after {settle_ns:.0f} ns"
            line, = axes[0, column].plot(time_ns, vout, label=label)
            axes[1, column].plot(time_ns, (vout - final) / lsb, color=line.get_color())
            if np.isfinite(settle_ns):
                axes[1, column].axvline(settle_ns, color=line.get_color(), linestyle=":", linewidth=1)

    for column, (edge, _, _, legend_place) in enumerate(EDGES):
        top, bottom = axes[:, column]
        top.set_title(f"{edge} edge", fontsize=8)
        top.legend(loc=legend_place)
        bottom.axhspan(-0.5, 0.5, color="tab:green", alpha=0.15, linewidth=0, label="0.5 LSB band")
        bottom.set_ylim(-ERROR_SPAN_LSB, ERROR_SPAN_LSB)
        bottom.set_xlim(-BEFORE_S * 1e9, AFTER_S * 1e9)
        bottom.set_xlabel("time from clock edge (ns)")
        bottom.legend(loc="upper right")
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[1, 0].set_ylabel("VOUT - final (LSB)")
    save(figure, args.out)


if __name__ == "__main__":
    main()
