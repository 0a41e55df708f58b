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
import re
import sys


class MeasureError(Exception):
    pass


def read_wrdata(path, first="time"):
    """Columns of a wrdata file written with wr_vecnames; the first column is named `first` (v-sweep for a DC sweep)."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    header = lines[0].split()
    if not header or header[0] != first:
        raise MeasureError(f"{path}: first line is not a wrdata header starting with '{first}'")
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
        if any(not math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan or inf")
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns[first]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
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


def phase_errors(tap0_edges, tap8_edges, period):
    """t(tap 8) - t(nearest tap 0) for every tap 8 edge that has a tap 0 edge within half a period, in order."""
    errors = []
    for edge in tap8_edges:
        nearest = min(tap0_edges, key=lambda other: abs(other - edge), default=None)
        if nearest is not None and abs(nearest - edge) < period / 2:
            errors.append(edge - nearest)
    return errors


def settling(errors, window=32, settled=0.25e-12):
    """Fit errors[n] = final + (errors[0] - final) * (1 - eps)^n, and compare the means of the last two windows.

    The loop gain eps comes from a search over eps with the two linear terms solved by least squares. The run
    counts as settled only when the last two window means agree within `settled`, because a fitted asymptote can
    hide a mode slower than the run.
    """
    if len(errors) < 2 * window + 8:
        raise MeasureError(f"{len(errors)} cycles, fewer than two windows of {window} and 8 more")

    def residual(eps):
        powers = [(1 - eps) ** index for index in range(len(errors))]
        count, sum_p, sum_pp = len(errors), sum(powers), sum(p * p for p in powers)
        sum_e, sum_pe = sum(errors), sum(p * e for p, e in zip(powers, errors))
        determinant = count * sum_pp - sum_p * sum_p
        if determinant <= 0:
            return math.inf, 0.0
        final = (sum_e * sum_pp - sum_p * sum_pe) / determinant
        scale = (count * sum_pe - sum_p * sum_e) / determinant
        return sum((e - final - scale * p) ** 2 for e, p in zip(errors, powers)), final

    grid = [0.002 * 1.02 ** step for step in range(290)]
    best = min(grid, key=lambda eps: residual(eps)[0])
    low, high = best / 1.02, min(best * 1.02, 0.999)
    for _ in range(40):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        low, high = (low, second) if residual(first)[0] < residual(second)[0] else (first, high)
    eps = (low + high) / 2
    first = sum(errors[-2 * window:-window]) / window
    last = sum(errors[-window:]) / window
    return {"eps": eps, "final": residual(eps)[1], "first": first, "last": last,
            "settled": abs(last - first) <= settled}


def differential(columns, positive, negative):
    for name in (positive, negative):
        if name not in columns:
            raise MeasureError(f"no vector {name} in the file")
    return [p - n for p, n in zip(columns[positive], columns[negative])]


def window(time, signal, start):
    kept = [(t, v) for t, v in zip(time, signal) if t >= start]
    return [t for t, _ in kept], [v for _, v in kept]


def fill_template(path, fields):
    """A deck template's text with every @FIELD@ replaced; an unfilled field is an error."""
    with open(path) as handle:
        text = handle.read()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z][A-Z_0-9]*@", text)
    if left:
        raise MeasureError(f"{os.path.basename(path)}: fields not filled: {', '.join(sorted(set(left)))}")
    return text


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


def loop_errors(columns, period, prefix="xdut.", release=0.0):
    """Per-cycle error of tap 8 against the nearest tap 0 after release."""
    tap = f"v({prefix}tap"
    tap0 = crossings(columns["time"], differential(columns, tap + "0p)", tap + "0n)"))
    tap8 = crossings(columns["time"], differential(columns, tap + "8p)", tap + "8n)"))
    return phase_errors([t for t in tap0 if t > release - period / 2], [t for t in tap8 if t > release], period)


def loop_figures(columns, period, prefix="xdut.", release=0.0, window_cycles=32):
    """Per-cycle error of tap 8 against the nearest tap 0 after release, its fit and its window means."""
    errors = loop_errors(columns, period, prefix, release)
    result = settling(errors, window_cycles)
    result["start"], result["cycles"] = errors[0], len(errors)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("figure", choices=["spe"])
    parser.add_argument("path")
    parser.add_argument("--period", type=float, help="reference period, s (default: 1 / $SIGNOFF_FREF)")
    parser.add_argument("--from-time", type=float, default=0.0, help="release of the loop, s")
    parser.add_argument("--cycles", type=int, default=32, help="cycles in a window")
    parser.add_argument("--prefix", default="", help="instance path of the taps in the vector names, as xdut.")
    arguments = parser.parse_args(argv)
    try:
        period = arguments.period or reference_period(os.environ)
        path = arguments.path
        if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], path)
        result = loop_figures(read_wrdata(path), period, arguments.prefix, arguments.from_time, arguments.cycles)
        print(f"spe_cycles = {result['cycles']}")
        print(f"eps = {result['eps']:.4f}")
        print(f"window1_ps = {result['first'] * 1e12:.3f}")
        print(f"window2_ps = {result['last'] * 1e12:.3f}")
        if not result["settled"]:
            raise MeasureError(f"not settled: the last two window means differ by "
                               f"{abs(result['last'] - result['first']) * 1e12:.3f} ps")
    except MeasureError as problem:
        print(f"measure: {problem}", file=sys.stderr)
        return 1
    print(f"spe_ps = {abs(result['last']) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
