#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py : whole transistor loop bench, band pick and lock run
# ---------------------------------------------------------------------------
"""Whole loop: band and trim picked by the bench's own open runs, then the specification's two runs.

Runs as a signoff command bench. Every run starts from the whole loop's DC point in the start state that the
sequence gives it (pump held, one preset on, arm low, divider in reset), which has one solution; no node is set
by .ic. Open runs of the transistor loop keep the preset and measure the line delay from tap 0 to tap 8 (and
behind the sampler's buffers) at V_min, V_mid or V_max. The band is the one whose delay at V_mid is nearest one
reference period. A whole transistor run to settling takes over 30 minutes a corner, so two runs serve in its
place. The settling run swaps the line, combiner, buffer, sampler and divider for a behavioural model fitted to
the open runs (a quadratic D(vc) through the three presets, the taps' edge shape and levels, and the left-out
blocks' tails as the bias block's load); bias, receiver, converters, PFD, pump, filter and detector stay
transistors. On it the trim is taken as the logic takes it: a chord run ramps the line from V_min on the approach
leg (I_CP/18 at code 8) with arm low, the cycles it takes across the logic's span (8T/9 to T, or T to 8T/7) give
eps at code 8, and the code nearest EPS_TARGET follows from I_CP growing as 8 + code. The closed settling run is
released from V_min, as the sequence's acquire step is, so tap 8 starts early by T - D(V_min), at least
MIN_START_ERROR; its loop gain (loop.eps) is fitted from the first comparison within FIT_FROM of lock, and it stops
at its first pause where the means of its last two windows agree; spe_ps is the mean of its last window. The lock
run is LOCK_CYCLES reference cycles of the whole transistor loop, started in lock with tap 8 LOCK_OFFSET early of
the settled error: it gives the count of output edges in each cycle, the sign of the pump's correction, and the
power (power_mw).
"""
import contextlib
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
# The chord and closed runs pause every CHECK_CYCLES reference cycles and stop once their measure is taken: the
# chord once the ramp has crossed its span, the closed run once it has settled. A closed run is never checked
# before a loop at EPS_FASTEST, the loop gain's upper limit, could have settled.
CHECK_CYCLES = 8
EPS_FASTEST = 0.1
PIPE_MARK = "leodll_pipe_done"
PROBES = "v(xdut.tap0p) v(xdut.tap0n) v(xdut.tap8p) v(xdut.tap8n) v(vcp) v(vcn)"
OPEN_PROBES = PROBES + " v(xdut.b0p) v(xdut.b0n) v(xdut.b8p) v(xdut.b8n) v(xdut.vbn)"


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
    ports, _, lines = subcircuits(netlist).get(cell, ([], {}, []))
    touched = {}
    for words in lines:
        nodes = [word for word in words[1:] if "=" not in word]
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


def deck_text(told, name, band, trim, preset, closed, cycles, recipe=0, refsrc=None, approach=False, top=None,
              lock_start=None, probes=PROBES, power_cycles=WINDOW):
    """The loop deck from the start state with PRESETS[preset] on, under the solver settings RECIPES[recipe].

    An open run keeps the preset; a closed run releases it and arms the PFD; an open run with approach releases
    it with arm low and ramps the line on the approach leg. A lock run (lock_start, the vcp and vcn of the
    settled loop) starts as a closed run does, releases the preset half a period in and charges the filter to
    lock_start until the pump is released. refsrc is the include that holds the forwarded clock source (default benches/refsrc.inc); top is
    the settling run's top level (default the transistor one). Returns the deck's text and its stop time.
    """
    if closed and approach:
        raise BenchError(f"{name}: a closed run has no approach ramp")
    if lock_start and (not closed or preset != "min"):
        raise BenchError(f"{name}: a lock run is closed and starts from V_min, as a closed run does")
    released = closed or approach
    period = told["period"]
    trel = (LOCK_RELEASE if lock_start else 2) * period
    stop = trel + cycles * period
    options, nodeset = RECIPES[recipe]
    if top is None:
        toplevel = f".include {ROOT}/circuits/vcdl.spice\n.include {ROOT}/circuits/leodll.spice"
    else:
        toplevel = f".include {top}"
    lockset = "* no lock start"
    if lock_start:
        lockset = "\n".join([
            "* lock start: the filter charged to the settled loop's vcp and vcn until trel, through a",
            "* conductance that ramps in and out over 100 ps (a switch stopped the transient)",
            "Vlockon lockon 0 pwl(0 0 {tpre} 0 {tpre+100p} 1 {trel-100p} 1 {trel} 0)",
            f"Vlockp lockp 0 dc {lock_start['vcp']!r}",
            f"Vlockn lockn 0 dc {lock_start['vcn']!r}",
            f"Blockp vcp 0 i = v(lockon)*(v(vcp) - v(lockp))/{LOCK_CHARGE_R}",
            f"Blockn vcn 0 i = v(lockon)*(v(vcn) - v(lockn))/{LOCK_CHARGE_R}"])
    fields = {
        "HEADER": told["header"], "NETLIST": told["netlist"], "ROOT": ROOT, "FREF": repr(1 / period),
        "TOPLEVEL": toplevel, "TOP": "leodll" if top is None else "leodll_settle",
        "TREL": repr(trel), "TPRE": repr(period / 2 if lock_start else trel), "TARM": repr(trel + period),
        "HOLD_END": "0" if released else "{vdd_lo}",
        "ARM_LEVEL": "{vdd_lo}" if closed else "0", "APPR_END": "{vdd_lo}" if approach else "0",
        "TSTEP": repr(min(period / 50, STEP_MAX)), "TSTOP": repr(stop),
        "PFROM": repr(stop - power_cycles * period), "PROBES": probes,
        "DATA": f"{name}.data", "VDD": told["vdd"], "VDD_LO": told["vdd_lo"],
        "REFSRC": refsrc or os.path.join(ROOT, "benches", "refsrc.inc"),
        "OPTIONS": options, "NODESET": f".include {told['nodeset']}" if nodeset else "* no start values",
        "LOCKSET": lockset,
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


def run(told, name, band, trim, preset, closed, cycles, first=0, refsrc=None, approach=False, **fields):
    """One run of the loop deck from the start state with PRESETS[preset] on, trying the solver settings from
    RECIPES[first] on.

    Returns the wrdata columns, the power, the CPU seconds, the stop time and the index of the settings used.
    """
    cpu = 0.0
    for attempt in range(first, len(RECIPES)):
        text, stop = deck_text(told, name, band, trim, preset, closed, cycles, attempt, refsrc, approach, **fields)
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


class Pipe:
    """ngspice in pipe mode, its whole transcript in a log."""

    def __init__(self, deck, log_path, cwd):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=cwd, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0

    def send(self, command):
        """Runs one command and returns what ngspice printed for it."""
        self.count += 1
        mark = f"{PIPE_MARK}{self.count}"
        self.process.stdin.write(f"{command}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended during '{command}'; see {os.path.basename(self.log.name)}")
            self.log.write(line)
            if line.strip() == mark:
                return "".join(lines)
            lines.append(line)

    def close(self):
        """Quits ngspice and returns its CPU seconds."""
        with contextlib.suppress(OSError, BrokenPipeError):
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        with contextlib.suppress(OSError):
            self.log.write(self.process.stdout.read())
        try:
            _, _, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = 0
        except ChildProcessError:
            usage = None
        self.log.close()
        return usage.ru_utime + usage.ru_stime if usage else 0.0


def paused_deck(text):
    """The loop deck without its .control block, with the pause counter that the stops read."""
    head, control = text.split("\n.control\n", 1)
    if "\n.endc\n" not in control:
        raise BenchError("the loop template has no .endc")
    return head + "\n* pause counter, read by the stop conditions\nVpause pause 0 dc 0\n" + \
        control.split("\n.endc\n", 1)[1]


def run_paused(told, name, band, trim, preset, closed, cycles, done, first=0, approach=False, top=None,
               act=None, probes=PROBES, power_cycles=WINDOW, lock_start=None):
    """A closed, chord or lock run that pauses every CHECK_CYCLES cycles from `first` (counted from the release)
    up to `cycles`, and stops at the first pause where done(columns) holds, trying the solver settings of RECIPES
    in turn for its DC point. act(pipe, columns), where given, runs at every pause before done is asked.

    A stop "when time ge t" is tied to its own value of the pause counter, so the stops before it stay quiet.
    Returns the wrdata columns, the power over the last power_cycles, the CPU seconds, the stop time and the
    index of the settings used.
    """
    period = told["period"]
    trel = (LOCK_RELEASE if lock_start else 2) * period
    cpu = 0.0
    checks = list(range(first, cycles, CHECK_CYCLES)) + [cycles]
    data = os.path.join(told["dir"], f"{name}.data")
    for attempt in range(len(RECIPES)):
        text, stop = deck_text(told, name, band, trim, preset, closed, cycles, attempt, approach=approach, top=top,
                               lock_start=lock_start, probes=probes, power_cycles=power_cycles)
        deck = os.path.join(told["dir"], f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(paused_deck(text))
        log_path = os.path.join(told["dir"], f"{name}.log")
        pipe = Pipe(deck, log_path, told["dir"])
        try:
            for command in ("set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                            f"save {probes} i(vdd) i(vddlo) v(pause)"):
                pipe.send(command)
            step = min(period / 50, STEP_MAX)
            for index, count in enumerate(checks):
                until = trel + count * period
                pipe.send(f"alter vpause dc = {index + 1}")
                pipe.send(f"stop when time ge {until!r} when v(pause) gt {index + 0.5} when v(pause) lt {index + 1.5}")
                output = pipe.send(f"tran {step!r} {stop!r} 0 {step!r}" if index == 0 else "resume")
                if index == 0 and any(phrase in output for phrase in DC_FAILED):
                    break
                printed = re.search(r"^time\[length\(time\)-1\]\s*=\s*(\S+)", pipe.send("print time[length(time)-1]"),
                                    re.M)
                reached = float(printed.group(1)) if printed else math.nan
                if not until - period / 1000 <= reached < until + period:  # a nan fails too
                    raise BenchError(f"{name}: the transient stopped at {reached * 1e9:.4f} ns, not at its pause at "
                                     f"{until * 1e9:.4f} ns; see {name}.log")
                pipe.send(f"wrdata {data} {probes}")
                columns = measure.read_wrdata(data)
                if act:
                    act(pipe, columns)
                if done(columns) or count == cycles:
                    since = reached - power_cycles * period
                    output = pipe.send(f"meas tran ivdd avg i(vdd) from={since!r} to={reached!r}")
                    output += pipe.send(f"meas tran ivddlo avg i(vddlo) from={since!r} "
                                        f"to={reached!r}")
                    currents = dict(re.findall(r"^(ivdd|ivddlo)\s*=\s*(\S+)", output, re.M))
                    if set(currents) != {"ivdd", "ivddlo"}:
                        raise BenchError(f"{name}: the supply currents were not measured; see {name}.log")
                    power = -1e3 * (float(currents["ivdd"]) * float(told["vdd"]) +
                                    float(currents["ivddlo"]) * float(told["vdd_lo"]))
                    return columns, power, cpu + pipe.close(), reached, attempt
        finally:
            if pipe.process.poll() is None or not pipe.log.closed:
                cpu += pipe.close()
        os.replace(log_path, os.path.join(told["dir"], f"{name}.dc{attempt}.log"))
        options, nodeset = RECIPES[attempt]
        print(f"{name}: no DC point with '{options}'{' and the bias start values' if nodeset else ''}",
              file=sys.stderr)
    raise BenchError(f"{name}: no solver setting gave the DC point; see {name}.dc*.log")


def line_delay(columns, period, first="tap0", last="tap8"):
    """Delay from tap 0 to tap 8 (or from the buffered tap 0 to the buffered tap 8) of the third wavefront
    after the start (the line starts static)."""
    tap0 = measure.crossings(columns["time"], measure.differential(columns, f"v(xdut.{first}p)", f"v(xdut.{first}n)"))
    tap8 = measure.crossings(columns["time"], measure.differential(columns, f"v(xdut.{last}p)", f"v(xdut.{last}n)"))
    if len(tap0) < 4 or len(tap8) < 3:
        raise BenchError(f"open run: {len(tap0)} {first} and {len(tap8)} {last} edges, too few")
    delay = tap8[2] - tap0[2]
    if not 0.3 * period < delay < 2.5 * period:
        raise BenchError(f"open run: {last} edge {delay * 1e12:.1f} ps after {first}, not a line delay")
    return delay


def pick(told):
    """Band by binary search at V_mid, then the delay against vc in that band from its three presets."""
    period = told["period"]
    cpu, delays, tries, runs = 0.0, {}, [0], {}

    def delay(band, preset):
        nonlocal cpu
        if (band, preset) not in delays:
            # 4.5 periods: the third wavefront has reached tap 8
            columns, _, seconds, _, attempt = run(told, f"open_b{band}_{preset}", band, 8, preset, False, 2.5,
                                                  probes=OPEN_PROBES)
            cpu += seconds
            tries[0] = max(tries[0], attempt + 1)
            runs[band, preset] = columns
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
    # the same three runs at the vc each held, at the taps and behind the sampler's buffers, for the settling run
    taps, buffered = [], []
    for preset, value in (("min", low), ("mid", middle), ("max", high)):
        columns = runs[band, preset]
        control = [p - n for p, n in zip(columns["v(vcp)"], columns["v(vcn)"])]
        control = sum(control) / len(control)
        taps.append((control, value))
        buffered.append((control, line_delay(columns, period, "b0", "b8")))
    middle_run = runs[band, "mid"]
    return {"band": band, "low": low, "high": high, "curve": curve, "vc_lock": vc_lock, "gain": gain, "cpu": cpu,
            "tries": tries[0], "points": {"tap": taps, "b": buffered},
            "shape": {"tap": tap_shape(middle_run, period, "tap0"), "b": tap_shape(middle_run, period, "b0")}}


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


def crossed(columns, span, period):
    """Whether the approach ramp has crossed both ends of the span, with a wavefront past each."""
    try:
        span_cycles(ramp_delays(columns, period), span, period)
    except (BenchError, measure.MeasureError):
        return False
    return True


def settled(columns, period):
    """Whether the closed run's last two window means agree, as the final check asks."""
    try:
        errors = measure.loop_errors(columns, period, "xdut.", 3 * period)
        return measure.settling(errors[fit_start(errors):], WINDOW)["settled"]
    except (BenchError, measure.MeasureError):
        return False


def chord_length(picked, span, period):
    """Cycles for the approach ramp from V_min past the span's end, from the curve and the nominal ramp."""
    lo, hi = PRESETS["min"][1], PRESETS["max"][1]
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if picked["curve"](mid) < span[1] else (lo, mid)
    return math.ceil(1.5 * (hi - PRESETS["min"][1]) / (NOMINAL_RAMP * period)) + CHORD_MARGIN


# ===========================================================================
# Two-run scheme
# ===========================================================================
# A whole-loop run takes over 30 minutes a corner, so two runs serve in its place: a settling run with a
# behavioural line, combiner, sampler and divider fitted to the open runs at the corner (bias, receiver,
# converters, PFD, pump, filter and detector stay transistors), and LOCK_CYCLES reference cycles of the whole
# transistor loop started in lock, which show the count of output edges and a correction of the right sign.
LOCK_CYCLES = 10
# The lock run starts with tap 8 this much earlier than the settled error, inside the arm rule's 20 to 40 ps.
# The first two comparisons after arm move the line by a kick of 8 to 18 ps whatever the error (fast and slow,
# 750 MHz), so a 20 ps start was left within 1 ps of the settled error after three comparisons at slow,
# 750 MHz; 30 ps leaves 12 ps or more after the kick, and the sign is judged on most of the ten.
LOCK_OFFSET = 30e-12
LOCK_RELEASE = 8         # cycles of the lock run's filter charge, for the common-mode loop to settle
LOCK_AIM = 4             # cycles before the release at which the lock run aims its start
LOCK_CHARGE_R = 20       # ohm: 0.1 ns on C_f
LOCK_SIGN_FLOOR = 1e-12  # comparisons nearer the settled error than this are not judged for their sign
POWER_CYCLES = 8         # one clk_div period
LOCK_PROBES = PROBES + " v(outp) v(outn)"
SETTLE_SWAPS = ("xline", "xcomb", "xout", "xsamp", "xdiv")
CML_LOAD = 375           # ohm, a line cell's output load


def spice_number(text):
    """A SPICE number with its scale suffix, as 0.2n or 30p."""
    found = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise BenchError(f"'{text}' is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def reference_edge(refsrc=None):
    """Time of the forwarded clock's first rising crossing, from the source's own delay and edge."""
    text = open(refsrc or os.path.join(ROOT, "benches", "refsrc.inc")).read()
    values = dict(re.findall(r"^\.param\s+(ref_td|ref_tr)\s*=\s*(\S+)", text, re.M))
    if set(values) != {"ref_td", "ref_tr"}:
        raise BenchError("the reference source gives no ref_td and ref_tr")
    return spice_number(values["ref_td"]) + spice_number(values["ref_tr"]) / 2


def tap_shape(columns, period, node="tap0"):
    """Common mode, half swing, edge steepness and delay from the reference of tap 0 in an open run.

    The model's tap is cm +- half * tanh(steep * sin(phase)) / tanh(steep); steep is found so that its
    differential edge takes as long from -half to +half as the run's.
    """
    time = columns["time"]
    positive, negative = columns[f"v(xdut.{node}p)"], columns[f"v(xdut.{node}n)"]
    last = [index for index, moment in enumerate(time) if moment >= time[-1] - period]
    half = (max(positive[i] for i in last) - min(positive[i] for i in last)) / 2
    common = sum(positive[i] + negative[i] for i in last) / (2 * len(last))
    swing = measure.differential(columns, f"v(xdut.{node}p)", f"v(xdut.{node}n)")
    lows = measure.crossings(time, swing, -half, hysteresis=half / 4)
    highs = measure.crossings(time, swing, half, hysteresis=half / 4)
    edges = measure.crossings(time, swing)
    rises = [high - max(low for low in lows if low < high) for high in highs if any(low < high for low in lows)]
    if half < 0.05 or len(rises) < 2 or len(edges) < 3:
        raise BenchError(f"{node} swings {half * 2e3:.0f} mV pp with {len(edges)} edges: no shape to fit")
    low, high = 0.05, 50.0
    for _ in range(60):
        steep = (low + high) / 2
        rise = 2 * math.asin(math.atanh(0.5 * math.tanh(steep)) / steep) * period / (2 * math.pi)
        low, high = (steep, high) if rise > rises[-1] else (low, steep)
    steep = (low + high) / 2
    bias = columns["v(xdut.vbn)"]
    return {"cm": common, "half": half, "steep": steep, "t0": (edges[-1] - reference_edge()) % period,
            "vbn": sum(bias[i] for i in last) / len(last)}


def delay_terms(points):
    """D(vc) = c0 + c1 vc + c2 vc^2 through three (vc, D) points, the Lagrange form expanded."""
    (x1, d1), (x2, d2), (x3, d3) = points
    terms = [(d1, x2, x3, x1), (d2, x1, x3, x2), (d3, x1, x2, x3)]
    c2 = sum(d / ((xi - a) * (xi - b)) for d, a, b, xi in terms)
    c1 = sum(-d * (a + b) / ((xi - a) * (xi - b)) for d, a, b, xi in terms)
    c0 = sum(d * a * b / ((xi - a) * (xi - b)) for d, a, b, xi in terms)
    return c0, c1, c2


def line_model(points, shapes, period):
    """The behavioural line's text: taps 0 and 8 and the sampler's buffered taps 0 and 8, each pair with its
    own edge shape, delay after the reference and D(vc), a quadratic through the three open runs."""

    def sign(shape, terms, step):
        # static and low until the first wavefront, as the real line starts, so the DC point is the real one
        first = reference_edge() + shape["t0"]
        if first <= period / 4:
            raise BenchError(f"the line follows the reference edge at {first * 1e12:.0f} ps, inside a quarter "
                             f"period")
        delay = "({!r} + {!r}*vcl + {!r}*vcl*vcl)".format(*terms).replace("vcl", "(v(vcp)-v(vcn))")
        late = f"(time - {first!r} - {step}/8*{delay})"
        return (f"({late} < {-period / 4!r} ? -1 : tanh({shape['steep']!r}*sin({2 * math.pi / period!r}*{late}))"
                f"/{math.tanh(shape['steep'])!r})")

    def output(name, shape, swing):
        # a CML output: a line cell's load and a tail that follows vbn, so the DC point is found as the real
        # one is (ideal sources on these nodes stop the kit's HBTs converging from the all-zero guess)
        text = []
        for side, op in (("p", "+"), ("n", "-")):
            level = f"{shape['cm']!r} {op} {shape['half']!r}*{swing}"
            text += [f"R{name}{side} vdd {name}{side} {CML_LOAD}",
                     f"B{name}{side} {name}{side} vss i = v(vbn)/{shape['vbn']!r}*(v(vdd) - ({level}))/{CML_LOAD}"]
        return text

    taps, buffered = delay_terms(points["tap"]), delay_terms(points["b"])
    lines = ["* behavioural line: tap 8 follows tap 0 by D(vc), fitted to the open runs, and so do the",
             "* sampler's buffered taps, which drive the converters"]
    for tap in (0, 8):
        lines += output(f"tap{tap}", shapes["tap"], sign(shapes["tap"], taps, tap))
        lines += output(f"b{tap}", shapes["b"], sign(shapes["b"], buffered, tap))
    lines.append("* the sampler's thermometer outputs, off")
    lines += [f"Rs{bit} s{bit} vss 1meg" for bit in range(1, 10)]
    lines.append("* behavioural combiner and buffer: taps 0 to 3 multiplied, four output periods a cycle")
    lines += output("out", shapes["tap"], "*".join(sign(shapes["tap"], taps, tap) for tap in range(4)))
    lines.append("* behavioural divider: the reference over eight, held low in reset")
    first = reference_edge() + shapes["tap"]["t0"]
    divided = (f"tanh({shapes['tap']['steep']!r}*sin({2 * math.pi / (8 * period)!r}*(time - {first!r})))"
               f"/{math.tanh(shapes['tap']['steep'])!r}")
    lines += output("div", shapes["tap"], f"(v(rst_n) > {{vdd_lo/2}} ? {divided} : -1)")
    return lines, taps


def subcircuits(*paths):
    """{name: (ports, default parameters, instance lines)} of every .subckt in the netlists."""
    found, name = {}, None
    for path in paths:
        for line in open(path).read().replace("\n+", " ").split("\n"):
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
                found[name] = (ports, defaults, [])
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                found[name][2].append([word.lower() for word in words])
    return found


def bias_tails(library, cell, net, values, path, nets):
    """Every HBT of cell whose base is net, as (collector's node in the whole loop, Nx, elements on its emitter):
    the load on vbn of a block that the settling run leaves out. nets maps the cell's ports to the whole loop's
    nodes, path names its inner nodes."""
    ports, defaults, lines = library[cell]
    values = defaults | values

    def value(word):
        key, _, text = word.partition("=")
        if text.startswith("{"):
            text = "{" + re.sub(r"[a-z_]\w*", lambda name: values.get(name.group(0), name.group(0)).strip("{}"),
                                text[1:-1]) + "}"
        return f"{key}={values.get(text, text)}"

    def node(name):
        return nets.get(name, f"{path}{name}")

    tails = []
    for words in lines:
        nodes = [word for word in words[1:] if "=" not in word]
        model, nodes, settings = nodes[-1], nodes[:-1], [value(word) for word in words[1:] if "=" in word]
        if model == "npn13g2" and nodes[1] == net:
            emitter = nodes[2]
            loads = []
            for other in lines:
                others = [word for word in other[1:] if "=" not in word]
                if other is not words and emitter in others[:-1]:
                    loads.append((others[:-1], others[-1], [value(word) for word in other[1:] if "=" in word]))
            units = dict(setting.split("=") for setting in settings).get("nx", "1").strip("{}")
            tails.append((node(nodes[0]), int(float(units)), loads))
        elif model in library and net in nodes:
            inner = library[model][0]
            passed = dict(setting.split("=") for setting in settings)
            mapped = {port: node(outer) for port, outer in zip(inner, nodes)}
            for position, outer in enumerate(nodes):
                if outer == net and position < len(inner):
                    tails += bias_tails(library, model, inner[position], passed, f"{path}{words[0]}.", mapped)
    return tails


def operating_point(log):
    """Node voltages from an ngspice log's listing of the operating point."""
    found = {}
    for line in open(log).read().split("\n"):
        words = line.split()
        if len(words) == 2 and "#" not in words[0] and not words[0].startswith("n."):
            try:
                found[words[0].lower()] = float(words[1])
            except ValueError:
                pass
    return found


def tail_replicas(told, voltages):
    """The settling run's stand-in for the bias load of the blocks it leaves out: each of their tails on vbn
    with its emitter resistor, collector held at the open run's DC level (tails near saturation draw more base
    current), alike ones as one instance of m."""
    library = subcircuits(told["netlist"], *(os.path.join(ROOT, "circuits", name) for name in ("vcdl.spice",
                                                                                             "leodll.spice")))
    ports, _, lines = library["leodll"]
    groups = {}
    for words in lines:
        if words[0] not in SETTLE_SWAPS:
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        inner = library[nodes[-1]][0]
        nets = {port: f"xdut.{outer}" for port, outer in zip(inner, nodes[:-1])}
        for collector, units, loads in bias_tails(library, nodes[-1], inner[nodes.index("vbn")], {},
                                                  f"xdut.{words[0]}.", nets):
            for nodes_of, model, _ in loads:
                if len(set(nodes_of) - {"vss"}) != 1:
                    raise BenchError(f"the emitter load {model} of a tail on {collector} goes elsewhere than vss")
            if collector not in voltages:
                raise BenchError(f"the open run's operating point has no {collector}")
            key = (round(voltages[collector], 2), units,
                   tuple((tuple(node == "vss" for node in nodes_of), model, tuple(settings))
                         for nodes_of, model, settings in loads))
            groups[key] = groups.get(key, 0) + 1
    if sum(groups.values()) < 10:
        raise BenchError(f"only {sum(groups.values())} tails on vbn in the left-out blocks")
    text = ["* the left-out blocks' tails on vbn, collectors at their DC level: the bias sees its whole-loop load"]
    for index, ((level, units, loads), many) in enumerate(sorted(groups.items())):
        text += [f"Vctail{index} ctail{index} vss dc {level}",
                 f"XQtail{index} ctail{index} vbn etail{index} vss npn13G2 Nx={units} selft=0 m={many}"]
        for number, (grounded, model, settings) in enumerate(loads):
            mapped = ["vss" if flag else f"etail{index}" for flag in grounded]
            text.append(f"XRtail{index}_{number} {' '.join(mapped)} {model} {' '.join(settings)} m={many}")
    return text


def settle_top(told, points, shape, voltages):
    """Writes the settling run's top level: the transistor one with the line, combiner, buffer, sampler and
    divider swapped for the behavioural model. Returns its path and the taps' D(vc) coefficients."""
    text = open(os.path.join(ROOT, "circuits", "leodll.spice")).read().replace("\n+", " ")
    model, coefficients = line_model(points, shape, told["period"])
    lines, swapped = [], set()
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace(words[1], "leodll_settle", 1)
        elif words and words[0].lower() in SETTLE_SWAPS:
            swapped.add(words[0].lower())
            continue
        elif words and words[0].lower() == ".ends":
            lines += model + tail_replicas(told, voltages)
            line = ".ends leodll_settle"
        lines.append(line)
    if swapped != set(SETTLE_SWAPS):
        raise BenchError(f"the top level lacks {sorted(set(SETTLE_SWAPS) - swapped)}, which the settling run swaps")
    path = os.path.join(told["dir"], "leodll_settle.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path, coefficients


def output_counts(columns, tap0, period, start):
    """Output rising edges in each reference cycle from start, the cycles bounded half an output period away
    from where the output edges sit against tap 0."""
    time = columns["time"]
    edges = measure.crossings(time, measure.differential(columns, "v(outp)", "v(outn)"))
    edges = [edge for edge in edges if edge > start]
    if len(edges) < 8:
        raise BenchError(f"the lock run gives {len(edges)} output edges after arm")
    quarter = period / 4
    angles = [2 * math.pi * ((edge - tap0[0]) % quarter) / quarter for edge in edges]
    phase = math.atan2(sum(map(math.sin, angles)), sum(map(math.cos, angles))) % (2 * math.pi)
    shift = (phase / (2 * math.pi) + 0.5) * quarter
    bounds = [edge + shift for edge in tap0 if start < edge + shift < time[-1] - quarter]
    return [sum(low <= edge < high for edge in edges) for low, high in zip(bounds, bounds[1:])]


def corrections(columns, period, release, settled, gain):
    """The lock run's comparisons, as (error, change of vc over the cycle that holds its pump pulse), and how
    many of those at least LOCK_SIGN_FLOOR off the settled error move vc the wrong way."""
    time = columns["time"]
    tap0 = measure.crossings(time, measure.differential(columns, "v(xdut.tap0p)", "v(xdut.tap0n)"))
    tap8 = [edge for edge in measure.crossings(time, measure.differential(columns, "v(xdut.tap8p)", "v(xdut.tap8n)"))
            if edge > release]
    control = measure.differential(columns, "v(vcp)", "v(vcn)")

    def vc_at(moment):
        index = min(range(len(time)), key=lambda i: abs(time[i] - moment))
        return control[index]

    steps = []
    for edge, following in zip(tap8, tap8[1:]):
        error = measure.phase_errors(tap0, [edge], period)
        if error:
            steps.append((error[0], vc_at(following - period / 4) - vc_at(edge - period / 4)))
    wrong = sum(1 for error, change in steps
                if abs(error - settled) >= LOCK_SIGN_FLOOR and change * (error - settled) * gain >= 0)
    return steps, wrong


def lock_run(told, band, trim, top_coefficients, settled):
    """LOCK_CYCLES cycles of the whole transistor loop from the settling run's end, tap 8 LOCK_OFFSET early.

    Returns the run's figures: its errors, the output edges in each cycle, the steps that move away from the
    settled error, and the power over its last POWER_CYCLES cycles.
    """
    period = told["period"]
    c0, c1, c2 = top_coefficients
    control, common = settled["vc"], settled["cm"]
    gain = c1 + 2 * c2 * control
    if gain <= 0:
        raise BenchError(f"the fitted line delay falls with vc at {control:.3f} V")
    start = {"vcp": common + control / 2, "vcn": common - control / 2}
    aimed = {}

    def aim(pipe, columns):
        # the fitted line is off the real one by up to about 16 ps near lock, so the filter's target is moved
        # once, from the transistor line's own open-loop error with the pump held
        if aimed:
            return
        error = measure.loop_errors(columns, period, "xdut.", period)[-1]
        shift = (settled["error"] - LOCK_OFFSET - error) / gain
        aimed.update(error=error, vc=control + shift)
        pipe.send(f"alter vlockp dc = {common + (control + shift) / 2!r}")
        pipe.send(f"alter vlockn dc = {common - (control + shift) / 2!r}")

    columns, power, cpu, stop, attempt = run_paused(told, "lock", band, trim, "min", True, LOCK_CYCLES + 2,
                                                    lambda columns: False, first=-LOCK_AIM, act=aim,
                                                    probes=LOCK_PROBES, power_cycles=POWER_CYCLES,
                                                    lock_start=start)
    if not aimed:
        raise BenchError("the lock run never paused to aim its start")
    arm = (LOCK_RELEASE + 1) * period
    errors = measure.loop_errors(columns, period, "xdut.", arm)
    tap0 = measure.crossings(columns["time"], measure.differential(columns, "v(xdut.tap0p)", "v(xdut.tap0n)"))
    counts = output_counts(columns, tap0, period, arm)
    if len(errors) < LOCK_CYCLES - 1 or len(counts) < LOCK_CYCLES - 2:
        raise BenchError(f"the lock run gives {len(errors)} comparisons and {len(counts)} whole cycles after arm")
    if power is None:
        raise BenchError("the lock run printed no power")
    steps, wrong = corrections(columns, period, arm, settled["error"], gain)
    judged = sum(1 for error, _ in steps if abs(error - settled["error"]) >= LOCK_SIGN_FLOOR)
    if judged < LOCK_CYCLES // 2:
        raise BenchError(f"only {judged} comparisons of the lock run are {LOCK_SIGN_FLOOR * 1e12:.0f} ps or more "
                         f"off the settled error: the correction's sign is not shown")
    return {"errors": errors, "counts": counts, "steps": steps, "wrong": wrong, "judged": judged, "power": power,
            "cpu_per_ns": cpu / (stop * 1e9), "tries": attempt + 1, "vc_start": aimed["vc"],
            "open_error": aimed["error"]}


def main():
    try:
        told = environment()
        period = told["period"]
        told["nodeset"] = bias_nodesets(told)
        picked = pick(told)
        band, gain, tries = picked["band"], picked["gain"], picked["tries"]
        start_error = period - picked["low"]
        start_point = operating_point(os.path.join(told["dir"], f"open_b{band}_min.log"))
        top, coefficients = settle_top(told, picked["points"], picked["shape"], start_point)

        # the trim as the logic takes it: the approach ramp's chord over its span, at code 8, settling run's line
        span = chord_span(picked["low"], picked["high"], period)
        columns, _, cpu_chord, _, attempt = run_paused(told, "chord", band, 8, "min", False,
                                                       chord_length(picked, span, period),
                                                       lambda columns: crossed(columns, span, period),
                                                       first=CHECK_CYCLES, approach=True, top=top)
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
        print(f"cycles_max = {cycles}")
        sys.stdout.flush()

        # settling run: behavioural line, combiner and divider, the rest transistors
        started = time.time()
        columns, _, cpu, stop, attempt = run_paused(told, "settle", band, trim, "min", True, cycles,
                                                    lambda columns: settled(columns, period),
                                                    first=min(cycles, run_length(EPS_FASTEST, start_error) + 2),
                                                    top=top)
        tries = max(tries, attempt + 1)
        errors = measure.loop_errors(columns, period, "xdut.", 3 * period)
        first = fit_start(errors)
        result = measure.settling(errors[first:], WINDOW)
        vc_end = columns['v(vcp)'][-1] - columns['v(vcn)'][-1]
        cm_end = (columns['v(vcp)'][-1] + columns['v(vcn)'][-1]) / 2
        print(f"cycles = {len(errors)}")
        print(f"start_error_ps = {errors[0] * 1e12:.3f}")
        print(f"fit_from = {first}")
        print(f"eps = {result['eps']:.4f}")
        print(f"window1_ps = {result['first'] * 1e12:.3f}")
        print(f"window2_ps = {result['last'] * 1e12:.3f}")
        print(f"settle_ps = {abs(result['last'] - result['first']) * 1e12:.3f}")
        print(f"vc_end_v = {vc_end:.4f}")
        print(f"cm_end_v = {cm_end:.4f}")
        print(f"cpu_s_per_ns = {cpu / (stop * 1e9):.3f}")
        print(f"cpu_open_s = {picked['cpu'] + cpu_chord:.1f}")
        print(f"wall_s = {time.time() - started:.0f}")
        if not result["settled"]:
            raise BenchError(f"not settled: the last two {WINDOW}-cycle means are {result['first'] * 1e12:.3f} and "
                             f"{result['last'] * 1e12:.3f} ps")
        sys.stdout.flush()

        # lock run: the whole transistor loop from the settled state
        lock = lock_run(told, band, trim, coefficients, {"vc": vc_end, "cm": cm_end, "error": result["last"]})
        tries = max(tries, lock["tries"])
        print(f"lock_open_error_ps = {lock['open_error'] * 1e12:.3f}")
        print(f"lock_vc_start_v = {lock['vc_start']:.4f}")
        print(f"lock_start_ps = {lock['errors'][0] * 1e12:.3f}")
        print(f"lock_end_ps = {lock['errors'][-1] * 1e12:.3f}")
        print(f"lock_cycles = {len(lock['errors'])}")
        print(f"lock_edges_min = {min(lock['counts'])}")
        print(f"lock_edges_max = {max(lock['counts'])}")
        print(f"lock_judged = {lock['judged']}")
        print(f"lock_wrong_steps = {lock['wrong']}")
        print(f"lock_cpu_s_per_ns = {lock['cpu_per_ns']:.3f}")
        print(f"dc_tries = {tries}")
        print(f"power_mw = {lock['power']:.3f}")
        print(f"spe_ps = {abs(result['last']) * 1e12:.3f}")
    except (BenchError, measure.MeasureError) as problem:
        print(f"loop: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
