# generates doc/loop_gain.png from the plot_loop runs (build/plots/plot_loop/spec/plot_loop/CORNER)
import argparse
from itertools import cycle

import numpy as np

from common import corner_of, new_figure, read_figures, read_table, save

LOOPS = [("amp", "output amplifier, code 512"), ("vi", "V-to-I loop, code 1023")]
STYLES = ["-", "--", ":", "-."]


def crossover(frequency, gain_db, phase_deg):
    """The first fall through 0 dB, interpolated in log frequency, and the phase there."""
    index = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return 10 ** log_f, phase


def hertz(frequency):
    if frequency >= 1e6:
        return f"{frequency / 1e6:.3g} MHz"
    return f"{frequency / 1e3:.3g} kHz"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="run folders, one a corner")
    parser.add_argument("--out", default="doc/loop_gain.png")
    args = parser.parse_args()

    figure, (magnitude, phase) = new_figure(2, 1, sharex=True)
    for run, style in zip(args.runs, cycle(STYLES)):
        corner = corner_of(run)
        printed = read_figures(run)
        for (loop, name), color in zip(LOOPS, ["tab:blue", "tab:orange"]):
            table = read_table(f"{run}/loop_{loop}.txt")
            frequency, gain_db, phase_deg = table["frequency"], table["gain_db"], table["phase_deg"]
            f_cross, phase_cross = crossover(frequency, gain_db, phase_deg)
            margin = printed.get(f"{loop}_pm_deg", 180 + phase_cross)
            label = f"{name}, {corner}: {hertz(f_cross)}, PM {margin:.1f} deg"
            magnitude.semilogx(frequency, gain_db, style, color=color, label=label)
            phase.semilogx(frequency, phase_deg, style, color=color)
            magnitude.plot(f_cross, 0, "o", color=color, markersize=3)
            phase.plot(f_cross, phase_cross, "o", color=color, markersize=3)
            phase.annotate("", xy=(f_cross, phase_cross), xytext=(f_cross, -180),
                           arrowprops={"arrowstyle": "<->", "color": color, "linewidth": 0.8})

    magnitude.axhline(0, color="black", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.axhline(-180, color="black", linewidth=0.6)
    phase.set_ylim(-270, 30)
    phase.set_yticks(range(-270, 31, 90))
    phase.set_ylabel("phase (deg)")
    phase.legend(*magnitude.get_legend_handles_labels(), loc="lower left")
    phase.set_xlabel("frequency (Hz)")
    save(figure, args.out)


if __name__ == "__main__":
    main()
