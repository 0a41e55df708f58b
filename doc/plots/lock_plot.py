#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lock_plot.py : lock transient of a whole-loop run
# ---------------------------------------------------------------------------
"""Plots t(tap 8) - t(nearest tap 0) for every cycle of a loop run, and vc = vcp - vcn.

Usage: python3 doc/plots/lock_plot.py LOOP_DATA PNG --period 1e-9 [--title TEXT]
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
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    try:
        columns = measure.read_wrdata(arguments.data)
        tap0 = measure.crossings(columns["time"], measure.differential(columns, "v(xdut.tap0p)", "v(xdut.tap0n)"))
        tap8 = measure.crossings(columns["time"], measure.differential(columns, "v(xdut.tap8p)", "v(xdut.tap8n)"))
        vc = measure.differential(columns, "v(vcp)", "v(vcn)")
    except measure.MeasureError as problem:
        sys.exit(f"lock_plot: {problem}")
    edges = [edge for edge in tap8 if min(abs(edge - other) for other in tap0) < arguments.period / 2]
    errors = measure.phase_errors(tap0, edges, arguments.period)
    if not errors:
        sys.exit("lock_plot: no tap 8 edge paired with a tap 0 edge")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot([edge * 1e9 for edge in edges], [error * 1e12 for error in errors], marker=".", linewidth=0.8)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("tap 8 - tap 0 (ps)")
    upper.grid(True, linewidth=0.3)
    lower.plot([t * 1e9 for t in columns["time"]], vc, linewidth=0.8)
    lower.set_ylabel("vc (V)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, linewidth=0.3)
    if arguments.title:
        upper.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
