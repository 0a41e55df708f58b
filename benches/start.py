#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# start.py : the whole loop's DC point in its start state
# ---------------------------------------------------------------------------
"""DC point of the whole transistor loop in the start state, at each preset.

The start state is the one the sequence holds before a release: pump held, one preset on, arm low and the
divider in reset. It must have one DC solution, found by the loop bench's first solver setting (KLU from an
all-zero guess), at the trim codes the sequence can hold there. A point counts as solved only when the presets
hold vc within VC_TOLERANCE of their level and every divider latch sits resolved (at least LATCH_MIN apart), so a
solution on the wrong branch is a failure too.
"""
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402

# preset, band and trim: reset (band 0, code 8) and the acquire step from V_min at either end of the trim, the
# search's first probe (band 4 at V_mid) and the top end check (band 7 at V_max), each at both ends of the trim
POINTS = (("min", 0, 8), ("min", 0, 0), ("min", 0, 15), ("mid", 4, 0), ("mid", 4, 15), ("max", 7, 0), ("max", 7, 15))
VC_TOLERANCE = 0.02
LATCH_MIN = 0.05
WORKERS = 2              # points solved side by side, each one ngspice run of 15 to 35 s
LATCHES = ("xdiv.xs1.mp", "xdiv.xs1.mn", "xdiv.q1p", "xdiv.q1n", "xdiv.xs2.mp", "xdiv.xs2.mn", "xdiv.q2p", "xdiv.q2n",
           "xdiv.xs3.mp", "xdiv.xs3.mn", "divp", "divn")

CONTROL = """.control
set num_threads=1
op
let vc = v(vcp) - v(vcn)
let cm = (v(vcp) + v(vcn)) / 2
let balance = vector(6)
{balance}
let latch_min = vecmin(balance)
echo "dc vc = $&vc"
echo "dc cm = $&cm"
echo "dc latch_min = $&latch_min"
.endc
"""


def control_section():
    lines = []
    for index in range(6):
        positive, negative = LATCHES[2 * index], LATCHES[2 * index + 1]
        lines.append(f"let balance[{index}] = abs(v(xdut.{positive}) - v(xdut.{negative}))")
    return CONTROL.format(balance="\n".join(lines))


def start_deck(told, name, preset, band, trim):
    """The loop deck's start state with its analysis cut to the DC point."""
    text, _ = loop.deck_text(told, name, band, trim, preset, True, 1)
    head, control = text.split(".control", 1)
    if ".endc" not in control:
        raise loop.BenchError("the loop template has no control section")
    return head + control_section() + control.split(".endc", 1)[1]


def dc_values(output):
    """The echoed DC figures, or None where the run printed none."""
    values = dict(re.findall(r"^dc (\w+) = (\S+)$", output, re.M))
    try:
        return {name: float(values[name]) for name in ("vc", "cm", "latch_min")}
    except (KeyError, ValueError):
        return None


def judge(values, preset, returncode, output=""):
    """Why a point does not count as solved, or None."""
    if returncode != 0 or values is None:
        return "no DC point"
    if re.search(r"^Error", output, re.M):
        return "ngspice reported an error"
    if abs(values["vc"] - loop.PRESETS[preset][1]) > VC_TOLERANCE:
        return f"vc {values['vc']:+.4f} V, not the preset's {loop.PRESETS[preset][1]:+.1f} V"
    if values["latch_min"] < LATCH_MIN:
        return f"a divider latch {values['latch_min'] * 1e3:.1f} mV from balance"
    return None


def solve(told, name):
    """One point's ngspice run; returns its exit code and its output, which also goes to its log."""
    done = subprocess.run(["ngspice", "-b", os.path.join(told["dir"], f"{name}.sp")], cwd=told["dir"],
                          capture_output=True, text=True)
    with open(os.path.join(told["dir"], f"{name}.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    return done.returncode, done.stdout, done.stderr


def main():
    try:
        told = loop.environment()
        names = []
        for preset, band, trim in POINTS:
            name = f"start_{preset}_t{trim}"
            with open(os.path.join(told["dir"], f"{name}.sp"), "w") as handle:
                handle.write(start_deck(told, name, preset, band, trim))
            names.append(name)
    except loop.BenchError as problem:
        print(f"start: {problem}", file=sys.stderr)
        return 1

    # the points are independent, so they run side by side and are judged in order
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda name: solve(told, name), names))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    failures = 0
    for (preset, band, trim), (returncode, output, errors) in zip(POINTS, runs):
        values = dc_values(output)
        reason = judge(values, preset, returncode, output + errors)
        if values is not None:
            print(f"vc_{preset}_t{trim}_v = {values['vc']:.4f}")
            print(f"cm_{preset}_t{trim}_v = {values['cm']:.4f}")
            print(f"latch_{preset}_t{trim}_mv = {values['latch_min'] * 1e3:.1f}")
        if reason:
            failures += 1
            print(f"start: V_{preset}, band {band}, trim {trim}: {reason}", file=sys.stderr)
    print(f"cpu_s = {cpu:.1f}")
    print(f"dc_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
