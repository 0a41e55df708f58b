#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lock_plot.py : phase error per reference cycle of a loop run
# ---------------------------------------------------------------------------
"""Plots t(tap 8) - t(nearest tap 0) for every cycle of a loop run's loop.data.

Usage: python3 doc/plots/lock_plot.py LOOP_DATA PNG [--period 1e-9]
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("data")
    parser.add_argument("png")
    parser.add_argument("--period", type=float, default=1e-9)
    arguments = parser.parse_args()
    try:
        columns = measure.read_wrdata(arguments.data)
        tap0 = measure.crossings(columns["time"], measure.differential(columns, "v(tap0p)", "v(tap0n)"))
        tap8 = measure.crossings(columns["time"], measure.differential(columns, "v(tap8p)", "v(tap8n)"))
    except measure.MeasureError as problem:
        sys.exit(f"lock_plot: {problem}")
    times, errors = [], []
    for edge in tap8:
        nearest = min(tap0, key=lambda other: abs(other - edge), default=None)
        if nearest is not None and abs(nearest - edge) < arguments.period / 2:
            times.append(edge * 1e9)
            errors.append((edge - nearest) * 1e12)
    if not times:
        sys.exit("lock_plot: no tap 8 edge paired with a tap 0 edge")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    figure, axis = plot.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(times, errors, marker=".", linewidth=0.8)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("tap 8 - tap 0 (ps)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
