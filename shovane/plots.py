"""Datasheet plots from ngspice wrdata files."""

import sys

import numpy as np


def read_wrdata(path, names):
    """Time and one column per name from a wrdata file (time and value pairs)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def function_plot(source, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, traces = read_wrdata(source, ["VDD", "OK", "NRST"])
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5), dpi=100)
    for axis, (name, values) in zip(axes, traces.items()):
        axis.plot(time * 1e6, values, linewidth=1)
        axis.set_ylabel(f"{name} (V)")
        axis.set_ylim(-0.1, 2.0)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title("Power-up, brown-out, recovery, dip and power-down (schematic, tt)")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "function":
        print("usage: python3 -m shovane.plots function WRDATA PNG", file=sys.stderr)
        sys.exit(2)
    function_plot(sys.argv[2], sys.argv[3])
