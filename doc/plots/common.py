"""Reading the plot runs' files, and the datasheet's figure format."""

import re
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE_IN = (6.0, 3.5)
DPI = 100

plt.rcParams.update({
    "font.size": 8,
    "axes.grid": True,
    "grid.linewidth": 0.4,
    "grid.alpha": 0.5,
    "legend.fontsize": 7,
    "legend.framealpha": 0.9,
    "lines.linewidth": 1.2,
})


def read_table(path):
    """A wrdata table with a header line: a dict of columns by name."""
    path = Path(path)
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or len(data) == 0:
        raise ValueError(f"{path}: {len(data)} rows of {data.shape[1]} columns under {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_figures(folder):
    """The 'name = number' lines that a run printed into its run.log."""
    text = (Path(folder) / "run.log").read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text)}


def corner_of(folder):
    return Path(folder).name


def new_figure(rows, columns, **options):
    return plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, layout="constrained", **options)


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"{path}: written")
