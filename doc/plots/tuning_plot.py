#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tuning_plot.py : line tuning curves from a line bench run
# ---------------------------------------------------------------------------
"""Plots D_line and f = 4 / D_line against vc for every band, one line a band and temperature.

Usage: python3 doc/plots/tuning_plot.py RUN_FOLDER PNG [--title TEXT] [--config CONFIG]

RUN_FOLDER is the --out folder of `signoff sim CONFIG line --corner C`. The title's second
line names that command, with the corner read from the names of the run folders.
"""
import argparse
import io
import os
import pathlib
import re
import sys

BANDS = range(8)
POINTS = (("min", -0.4), ("mid", 0.0), ("max", 0.4))
FIGURE = re.compile(r"^(d_(min|mid|max)_b([0-7])_ns) = (\S+)\s*$")


def read_run(log):
    delays = {}
    for line in log.read_text(errors="replace").split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            delays[(int(match.group(3)), match.group(2))] = float(match.group(4))
    missing = [f"d_{point}_b{band}_ns" for band in BANDS for point, _ in POINTS if (band, point) not in delays]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    lost = [key for key, value in delays.items() if value <= 0]
    if lost:
        raise ValueError(f"{log}: the bench lost an edge at band {lost[0][0]}, point {lost[0][1]}")
    return delays


def temperature(deck):
    match = re.search(r"^\.temp\s+(\S+)", deck.read_text(errors="replace"), re.MULTILINE)
    if not match:
        raise ValueError(f"{deck}: no .temp line")
    return float(match.group(1))


def corner(runs):
    # signoff names a corner's own run after the corner (slow) and its sweeps after it (slow_temp_-40);
    # the deck's title line names the model corner (ss) instead
    names = sorted((run.name for run in runs), key=len)
    if not names or any(name != names[0] and not name.startswith(names[0] + "_") for name in names):
        raise ValueError(f"runs {', '.join(names)}: not the runs of one corner")
    return names[0]


def read_folder(folder):
    runs = {}
    logs = sorted((pathlib.Path(folder) / "spec" / "line").glob("*/run.log"))
    if not logs:
        raise ValueError(f"{folder}: no line run")
    # a corner's own run can repeat one of its temperature sweeps (slow is itself at 125 C)
    for log in logs:
        run_temperature, delays = temperature(log.parent / "run.sp"), read_run(log)
        if runs.get(run_temperature, delays) != delays:
            raise ValueError(f"{folder}: two runs at {run_temperature:g} C disagree")
        runs[run_temperature] = delays
    return dict(sorted(runs.items())), corner([log.parent for log in logs])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    # make exports CONFIG to its recipes only where it overrides the Makefile's default
    parser.add_argument("--config", default=os.environ.get("CONFIG", "signoff/leodll.toml"),
                        help="configuration the run was made from (default: $CONFIG, else signoff/leodll.toml)")
    arguments = parser.parse_args()
    try:
        runs, run_corner = read_folder(arguments.folder)
    except ValueError as problem:
        sys.exit(f"tuning_plot: {problem}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    figure, (delay_axis, frequency_axis) = plot.subplots(1, 2, figsize=(8, 3.6), dpi=90)
    colours = plot.get_cmap("viridis")
    styles = ["-", "--", ":", "-."]
    vc = [value for _, value in POINTS]

    # curves
    for index, (run, delays) in enumerate(runs.items()):
        style = styles[index % len(styles)]
        for band in BANDS:
            line_ns = [delays[(band, point)] for point, _ in POINTS]
            colour = colours(band / 7)
            name = f"band {band}" if index == 0 else None
            delay_axis.plot(vc, line_ns, style, color=colour, marker=".", linewidth=0.9, label=name)
            frequency_axis.plot(vc, [4 / value for value in line_ns], style, color=colour, marker=".",
                                linewidth=0.9)
        frequency_axis.plot([], [], style, color="black", linewidth=0.9, label=f"{run:g} C")

    # output range
    for edge in (3.0, 4.0):
        frequency_axis.axhline(edge, color="red", linewidth=0.6)

    delay_axis.set_xlabel("vc = vcp - vcn (V)")
    delay_axis.set_ylabel("D_line, tap 0 to tap 8 (ns)")
    frequency_axis.set_xlabel("vc = vcp - vcn (V)")
    frequency_axis.set_ylabel("f = 4 / D_line (GHz)")
    for axis in (delay_axis, frequency_axis):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    delay_axis.legend(fontsize=6, ncol=2)
    frequency_axis.legend(fontsize=7)
    command = f"signoff sim {arguments.config} line --corner {run_corner} --out {arguments.folder}"
    figure.suptitle("\n".join(filter(None, (arguments.title, command))), fontsize=8)
    figure.tight_layout()

    # palette PNG: a third of the size of full colour
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    from PIL import Image
    Image.open(buffer).convert("RGB").quantize(colors=64).save(arguments.png, optimize=True)


if __name__ == "__main__":
    main()
