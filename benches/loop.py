#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py : whole transistor loop bench, band pick and lock run
# ---------------------------------------------------------------------------
"""Whole transistor loop: band and trim picked by the bench's own open runs, then one closed run.

Runs as a signoff command bench. Every run starts from the whole loop's DC point in the start state that the
sequence gives it (pump held, one preset on, arm low, divider in reset), which has one solution; no node is set
by .ic. Open runs keep the preset and measure the line delay from tap 0 to tap 8 at V_min, V_mid or V_max. The
band is the one whose delay at V_mid is nearest one reference period. The trim is taken as the logic takes it:
a chord run ramps the line from V_min on the approach leg (I_CP/18 at code 8) with arm low, the cycles it takes
across the logic's span (8T/9 to T, or T to 8T/7) give eps at code 8, and the code nearest EPS_TARGET follows
from I_CP growing as 8 + code. The closed run is released from V_min, as the sequence's acquire step is, so tap
8 starts early by T - D(V_min), at least MIN_START_ERROR; the loop gain is fitted from the first comparison
within FIT_FROM of lock (and never before the third), so neither the slew from V_min nor the first comparison's
kick enters it.
"""
import math
import os
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "loop.sp")

# The presets, as preset[1:0] codes, and the vc each holds at DC (vpre_lo - vpre_hi and back, V)
PRESETS = {"min": (1, -0.4), "mid": (2, 0.0), "max": (3, 0.4)}
# Released at V_min, the line must start short (tap 8 early) by at least this, the architecture's 20 ps: the
# PFD's arm rule then pairs the first tap 8 edge after arm with the tap 0 edge that follows it.
MIN_START_ERROR = 20e-12
# The loop gain is fitted from the first comparison (third or later) within this of the final error: the slew
# from V_min crosses a wide stretch of the tuning curve, and the first comparison after arm kicks vc.
FIT_FROM = 30e-12
FIT_SKIP = 2
EPS_TARGET = 0.058       # the logic's aim for I_CP K_d / C_f (rtl/ctrl.sv's trim tables)
EPS_SIZING = 0.045       # the run is sized as if the loop were this slow
# The trim as the logic takes it: the approach leg carries I_CP/APPROACH_RATIO, and I_CP grows as
# TRIM_OFFSET + code, so eps(code) = eps(8) (TRIM_OFFSET + code) / (TRIM_OFFSET + 8).
APPROACH_RATIO = 18
TRIM_OFFSET = 8
CHORD_MARGIN = 4         # cycles of ramp past the span
NOMINAL_RAMP = 7.1e6     # V/s, the approach leg at code 8 on C_f: sizes the chord run, never the trim
SETTLED_PS = 0.25        # last two window means agree within this
WINDOW = 32
STEP_MAX = 10e-12      # a 20 ps step stopped an open run at tt with "timestep too small"


class BenchError(Exception):
    pass


def environment():
    try:
        told = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "vdd", "vdd_lo")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run this under signoff")
    told["period"] = measure.reference_period(os.environ)
    return told


BIAS_DECK = """bias block alone
.include {header}
.include {netlist}
Vdd vdd 0 dc {{vdd}}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias
XQunit vdd vbn eunit 0 npn13G2 Nx=1 selft=0
XRunit eunit 0 0 rppd w=1u l=7.5u
XRicp icp 0 0 rppd w=1u l=120u
.control
op
print all
.endc
.end
"""


def resistor_only_nodes(netlist, cell):
    """Nodes inside one subcircuit that touch nothing but rppd and rhigh resistors: KLU refuses a .nodeset there."""
    touched, inside, ports = {}, False, set()
    for line in open(netlist).read().replace("\n+", " ").split("\n"):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
            if inside:
                ports = {word.lower() for word in words[2:]}
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            for node in nodes[:-1]:
                touched.setdefault(node, set()).add(nodes[-1])
    return {node for node, kinds in touched.items() if kinds <= {"rppd", "rhigh"} and node not in ports}


def bias_nodesets(told):
    """The bias block solved alone, as .nodeset lines for the whole loop: the block the loop's DC point hangs on."""
    deck = os.path.join(told["dir"], "bias_op.sp")
    with open(deck, "w") as handle:
        handle.write(BIAS_DECK.format(header=told["header"], netlist=told["netlist"]))
    done = subprocess.run(["ngspice", "-b", deck], cwd=told["dir"], capture_output=True, text=True)
    if done.returncode != 0 or "vbn = " not in done.stdout:
        raise BenchError("the bias block alone has no DC point; see bias_op.sp")
    skipped = resistor_only_nodes(told["netlist"], "bias")
    lines = []
    for line in done.stdout.split("\n"):
        words = line.split(" = ")
        if len(words) != 2 or "#" in words[0] or words[0].startswith("n."):
            continue
        name = words[0].strip()
        if name in ("vbn", "vcm", "vpre_lo", "vpre_hi"):
            lines.append(f".nodeset v(xdut.{name})={float(words[1])}")
        elif name.startswith("xbias.") and not name.endswith((".t", ".dt")) and name[6:] not in skipped:
            lines.append(f".nodeset v(xdut.{name})={float(words[1])}")
    if len(lines) < 10:
        raise BenchError(f"only {len(lines)} bias nodes in the bias block's DC point")
    path = os.path.join(told["dir"], "bias.nodeset")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def codes(value, bits, prefix, vdd_lo):
    return {f"{prefix}{bit}": f"{vdd_lo if value >> bit & 1 else 0}" for bit in range(bits)}


# Solver settings tried in turn while the DC point fails; the bench counts how many it needed (loop.dc_tries).
# Every setting that converges finds the same point, but KLU's gmin and source stepping stall at some presets,
# trims and corners, with or without 1 Gohm to 1 Tohm shunts or the bias block's own point as .nodeset; the
# default solver, last, found the point wherever it was tried, and costs about 2.6 times KLU's transient time.
RECIPES = [
    ("klu", False),
    ("klu", True),
    ("klu rshunt=1e9", True),
    ("klu rshunt=1e12", True),
    ("rshunt=1e12", True),
]
DC_FAILED = ("operating point could not be simulated", "Transient op failed", "initial timepoint")


def deck_text(told, name, band, trim, preset, closed, cycles, recipe=0, refsrc=None, approach=False):
    """The loop deck from the start state with PRESETS[preset] on, under the solver settings RECIPES[recipe].

    An open run keeps the preset; a closed run releases it and arms the PFD; an open run with approach releases
    it with arm low and ramps the line on the approach leg. refsrc is the include that holds the forwarded clock
    source (default benches/refsrc.inc). Returns the deck's text and its stop time.
    """
    if closed and approach:
        raise BenchError(f"{name}: a closed run has no approach ramp")
    released = closed or approach
    period = told["period"]
    trel = 2 * period
    stop = trel + cycles * period
    options, nodeset = RECIPES[recipe]
    fields = {
        "HEADER": told["header"], "NETLIST": told["netlist"], "ROOT": ROOT, "FREF": repr(1 / period),
        "TREL": repr(trel), "TARM": repr(trel + period), "HOLD_END": "0" if released else "{vdd_lo}",
        "ARM_LEVEL": "{vdd_lo}" if closed else "0", "APPR_END": "{vdd_lo}" if approach else "0",
        "TSTEP": repr(min(period / 50, STEP_MAX)), "TSTOP": repr(stop), "PFROM": repr(stop - WINDOW * period),
        "DATA": f"{name}.data", "VDD": told["vdd"], "VDD_LO": told["vdd_lo"],
        "REFSRC": refsrc or os.path.join(ROOT, "benches", "refsrc.inc"),
        "OPTIONS": options, "NODESET": f".include {told['nodeset']}" if nodeset else "* no start values",
    }
    fields |= codes(band, 3, "BAND", told["vdd_lo"]) | codes(trim, 4, "TRIM", told["vdd_lo"])
    preset_codes = codes(PRESETS[preset][0], 2, "PRESET", told["vdd_lo"])
    fields |= preset_codes | {f"{key}_END": "0" if released else value for key, value in preset_codes.items()}
    text = open(TEMPLATE).read()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z][A-Z_0-9]*@", text.split("\n", 6)[-1]):
        raise BenchError(f"{name}: a field of the template was not filled")
    return text, stop


def run(told, name, band, trim, preset, closed, cycles, first=0, refsrc=None, approach=False):
    """One run of the loop deck from the start state with PRESETS[preset] on, trying the solver settings from
    RECIPES[first] on.

    Returns the wrdata columns, the power, the CPU seconds, the stop time and the index of the settings used.
    """
    cpu = 0.0
    for attempt in range(first, len(RECIPES)):
        text, stop = deck_text(told, name, band, trim, preset, closed, cycles, attempt, refsrc, approach)
        deck = os.path.join(told["dir"], f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        log_path = os.path.join(told["dir"], f"{name}.log")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", deck], cwd=told["dir"], stdout=log, stderr=subprocess.STDOUT)
        cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        output = open(log_path).read()
        if done.returncode == 0 or not any(phrase in output for phrase in DC_FAILED):
            break
        os.replace(log_path, os.path.join(told["dir"], f"{name}.dc{attempt}.log"))
        options, nodeset = RECIPES[attempt]
        print(f"{name}: no DC point with '{options}'{' and the bias start values' if nodeset else ''}",
              file=sys.stderr)
    if done.returncode != 0 or "rror" in output and "power_mw" not in output:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}); see {name}.log")
    power = None
    for line in output.splitlines():
        if line.startswith("power_mw = "):
            power = float(line.split("=")[1])
    columns = measure.read_wrdata(os.path.join(told["dir"], f"{name}.data"))
    return columns, power, cpu, stop, attempt


def line_delay(columns, period):
    """Delay from tap 0 to tap 8 of the third wavefront after the start (the line starts static)."""
    tap0 = measure.crossings(columns["time"], measure.differential(columns, "v(xdut.tap0p)", "v(xdut.tap0n)"))
    tap8 = measure.crossings(columns["time"], measure.differential(columns, "v(xdut.tap8p)", "v(xdut.tap8n)"))
    if len(tap0) < 4 or len(tap8) < 3:
        raise BenchError(f"open run: {len(tap0)} tap 0 and {len(tap8)} tap 8 edges, too few")
    delay = tap8[2] - tap0[2]
    if not 0.3 * period < delay < 2.5 * period:
        raise BenchError(f"open run: tap 8 edge {delay * 1e12:.1f} ps after tap 0, not a line delay")
    return delay


def pick(told):
    """Band by binary search at V_mid, then the delay against vc in that band from its three presets."""
    period = told["period"]
    cpu, delays, tries = 0.0, {}, [0]

    def delay(band, preset):
        nonlocal cpu
        if (band, preset) not in delays:
            # 4.5 periods: the third wavefront has reached tap 8
            columns, _, seconds, _, attempt = run(told, f"open_b{band}_{preset}", band, 8, preset, False, 2.5)
            cpu += seconds
            tries[0] = max(tries[0], attempt + 1)
            try:
                delays[band, preset] = line_delay(columns, period)
            except BenchError:
                # a band that drops edges at this reference is far too long for it
                delays[band, preset] = math.inf
            print(f"open: band {band}, V_{preset}, delay {delays[band, preset] * 1e12:.1f} ps", file=sys.stderr)
        return delays[band, preset]

    band = 0
    for bit in (2, 1, 0):
        if delay(band | 1 << bit, "mid") <= period:
            band |= 1 << bit
    if delay(band, "mid") < period and band < 7 and \
            abs(delay(band + 1, "mid") - period) < period - delay(band, "mid"):
        band += 1
    low, middle, high = (delay(band, preset) for preset in ("min", "mid", "max"))
    if not low < period - MIN_START_ERROR or not high > period:
        raise BenchError(f"band {band} spans {low * 1e12:.1f} to {high * 1e12:.1f} ps: released at V_min it does not "
                         f"start {MIN_START_ERROR * 1e12:.0f} ps short, or it does not reach lock")
    # quadratic through the three points, solved for the lock point
    points = [(PRESETS[preset][1], value) for preset, value in (("min", low), ("mid", middle), ("max", high))]

    def curve(vc):
        return sum(d * math.prod((vc - x2) / (x1 - x2) for x2, _ in points if x2 != x1) for x1, d in points)

    lo, hi = PRESETS["min"][1], PRESETS["max"][1]
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if curve(mid) < period else (lo, mid)
    vc_lock = (lo + hi) / 2
    gain = (curve(vc_lock + 0.01) - curve(vc_lock - 0.01)) / 0.02
    return {"band": band, "low": low, "high": high, "curve": curve, "vc_lock": vc_lock, "gain": gain, "cpu": cpu,
            "tries": tries[0]}


def chord_span(low, high, period):
    """The logic's span for the chord: 8T/9 to T where V_min reaches below it, else T to 8T/7."""
    if low < 8 * period / 9:
        return 8 * period / 9, period
    if high > 8 * period / 7:
        return period, 8 * period / 7
    raise BenchError(f"the band spans {low * 1e12:.1f} to {high * 1e12:.1f} ps: neither span fits")


def ramp_delays(columns, period):
    """Line delay from tap 0 to tap 8 of every wavefront, with the time of its tap 0 edge."""
    tap0 = measure.crossings(columns["time"], measure.differential(columns, "v(xdut.tap0p)", "v(xdut.tap0n)"))
    tap8 = measure.crossings(columns["time"], measure.differential(columns, "v(xdut.tap8p)", "v(xdut.tap8n)"))
    # the line starts static, so the k-th tap 8 edge belongs to the k-th tap 0 edge; the first two wavefronts
    # are left out, as in line_delay, because the static line reads 15 ps long on its first one
    return [(start, end - start) for start, end in zip(tap0, tap8)][2:]


def span_cycles(delays, span, period):
    """Reference cycles the ramp takes across the span, the crossings interpolated between wavefronts."""
    times = []
    for level in span:
        for (t1, d1), (t2, d2) in zip(delays, delays[1:]):
            if d1 < level <= d2:
                times.append(t1 + (t2 - t1) * (level - d1) / (d2 - d1))
                break
        else:
            raise BenchError(f"the approach ramp never crossed {level * 1e12:.1f} ps")
    return (times[1] - times[0]) / period


def trim_from_chord(cycles, span, period):
    """eps(8) from the approach ramp's chord over the span, and the trim code nearest EPS_TARGET."""
    eps8 = APPROACH_RATIO * (span[1] - span[0]) / (period * cycles)
    code = min(range(16), key=lambda trim: abs(eps8 * (TRIM_OFFSET + trim) / (TRIM_OFFSET + 8) - EPS_TARGET))
    return eps8, code


def run_length(eps, start_error):
    """Cycles after which the last two window means of a decay from start_error at eps differ by half the bound."""
    ratio = 1 - eps
    for cycles in range(2 * WINDOW, 2000):
        first = sum(start_error * ratio ** n for n in range(cycles - 2 * WINDOW, cycles - WINDOW)) / WINDOW
        last = sum(start_error * ratio ** n for n in range(cycles - WINDOW, cycles)) / WINDOW
        if first - last < SETTLED_PS * 1e-12 / 2:
            return cycles
    raise BenchError(f"a loop gain of {eps} does not settle from {start_error * 1e12:.0f} ps in 2000 cycles")


def fit_start(errors):
    """Index of the first comparison, the third or later, within FIT_FROM of the last window's mean."""
    final = sum(errors[-WINDOW:]) / WINDOW
    for index in range(FIT_SKIP, len(errors)):
        if abs(errors[index] - final) <= FIT_FROM:
            return index
    raise BenchError(f"no comparison came within {FIT_FROM * 1e12:.0f} ps of the final error")


def chord_length(picked, span, period):
    """Cycles for the approach ramp from V_min past the span's end, from the curve and the nominal ramp."""
    lo, hi = PRESETS["min"][1], PRESETS["max"][1]
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if picked["curve"](mid) < span[1] else (lo, mid)
    return math.ceil(1.5 * (hi - PRESETS["min"][1]) / (NOMINAL_RAMP * period)) + CHORD_MARGIN


def main():
    try:
        told = environment()
        period = told["period"]
        told["nodeset"] = bias_nodesets(told)
        picked = pick(told)
        band, gain, tries = picked["band"], picked["gain"], picked["tries"]
        start_error = period - picked["low"]

        # the trim as the logic takes it: the approach ramp's chord over its span, at code 8
        span = chord_span(picked["low"], picked["high"], period)
        columns, _, cpu_chord, _, attempt = run(told, "chord", band, 8, "min", False,
                                                chord_length(picked, span, period), approach=True)
        tries = max(tries, attempt + 1)
        eps8, trim = trim_from_chord(span_cycles(ramp_delays(columns, period), span, period), span, period)
        eps_trim = eps8 * (TRIM_OFFSET + trim) / (TRIM_OFFSET + 8)
        cycles = run_length(min(EPS_SIZING, 0.8 * eps_trim), start_error) + 2
        print(f"band = {band}")
        print(f"kd_ns_per_v = {gain * 1e9:.4f}")
        print(f"start_delay_ps = {picked['low'] * 1e12:.2f}")
        print(f"vc_lock_open_v = {picked['vc_lock']:.4f}")
        print(f"span_low_ps = {span[0] * 1e12:.2f}")
        print(f"eps8_chord = {eps8:.4f}")
        print(f"trim = {trim}")
        print(f"eps_trim = {eps_trim:.4f}")
        print(f"cycles = {cycles}")
        sys.stdout.flush()

        started = time.time()
        columns, power, cpu, stop, attempt = run(told, "loop", band, trim, "min", True, cycles)
        tries = max(tries, attempt + 1)
        errors = measure.loop_errors(columns, period, "xdut.", 3 * period)
        first = fit_start(errors)
        result = measure.settling(errors[first:], WINDOW)
        print(f"start_error_ps = {errors[0] * 1e12:.3f}")
        print(f"fit_from = {first}")
        print(f"eps = {result['eps']:.4f}")
        print(f"window1_ps = {result['first'] * 1e12:.3f}")
        print(f"window2_ps = {result['last'] * 1e12:.3f}")
        print(f"settle_ps = {abs(result['last'] - result['first']) * 1e12:.3f}")
        print(f"vc_end_v = {columns['v(vcp)'][-1] - columns['v(vcn)'][-1]:.4f}")
        print(f"cm_end_v = {(columns['v(vcp)'][-1] + columns['v(vcn)'][-1]) / 2:.4f}")
        print(f"cpu_s_per_ns = {cpu / (stop * 1e9):.3f}")
        print(f"cpu_open_s = {picked['cpu'] + cpu_chord:.1f}")
        print(f"wall_s = {time.time() - started:.0f}")
        print(f"dc_tries = {tries}")
        if power is None:
            raise BenchError("the closed run printed no power")
        if not result["settled"]:
            raise BenchError(f"not settled: the last two {WINDOW}-cycle means are {result['first'] * 1e12:.3f} and "
                             f"{result['last'] * 1e12:.3f} ps")
        print(f"power_mw = {power:.3f}")
        print(f"spe_ps = {abs(result['last']) * 1e12:.3f}")
    except (BenchError, measure.MeasureError) as problem:
        print(f"loop: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
