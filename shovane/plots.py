"""Datasheet plots from the run folders of the testbenches and from ngspice wrdata files."""

import sys
from pathlib import Path

import numpy as np

from shovane import model, trim
from shovane.spice import OutputUnreadable, read_figures, read_wrdata

CORNERS = (("tt", 27), ("ss_cold", -40), ("ff_hot", 125))
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TRIP_LIMIT_MV = 20
TRIM_TEMP = 27
FIGURE_SIZE = (7, 4.5)
DPI = 100

# Windows of the response testbench, in µs
DIP_WINDOW = (34.8, 35.8)
STEP_WINDOW = (49.5, 58.0)


# A run folder, a file or a figure that a plot needs is missing or unreadable.
PlotDataError = OutputUnreadable


# READING

def read_code(figures, path):
    code = figures.get("code")
    if code is None or not code.is_integer() or not 0 <= code < model.CODES:
        raise PlotDataError(f"{path}: code = {code} is not a TRIM code")
    return int(code)


def command_log(root, bench, corner):
    return Path(root) / "spec" / bench / corner / "command.log"


# PLOTTING

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)


def function_plot(source, target):
    time, traces = read_wrdata(source, ["VDD", "OK", "NRST"])
    plt = _pyplot()
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5), dpi=DPI)
    for axis, (name, values) in zip(axes, traces.items()):
        axis.plot(time * 1e6, values, linewidth=1)
        axis.set_ylabel(f"{name} (V)")
        axis.set_ylim(-0.1, 2.0)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title("Power-up, brown-out, recovery, dip and power-down at tt\n"
                      "(whole macro with extracted comparator core)")
    figure.tight_layout()
    figure.savefig(target)


def trip_temperature_plot(root, target):
    temperatures = model.TEMPERATURES
    rows = []
    for corner, _ in CORNERS:
        path = command_log(root, "model", corner)
        names = [f"{kind}trip_{model.label(temp)}_v" for kind in ("model_", "")
                 for temp in temperatures] + ["code"]
        figures = read_figures(path, names)
        modelled = [figures[f"model_trip_{model.label(temp)}_v"] for temp in temperatures]
        measured = [figures[f"trip_{model.label(temp)}_v"] for temp in temperatures]
        rows.append((corner, read_code(figures, path), modelled, measured))

    plt = _pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.axhline(0, color="black", linewidth=0.8)
    for corner, code, modelled, measured in rows:
        colour = COLOURS[corner]
        axis.plot(temperatures, 1e3 * (np.array(modelled) - trim.TARGET_V), color=colour,
                  linewidth=1.2, label=f"{corner}, code {code}, model")
        axis.plot(temperatures, 1e3 * (np.array(measured) - trim.TARGET_V), color=colour,
                  linestyle="none", marker="o", label=f"{corner}, code {code}, transistors")
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel(f"falling trip - {trim.TARGET_V:.3f} V (mV)")
    axis.set_xticks(temperatures)
    low, high = axis.get_ylim()
    axis.set_ylim(min(low, -1) - 1, max(high, 1) + 1)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=3, loc="lower center")
    axis.set_title(f"Trimmed falling trip against temperature, limit ±{TRIP_LIMIT_MV} mV\n"
                   "(model, and whole macro with extracted comparator core)", fontsize=10)
    _save(figure, target)
    plt.close(figure)


def trip_code_plot(root, target):
    codes = np.arange(model.CODES)
    rows = []
    for corner, _ in CORNERS:
        path = command_log(root, "model", corner)
        try:
            fitted = model.from_figures(read_figures(path))
        except model.ModelError as error:
            raise PlotDataError(f"{path}: {error}") from None
        modelled = [fitted.trip(int(code), TRIM_TEMP) for code in codes]
        path = command_log(root, "trim", corner)
        figures = read_figures(path, ["read_code8_v", "read_code24_v", "code", "trip_27_v"])
        readings = [figures["read_code8_v"], figures["read_code24_v"]]
        rows.append((corner, modelled, readings, read_code(figures, path), figures["trip_27_v"]))

    plt = _pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.axhline(trim.TARGET_V, color="black", linewidth=0.8)
    for corner, modelled, readings, code, trimmed in rows:
        colour = COLOURS[corner]
        axis.plot(codes, modelled, color=colour, linewidth=1.2, label=f"{corner}, model")
        axis.plot((8, 24), readings, color=colour, linestyle="none", marker="o",
                  label=f"{corner}, transistors at 8 and 24")
        axis.plot(code, trimmed, color=colour, linestyle="none", marker="*", markersize=10,
                  label=f"{corner}, trimmed to {code}")
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("falling trip at 27 °C (V)")
    axis.set_xlim(0, model.CODES - 1)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=3, loc="upper left")
    axis.set_title("Falling trip against TRIM code at 27 °C\n"
                   "(model, and whole macro with extracted comparator core)", fontsize=10)
    _save(figure, target)
    plt.close(figure)


def response_plot(root, target):
    runs = []
    for corner, temp in CORNERS:
        source = Path(root) / "spec" / "response" / corner / "response.txt"
        time, traces = read_wrdata(source, ["VDD", "OK", "NRST"])
        runs.append((corner, temp, time * 1e6, traces))

    plt = _pyplot()
    figure, axes = plt.subplots(3, 2, sharex="col", sharey="row", figsize=FIGURE_SIZE)
    windows = (DIP_WINDOW, STEP_WINDOW)
    for corner, temp, time, traces in runs:
        for column, (start, stop) in enumerate(windows):
            inside = (time >= start) & (time <= stop)
            if not np.any(inside):
                raise PlotDataError(f"the {corner} response has no point from {start} to "
                                    f"{stop} µs")
            for row, values in enumerate(traces.values()):
                axes[row, column].plot(time[inside], values[inside], color=COLOURS[corner],
                                       linewidth=1, label=f"{corner}, {temp} °C")
    for row, name in enumerate(("VDD", "OK", "NRST")):
        axes[row, 0].set_ylabel(f"{name} (V)")
        for column, (start, stop) in enumerate(windows):
            axes[row, column].set_ylim(-0.1, 2.0)
            axes[row, column].set_xlim(start, stop)
            axes[row, column].grid(True, linewidth=0.3)
    axes[0, 0].set_title("100 ns dip from 1.70 to 1.50 V", fontsize=9)
    axes[0, 1].set_title("10 ns step from 1.70 to 1.55 V", fontsize=9)
    for column in range(2):
        axes[-1, column].set_xlabel("time (µs)")
    axes[-1, 1].legend(fontsize=7, loc="lower right")
    figure.suptitle("Response to a dip and a step, trimmed\n"
                    "(whole macro with extracted comparator core)", fontsize=10)
    _save(figure, target)
    plt.close(figure)


# Depths of the glitch immunity testbench, in V
GLITCH_DEPTHS = (1.60, 1.55, 1.50, 1.40, 1.30)
GLITCH_REST_V = 1.70
# Codes of the hysteresis testbench over the trim range
HYSTERESIS_CODES = (0, 8, 16, 24, 31)
HYSTERESIS_LIMITS_MV = (30, 50)


def glitch_label(depth):
    return f"{depth:.2f}".replace(".", "p")


def glitch_widths(root, corner):
    """Longest tolerated dip width in us at each depth, from one corner's command log."""
    path = command_log(root, "glitch_immunity", corner)
    names = [f"width_{glitch_label(depth)}_us" for depth in GLITCH_DEPTHS]
    figures = read_figures(path, names)
    widths = [figures[name] for name in names]
    if any(width <= 0 for width in widths):
        raise PlotDataError(f"{path}: a width is not positive, which a log axis cannot show")
    return widths


def _plain_log_ticks(axis, values):
    from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter

    ticks = [tick for decade in (0.01, 0.1, 1, 10, 100) for tick in (decade, 2 * decade,
                                                                     5 * decade)]
    low, high = min(values), max(values)
    shown = [tick for tick in ticks if low / 2 <= tick <= high * 2]
    axis.yaxis.set_major_locator(FixedLocator(shown))
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_ylim(low / 1.5, high * 1.5)


def glitch_immunity_plot(root, target):
    rows = [(corner, temp, glitch_widths(root, corner)) for corner, temp in CORNERS]

    plt = _pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner, temp, widths in rows:
        axis.plot(GLITCH_DEPTHS, widths, color=COLOURS[corner], marker="o", linewidth=1.2,
                  label=f"{corner}, {temp} °C")
    axis.set_yscale("log")
    _plain_log_ticks(axis, [width for _, _, widths in rows for width in widths])
    axis.set_xlabel("VDD minimum of the dip (V)")
    axis.set_ylabel("longest tolerated dip, time at its minimum (µs)")
    axis.invert_xaxis()
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right")
    axis.set_title(f"Transient immunity, dips from {GLITCH_REST_V:.2f} V with 10 ns edges, "
                   "code 16\n(whole macro with extracted comparator core)", fontsize=10)
    _save(figure, target)
    plt.close(figure)


def hysteresis_by_code(root, corner):
    """Hysteresis in mV at each code, from one corner's command log."""
    path = command_log(root, "hyst_codes", corner)
    names = [f"hysteresis_mv_code{code}" for code in HYSTERESIS_CODES]
    figures = read_figures(path, names)
    return [figures[name] for name in names]


def hysteresis_code_plot(root, target):
    rows = [(corner, temp, hysteresis_by_code(root, corner)) for corner, temp in CORNERS]

    plt = _pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.axhspan(*HYSTERESIS_LIMITS_MV, color="0.9", label="30 to 50 mV")
    for corner, temp, values in rows:
        axis.plot(HYSTERESIS_CODES, values, color=COLOURS[corner], marker="o", linewidth=1.2,
                  label=f"{corner}, {temp} °C")
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("rising minus falling trip (mV)")
    axis.set_xticks(HYSTERESIS_CODES)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Hysteresis against TRIM code\n"
                   "(whole macro with extracted comparator core)", fontsize=10)
    _save(figure, target)
    plt.close(figure)


USAGE = """usage: python3 -m shovane.plots function WRDATA PNG
       python3 -m shovane.plots trip-temperature ROOT PNG
       python3 -m shovane.plots trip-code ROOT PNG
       python3 -m shovane.plots response ROOT PNG
       python3 -m shovane.plots glitch-immunity ROOT PNG
       python3 -m shovane.plots hysteresis-code ROOT PNG"""

COMMANDS = {
    "function": function_plot,
    "trip-temperature": trip_temperature_plot,
    "trip-code": trip_code_plot,
    "response": response_plot,
    "glitch-immunity": glitch_immunity_plot,
    "hysteresis-code": hysteresis_code_plot,
}


def main(argv):
    if len(argv) != 3 or argv[0] not in COMMANDS:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]](*argv[1:])
    except PlotDataError as error:
        print(f"{argv[0]} plot not drawn: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
