#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py : edge-timing figures from ngspice wrdata files
# ---------------------------------------------------------------------------
"""Figures that need every edge of a long run, read from `wrdata` output.

The deck writes its vectors with `set wr_singlescale` and `set wr_vecnames`, so the file is one header line of
names and then one row of numbers for each time point. Every figure fails loudly (exit 1) on a missing file, an
unparsed line or too few edges; a figure is never printed from a partial read.
"""
import argparse
import math
import os
import sys


class MeasureError(Exception):
    pass


def read_wrdata(path):
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line is not a wrdata header starting with 'time'")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line: {line.strip()[:60]}")
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan")
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return columns


def crossings(time, signal, level=0.0, rising=True, hysteresis=0.05):
    """Times at which signal crosses level in the given direction, linearly interpolated.

    A crossing counts only when the signal came from beyond level - hysteresis (for a rising edge) and goes on
    past level + hysteresis, so that a dead differential pair sitting at zero with numerical noise gives none.
    """
    sign = 1.0 if rising else -1.0
    found = []
    armed = False
    pending = None
    for index in range(1, len(time)):
        before = sign * (signal[index - 1] - level)
        after = sign * (signal[index] - level)
        if after < -hysteresis:
            armed, pending = True, None
        elif armed and before < 0 <= after:
            share = before / (before - after)
            pending = time[index - 1] + share * (time[index] - time[index - 1])
            armed = False
        if pending is not None and after > hysteresis:
            found.append(pending)
            pending = None
    return found


def static_phase_error(tap0_edges, tap8_edges, period, least_cycles=32):
    """Mean of t(tap 8) - t(next tap 0) over every tap 8 edge with a tap 0 edge within half a period.

    The tap 0 edge taken is the one nearest to each tap 8 edge, so a line that is long and a line that is short
    both give their own sign; the figure is the absolute value of the mean.
    """
    differences = []
    for edge in tap8_edges:
        nearest = min(tap0_edges, key=lambda other: abs(other - edge), default=None)
        if nearest is not None and abs(nearest - edge) < period / 2:
            differences.append(edge - nearest)
    if len(differences) < least_cycles:
        raise MeasureError(f"{len(differences)} paired tap 8 edges, fewer than {least_cycles}")
    return abs(sum(differences) / len(differences)), len(differences)


def differential(columns, positive, negative):
    for name in (positive, negative):
        if name not in columns:
            raise MeasureError(f"no vector {name} in the file")
    return [p - n for p, n in zip(columns[positive], columns[negative])]


def window(time, signal, start):
    kept = [(t, v) for t, v in zip(time, signal) if t >= start]
    return [t for t, _ in kept], [v for _, v in kept]


def reference_period(environment):
    """The period of the run's reference, from the fref that signoff passes to a post script."""
    text = environment.get("SIGNOFF_FREF")
    if text is None:
        raise MeasureError("no --period and no SIGNOFF_FREF in the environment")
    try:
        frequency = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_FREF is not a number: {text}")
    if not 1e6 < frequency < 1e11:
        raise MeasureError(f"SIGNOFF_FREF out of range: {text}")
    return 1 / frequency


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("figure", choices=["spe"])
    parser.add_argument("path")
    parser.add_argument("--period", type=float, help="reference period, s (default: 1 / $SIGNOFF_FREF)")
    parser.add_argument("--from-time", type=float, default=0.0, help="start of the settled window, s")
    parser.add_argument("--cycles", type=int, default=32, help="least number of cycles")
    parser.add_argument("--prefix", default="", help="instance path of the taps in the vector names, as xdut.")
    arguments = parser.parse_args(argv)
    try:
        period = arguments.period or reference_period(os.environ)
        path = arguments.path
        if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], path)
        columns = read_wrdata(path)
        tap = f"v({arguments.prefix}tap"
        tap0 = differential(columns, tap + "0p)", tap + "0n)")
        tap8 = differential(columns, tap + "8p)", tap + "8n)")
        time0, tap0 = window(columns["time"], tap0, arguments.from_time)
        time8, tap8 = window(columns["time"], tap8, arguments.from_time)
        error, count = static_phase_error(crossings(time0, tap0), crossings(time8, tap8), period,
                                          arguments.cycles)
    except MeasureError as problem:
        print(f"measure: {problem}", file=sys.stderr)
        return 1
    print(f"spe_cycles = {count}")
    print(f"spe_ps = {error * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
