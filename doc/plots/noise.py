# generates doc/noise.png from the plot_noise run (build/plots/plot_noise/spec/plot_noise/tt)
import argparse

from matplotlib.ticker import NullFormatter, ScalarFormatter

from common import corner_of, new_figure, read_figures, read_table, save

CODES = [512, 1023]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder")
    parser.add_argument("--out", default="doc/noise.png")
    args = parser.parse_args()

    corner = corner_of(args.run)
    printed = read_figures(args.run)
    figure, axis = new_figure(1, 1)
    for code in CODES:
        table = read_table(f"{args.run}/noise_{code}.txt")
        at_100k = printed[f"density_nv_code{code}"]
        label = f"code {code}, {corner}: {at_100k:.0f} nV/rtHz at 100 kHz"
        line, = axis.loglog(table["frequency"], table["density_nv"], label=label)
        axis.plot(100e3, at_100k, "o", color=line.get_color(), markersize=3)

    axis.set_xlim(1e3, 10e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise density (nV/rtHz)")
    axis.grid(True, which="minor", linewidth=0.3, alpha=0.3)
    low, high = axis.get_ylim()
    axis.set_yticks([tick for tick in (20, 50, 100, 200, 500, 1000, 2000, 5000) if low <= tick <= high])
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.legend(loc="lower left")
    save(figure, args.out)


if __name__ == "__main__":
    main()
