#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py : whole transistor loop bench, band pick and lock run
# ---------------------------------------------------------------------------
"""Whole transistor loop: band and trim picked by the bench's own open runs, then one closed run.

Runs as a signoff command bench. Open runs hold the pump and keep arm low, with the loop capacitors started at a
chosen vc, and measure the line delay from tap 0 to tap 8. The band is the one whose delay at vc = 0 is nearest
one reference period; three open runs in that band give the delay against vc, from which the start value (the
line short by START_ERROR) and the line gain K_d follow. The trim code sets I_CP = 40 uA x (8 + code) for a loop
gain of EPS_TARGET with the design's C_f. One more open run at the start value measures the start error, and the
closed run, sized from the gain and that error, starts from the same state.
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

VCM = 1.2                # common mode of vcp and vcn, V
VC_PROBE = (-0.4, 0.2)   # vc of the open runs either side of 0, V: the start needs the longer reach
# The line starts short by this (tap 8 early), inside the architecture's 20 to 40 ps: the PFD's arm rule then
# pairs the first tap 8 edge after arm with the tap 0 edge that follows it.
START_ERROR = 30e-12
EPS_TARGET = 0.063
EPS_SIZING = 0.045       # the run is sized as if the loop were this slow
CF = 5e-12               # C_f a side, F
I_UNIT = 40e-6           # pump current a trim step, A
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


# Solver settings tried in turn while the DC point fails. gmin stepping of the whole loop from zero is
# sensitive to small changes of the start state: each deck that failed with one of these converged with another.
RECIPES = [
    ("klu rshunt=1e12", False),
    ("klu rshunt=1e12 gmin=1e-11", True),
    ("klu rshunt=1e12", True),
    ("klu rshunt=1e12 gmin=1e-10", False),
    ("klu rshunt=1e12 gmin=1e-10", True),
]
DC_FAILED = ("operating point could not be simulated", "Transient op failed", "initial timepoint")


def run(told, name, band, trim, vc, closed, cycles, first=0, refsrc=None):
    """One run of the loop deck, trying the solver settings from RECIPES[first] on.

    refsrc is the include that holds the forwarded clock source (default benches/refsrc.inc).

    Returns the wrdata columns, the power, the CPU seconds, the stop time and the index of the settings used.
    """
    period = told["period"]
    trel = 2 * period
    stop = trel + cycles * period
    fields = {
        "HEADER": told["header"], "NETLIST": told["netlist"], "ROOT": ROOT, "FREF": repr(1 / period),
        "TREL": repr(trel), "TARM": repr(trel + period), "HOLD_END": "0" if closed else "{vdd_lo}",
        "ARM_LEVEL": "{vdd_lo}" if closed else "0", "VCP": f"{VCM + vc / 2:.6f}", "VCN": f"{VCM - vc / 2:.6f}",
        "TSTEP": repr(min(period / 50, STEP_MAX)), "TSTOP": repr(stop), "PFROM": repr(stop - WINDOW * period),
        "DATA": f"{name}.data", "VDD": told["vdd"], "VDD_LO": told["vdd_lo"],
        "REFSRC": refsrc or os.path.join(ROOT, "benches", "refsrc.inc"),
    }
    fields |= codes(band, 3, "BAND", told["vdd_lo"]) | codes(trim, 4, "TRIM", told["vdd_lo"])
    template = open(TEMPLATE).read()
    cpu = 0.0
    for attempt, (options, nodeset) in list(enumerate(RECIPES))[first:]:
        fields["OPTIONS"] = options
        fields["NODESET"] = f".include {told['nodeset']}" if nodeset else "* no start values"
        text = template
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        if re.search(r"@[A-Z][A-Z_0-9]*@", text.split("\n", 6)[-1]):
            raise BenchError(f"{name}: a field of the template was not filled")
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
    """Band by binary search at vc = 0, then the delay against vc in that band."""
    period = told["period"]
    cpu, delays = 0.0, {}

    def delay(band, vc):
        nonlocal cpu
        if (band, vc) not in delays:
            # 4.5 periods: the third wavefront has reached tap 8
            columns, _, seconds, _, _ = run(told, f"open_b{band}_{vc:+.2f}", band, 8, vc, False, 2.5)
            cpu += seconds
            try:
                delays[band, vc] = line_delay(columns, period)
            except BenchError:
                # a band that drops edges at this reference is far too long for it
                delays[band, vc] = math.inf
            print(f"open: band {band}, vc {vc:+.2f} V, delay {delays[band, vc] * 1e12:.1f} ps", file=sys.stderr)
        return delays[band, vc]

    band = 0
    for bit in (2, 1, 0):
        if delay(band | 1 << bit, 0.0) <= period:
            band |= 1 << bit
    if delay(band, 0.0) < period and band < 7 and abs(delay(band + 1, 0.0) - period) < period - delay(band, 0.0):
        band += 1
    low, high = delay(band, VC_PROBE[0]), delay(band, VC_PROBE[1])
    middle = delay(band, 0.0)
    if not low < period - START_ERROR or not high > period:
        raise BenchError(f"band {band} spans {low * 1e12:.1f} to {high * 1e12:.1f} ps: it does not hold the start and lock")
    # quadratic through the three points, solved for the start delay and the lock point
    points = [(VC_PROBE[0], low), (0.0, middle), (VC_PROBE[1], high)]

    def curve(vc):
        return sum(d * math.prod((vc - x2) / (x1 - x2) for x2, _ in points if x2 != x1) for x1, d in points)

    def solve(target):
        lo, hi = VC_PROBE
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if curve(mid) < target else (lo, mid)
        return (lo + hi) / 2

    vc_lock, vc_start = solve(period), solve(period - START_ERROR)
    gain = (curve(vc_lock + 0.01) - curve(vc_lock - 0.01)) / 0.02
    return band, vc_start, vc_lock, gain, cpu


def run_length(eps):
    """Cycles after which the last two window means of a decay from START_ERROR at eps differ by half the bound."""
    ratio = 1 - eps
    for cycles in range(2 * WINDOW, 2000):
        first = sum(START_ERROR * ratio ** n for n in range(cycles - 2 * WINDOW, cycles - WINDOW)) / WINDOW
        last = sum(START_ERROR * ratio ** n for n in range(cycles - WINDOW, cycles)) / WINDOW
        if first - last < SETTLED_PS * 1e-12 / 2:
            return cycles
    raise BenchError(f"a loop gain of {eps} does not settle in 2000 cycles")


def main():
    try:
        told = environment()
        period = told["period"]
        told["nodeset"] = bias_nodesets(told)
        band, vc_start, vc_lock, gain, cpu_open = pick(told)
        trim = round(EPS_TARGET * CF / (gain * I_UNIT) - 8)
        if not 0 <= trim <= 15:
            raise BenchError(f"K_d {gain * 1e9:.3f} ns/V asks for trim {trim}, outside 0 to 15")
        eps_design = (8 + trim) * I_UNIT * gain / CF
        cycles = run_length(min(EPS_SIZING, 0.8 * eps_design)) + 2
        print(f"band = {band}")
        print(f"trim = {trim}")
        print(f"kd_ns_per_v = {gain * 1e9:.4f}")
        print(f"vc_start_v = {vc_start:.4f}")
        print(f"vc_lock_open_v = {vc_lock:.4f}")
        print(f"eps_design = {eps_design:.4f}")
        print(f"cycles = {cycles}")
        sys.stdout.flush()

        # The same start state open: its delay gives the start error, and the closed run's DC point, which is
        # the same, is solved with the settings that served here (a solver can tell apart starts of 2 mV).
        columns, _, cpu_start, _, recipe = run(told, "open_start", band, trim, vc_start, False, 2.5)
        print(f"start_delay_ps = {line_delay(columns, period) * 1e12:.2f}")
        sys.stdout.flush()

        started = time.time()
        columns, power, cpu, stop, _ = run(told, "loop", band, trim, vc_start, True, cycles, recipe)
        result = measure.loop_figures(columns, period, "xdut.", 3 * period, WINDOW)
        print(f"start_error_ps = {result['start'] * 1e12:.3f}")
        print(f"eps = {result['eps']:.4f}")
        print(f"window1_ps = {result['first'] * 1e12:.3f}")
        print(f"window2_ps = {result['last'] * 1e12:.3f}")
        print(f"settle_ps = {abs(result['last'] - result['first']) * 1e12:.3f}")
        print(f"vc_end_v = {columns['v(vcp)'][-1] - columns['v(vcn)'][-1]:.4f}")
        print(f"cm_end_v = {(columns['v(vcp)'][-1] + columns['v(vcn)'][-1]) / 2:.4f}")
        print(f"cpu_s_per_ns = {cpu / (stop * 1e9):.3f}")
        print(f"cpu_open_s = {cpu_open + cpu_start:.1f}")
        print(f"wall_s = {time.time() - started:.0f}")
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
