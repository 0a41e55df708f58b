#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_sources.py : device noise of the blocks as edge jitter
# ---------------------------------------------------------------------------
"""Random jitter per edge of each block, estimated from .noise and impulse sensitivities.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an
estimate: the noise densities come from .noise at held bias points, and the conversion to time from the slew or
from the impulse sensitivity (ISF) measured with charge kicks in a running transient.

Every figure is heard at one operating point (reference, band, vc and trim code), which the model bench sets to
the loop's own at each end of the reference range. The delay cell's figure is the ISF estimate with the noise
density following the slow pair's state, plus the follower noise through the measured delay gain. It is split
into the cell's own noise and the bias noise on vbn, which every cell shares. The held balanced point
alone overstates the cell because its gain of about twelve lasts only while the edge passes, and sigma_v / slew
at that point overstates it the same way, so both are printed beside it as checks. The converter and the PFD
output stage use the ISF too, because a static point of a comparator or a CMOS gate has a gain that no edge
sees. The receiver and each combiner and buffer stage use sigma_v / slew at the crossing point. Every combiner
and buffer stage is a copy held by the bench at that point, so its output carries none of the noise of the stages
before it, and the stages add in power. The pump gives its charge per comparison over I_CP.
"""
import cmath
import concurrent.futures
import contextlib
import heapq
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cores  # noqa: E402
import measure as edges_file  # noqa: E402

# ============================================================================
# Operating conditions
# ============================================================================
FREF = 1e9                # operating point when none is given
BAND = 3
VC = 0.0
TRIM = 8
VCM = 1.2                 # common mode of vcp and vcn, V
QUIET_CAP = 1.0           # F on vbn: no bias noise reaches the cell above 10 kHz
VC_STEP = 0.02            # vc step of the delay sensitivity, V
KICK_CHARGE = 2e-15       # C
KICK_WIDTH = 3e-12        # base of the triangular kick, s
KICKS = 20                # kicks across the half period before a falling edge
CHECK_KICKS = 3           # the same phases before rising edges, a symmetry check
# At slow, band 0 and vc = -0.265 V the line still settled at 16 fs a cycle after 4 cycles, 4 fs after 24.
WARM_CYCLES = 24
# The divider on the receiver couples into the line with its own period, up to 40 fs on a tap edge at slow, so the
# unkicked reference edges are a whole number of divider periods apart.
DIVIDER_CYCLES = 8
BAND_LOW = 1e4            # low end of the jitter band, Hz
BAND_HIGH = 1e11          # top of every .noise sweep, Hz
POINTS_PER_DECADE = 10
DETAIL_FREQUENCY = 1e6    # every device's contribution is checked here
DETECTOR_FREE_CYCLES = 4
DETECTOR_WARM_CYCLES = 10  # the converters' coupling capacitors settle within about eight cycles
SETTLED = 50e-15          # largest period error of an unkicked reference edge
DETECTOR_KICKS = 8        # a coarse set over the idle time and a fine set near the edge
DETECTOR_KICK_SPAN = 150e-12
DETECTOR_KICK_WIDTH = 2e-12
DETECTOR_KICK_CHARGE = 0.2e-15
INPUT_KICKS = 24
INPUT_KICK_LEAD = 40e-12  # input kicks start this far ahead of the receiver crossing
INPUT_KICK_CHARGE = 1e-15
COMB_CYCLES = 2.6
# The DC sweep of the bias block and receiver lost its way at the slow corner with the default 50 iterations
# a point. KLU would converge too, but it breaks .noise.
DC_OPTIONS = "rshunt=1e12 itl2=500"
# The held combiner's sweep took five times as long with the raised limit, and converges without it.
COMB_OPTIONS = "rshunt=1e12"
# Solver settings of the running lines, tried in turn when the first DC point fails: at slow, band 0 and
# vc = -0.265 V the short line's DC point failed in the receiver with KLU alone, and a vc 9 uV away converged.
# At slow, trim 13, the free cell failed with both KLU settings; the default solver comes last.
TRAN_OPTIONS = ("klu", "klu itl1=500 rshunt=1e12", "itl1=500 rshunt=1e12")


class NoiseError(Exception):
    pass


# ============================================================================
# Decks and runs
# ============================================================================

class Slots:
    """Places for ngspice runs, handed out lowest rank first, then in the order asked; past the first, only
    while a core of the machine is free."""

    def __init__(self, count, spacing=0.5):
        self.count = max(1, count)
        self.free = self.count
        self.waiting = []
        self.order = itertools.count()
        self.changed = threading.Condition()
        self.spacing = spacing    # s between two places handed out while one is taken, for the load to show it
        self.handed = -math.inf

    def ready(self, ticket):
        """The ticket is first in line and a place is open: none is taken, or a core is free (cores.py)."""
        if self.free == 0 or self.waiting[0] != ticket:
            return False
        taken = self.count - self.free
        return taken == 0 or (time.monotonic() - self.handed >= self.spacing and cores.may_start(taken))

    @contextlib.contextmanager
    def hold(self, rank):
        with self.changed:
            ticket = (rank, next(self.order))
            heapq.heappush(self.waiting, ticket)
            while not self.ready(ticket):
                self.changed.wait(timeout=self.spacing)
            heapq.heappop(self.waiting)
            self.free -= 1
            self.handed = time.monotonic()
            self.changed.notify_all()
        try:
            yield
        finally:
            with self.changed:
                self.free += 1
                self.changed.notify_all()


# Longest chains of runs first: the running cell and its kicks, then the running detector and the held cell,
# then the combiner's three runs. The held runs that end no chain come last.
RANKS = {"cell_free": 0, "cell_kick": 0, "cell_noise": 1, "pfd_free": 1, "pfd_kick": 1,
         "comb_line": 2, "comb_hold": 2, "comb_noise": 2, "c2c_noise": 3, "cp_noise": 3}
SLOTS = Slots(4)
SHARED = {}
SHARED_LOCK = threading.Lock()


def fill(template, fields):
    try:
        return edges_file.fill_template(os.path.join(DECKS, template), fields)
    except edges_file.MeasureError as problem:
        raise NoiseError(str(problem)) from None


def run_deck(workdir, name, text, marker):
    """Run one deck in workdir; return its output and the CPU seconds it took."""
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(workdir, f"{name}.log")

    # runs share the process, so each one's CPU comes from its own wait
    with SLOTS.hold(RANKS.get(name, 4)), open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(os.path.join(workdir, "cpu.log"), "a") as handle:
        handle.write(f"{name} {cpu:.1f}\n")
    with open(log_path) as handle:
        output = handle.read()
    check_output(output, marker, name, process.returncode)
    return output, cpu


def run_shared(workdir, name, text, marker, products):
    """run_deck for a deck that no operating point enters: the first point to ask runs it, and every other one
    waits for that run and takes copies of its deck, log and products, with no CPU of its own."""
    with SHARED_LOCK:
        first = text not in SHARED
        if first:
            SHARED[text] = (workdir, concurrent.futures.Future())
        owner, result = SHARED[text]
    if first:
        try:
            result.set_result(run_deck(workdir, name, text, marker))
        except BaseException as problem:
            result.set_exception(problem)
    output, cpu = result.result()
    if owner == workdir:
        return output, cpu
    for product in (f"{name}.sp", f"{name}.log", *products):
        shutil.copy(os.path.join(owner, product), os.path.join(workdir, product))
    return output, 0.0


def run_tran(workdir, name, template, fields, marker):
    """run_deck with each of TRAN_OPTIONS in turn while the run fails at its first DC point."""
    for attempt, options in enumerate(TRAN_OPTIONS):
        try:
            return run_deck(workdir, name, fill(template, fields | {"OPTIONS": options}), marker)
        except NoiseError:
            with open(os.path.join(workdir, f"{name}.log")) as handle:
                log = handle.read()
            if "operating point could not be simulated" not in log or attempt + 1 == len(TRAN_OPTIONS):
                raise
            os.replace(os.path.join(workdir, f"{name}.log"), os.path.join(workdir, f"{name}.{attempt}.log"))
            print(f"{name}: no DC point with '{options}', trying '{TRAN_OPTIONS[attempt + 1]}'", file=sys.stderr)


def check_output(output, marker, name, returncode=0):
    if returncode != 0:
        raise NoiseError(f"{name}: ngspice exit {returncode}; see {name}.log")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise NoiseError(f"{name}: {line.strip()}")
    if f"{marker} = 1" not in output:
        raise NoiseError(f"{name}: the deck did not finish (no '{marker} = 1'); see {name}.log")


def echoed(output, name):
    """The value of the last `name = number` line; a missing or non-finite value raises."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
    if not found:
        raise NoiseError(f"no '{name} = ...' in the ngspice output")
    try:
        value = float(found[-1])
    except ValueError:
        raise NoiseError(f"{name} = {found[-1]} is not a number")
    if not math.isfinite(value):
        raise NoiseError(f"{name} = {found[-1]}")
    return value


def read_spectrum(path):
    """Frequency, output density (V^2/Hz) and input-referred density from a wrdata file of one .noise run."""
    columns = read_columns(path, "frequency")
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in columns:
            raise NoiseError(f"{path}: no {name}")
        if any(not math.isfinite(value) or value < 0 for value in columns[name]):
            raise NoiseError(f"{path}: negative or nan {name}")
    frequency = columns["frequency"]
    if len(frequency) < 10 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise NoiseError(f"{path}: the frequencies do not rise")
    return frequency, columns["onoise_spectrum"], columns["inoise_spectrum"]


# ============================================================================
# Arithmetic
# ============================================================================

def integrate(frequency, density, low=None, high=None):
    """Trapezoid integral of a density over frequency, within [low, high]."""
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"band {low:g} to {high:g} Hz outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    total = 0.0
    for f0, f1, d0, d1 in zip(frequency, frequency[1:], density, density[1:]):
        a, b = max(f0, low), min(f1, high)
        if b <= a:
            continue
        slope = (d1 - d0) / (f1 - f0)
        total += (b - a) * (d0 + slope * ((a + b) / 2 - f0))
    return total


def slew_jitter(sigma_v, slew):
    if not abs(slew) > 0:
        raise NoiseError(f"slew {slew} V/s")
    return sigma_v / abs(slew)


def kick_bounds(offsets):
    """The interval each kick stands for: halfway to its neighbours, the outer ones as far again to the ends."""
    if len(offsets) < 2 or any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise NoiseError("impulse sensitivity needs two or more kicks in rising order")
    bounds = [offsets[0] - (offsets[1] - offsets[0]) / 2]
    bounds += [(a + b) / 2 for a, b in zip(offsets, offsets[1:])]
    bounds.append(offsets[-1] + (offsets[-1] - offsets[-2]) / 2)
    return bounds


def kick_weights(offsets):
    bounds = kick_bounds(offsets)
    return [b - a for a, b in zip(bounds, bounds[1:])]


def sensitivity_spectrum(offsets, gamma, frequency):
    """|G(f)|^2 of the impulse sensitivity gamma (s/C), held constant over each kick's interval.

    A step-wise sensitivity keeps |G|^2 falling as 1/f^2 above the kick spacing, where the samples alone would
    fold back and count the high-frequency noise again and again.
    """
    if len(offsets) != len(gamma):
        raise NoiseError("one sensitivity a kick")
    bounds = kick_bounds(offsets)
    result = []
    for f in frequency:
        omega = 2 * math.pi * f
        total = 0j
        for g, a, b in zip(gamma, bounds, bounds[1:]):
            total += g * (cmath.exp(-1j * omega * a) - cmath.exp(-1j * omega * b)) / (1j * omega)
        result.append(abs(total) ** 2)
    return result


def isf_jitter(offsets, gamma, frequency, current_density):
    """Edge jitter from an impulse sensitivity and a one-sided current noise density (A^2/Hz).

    sigma^2 = integral over f of S_i(f) |G(f)|^2, which for white noise is S_i / 2 times the integral of gamma^2.
    """
    weight = sensitivity_spectrum(offsets, gamma, frequency)
    return math.sqrt(integrate(frequency, [s * w for s, w in zip(current_density, weight)], BAND_LOW, BAND_HIGH))


def charge_noise(frequency, density_on, density_off, t_on, period):
    """rms charge per comparison (C) of a pump on for t_on in each period, from 10 kHz to f_ref/2.

    The density is the time average of the on and off densities, and one comparison gathers a period of it.
    """
    if not 0 < t_on < period:
        raise NoiseError(f"on-time {t_on} s outside the period {period} s")
    share = t_on / period
    mean = [share * a + (1 - share) * b for a, b in zip(density_on, density_off)]
    return math.sqrt(integrate(frequency, mean, BAND_LOW, 0.5 / period) * period ** 2)


def read_columns(path, first):
    """A wrdata file with vector names: a dict of columns, the first named `first`."""
    try:
        return edges_file.read_wrdata(path, first)
    except edges_file.MeasureError as problem:
        raise NoiseError(str(problem))


def crossing_slope(time, signal, edge, count=4):
    """Least-squares slope (V/s) through the count samples nearest the crossing at time edge."""
    order = sorted(range(len(time)), key=lambda index: abs(time[index] - edge))[:count]
    points = [(time[index], signal[index]) for index in order]
    if len(points) < 2 or max(t for t, _ in points) - min(t for t, _ in points) > 50e-12:
        raise NoiseError(f"too few points about the crossing at {edge:.4e} s")
    mean_t = sum(t for t, _ in points) / len(points)
    mean_v = sum(v for _, v in points) / len(points)
    return sum((t - mean_t) * (v - mean_v) for t, v in points) / sum((t - mean_t) ** 2 for t, _ in points)


def refine(time, signal, edge, level=0.0):
    """The crossing near edge from a cubic through the two samples either side, where a line would err on a
    curved edge by more than a kick moves it."""
    index = next((i for i in range(1, len(time)) if time[i] >= edge), None)
    if index is None or index < 2 or index + 1 >= len(time):
        raise NoiseError(f"no samples about the crossing at {edge:.4e} s")
    ts = time[index - 2:index + 2]
    vs = [v - level for v in signal[index - 2:index + 2]]

    def cubic(t):
        total = 0.0
        for j, (tj, vj) in enumerate(zip(ts, vs)):
            term = vj
            for m, tm in enumerate(ts):
                if m != j:
                    term *= (t - tm) / (tj - tm)
            total += term
        return total

    low, high = ts[1], ts[2]
    if cubic(low) * cubic(high) > 0:
        return edge
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if cubic(low) * cubic(middle) > 0 else (low, middle)
    return (low + high) / 2


def refined_crossings(time, signal, level=0.0, rising=True, hysteresis=0.05):
    found = edges_file.crossings(time, [v - level for v in signal], rising=rising, hysteresis=hysteresis)
    return [refine(time, signal, edge, level) for edge in found]


def interpolate(xs, ys, x):
    """Linear interpolation in a rising table, held at the ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise NoiseError(f"{x} is not inside a rising table")


def nearest(edges, target, tolerance):
    best = min(edges, key=lambda edge: abs(edge - target), default=None)
    if best is None or abs(best - target) > tolerance:
        raise NoiseError(f"no edge within {tolerance * 1e12:.0f} ps of {target * 1e9:.4f} ns")
    return best


# ============================================================================
# Delay cell
# ============================================================================

def band_fields(told):
    return {f"BAND{bit}": told["vdd_lo"] if told["band"] >> bit & 1 else "0" for bit in range(3)}


def control_levels(told):
    """vcp and vcn at the operating point's vc, V."""
    return VCM + told["vc"] / 2, VCM - told["vc"] / 2


def kick_deck(told, name, kicks, vc_step_at, stop):
    """The short line with kicks (centre, charge) into tap 2, and vc stepped at vc_step_at (None: never)."""
    period = 1 / told["fref"]
    high, low = control_levels(told)
    if vc_step_at is None:
        vcp, vcn = f"0 {high:.6f}", f"0 {low:.6f}"
    else:
        ramp = vc_step_at + 30e-12
        vcp = f"0 {high:.6f} {vc_step_at:.6e} {high:.6f} {ramp:.6e} {high + VC_STEP / 2:.6f}"
        vcn = f"0 {low:.6f} {vc_step_at:.6e} {low:.6f} {ramp:.6e} {low - VC_STEP / 2:.6f}"
    save = "v(rxp) v(rxn) v(tap1p) v(tap1n) v(tap2p) v(tap2n) v(xd2.gctl) v(xd2.gmid) v(xd2.prep) v(xd2.pren)"
    fields = {"HEADER": told["header"], "NETLIST": told["netlist"], "ROOT": ROOT, "FREF": repr(told["fref"]),
              "VCP_PWL": vcp, "VCN_PWL": vcn, "KICK_N": "tap2n", "KICK_P": "tap2p",
              "KICK_PWL": pwl_kicks(kicks, KICK_WIDTH), "SAVE": save,
              "TSTEP": f"{period / 200:.6e}", "TSTOP": f"{stop:.6e}", "DATA": f"{name}.data"}
    fields |= band_fields(told)
    output, cpu = run_tran(told["dir"], name, "noise_kick.sp", fields, "noise_kick_done")
    return read_columns(os.path.join(told["dir"], f"{name}.data"), "time"), cpu


def edges(columns, positive, negative, rising):
    signal = [p - n for p, n in zip(columns[positive], columns[negative])]
    return refined_crossings(columns["time"], signal, 0.0, rising, 0.05), signal


def cell_timing(told):
    """Edge phases, slews and levels of tap 2 in the running short line, no kicks."""
    period = 1 / told["fref"]
    columns, cpu = kick_deck(told, "cell_free", [], None, 5 * period)
    falls, d2 = edges(columns, "v(tap2p)", "v(tap2n)", False)
    rises, _ = edges(columns, "v(tap2p)", "v(tap2n)", True)
    falls1, _ = edges(columns, "v(tap1p)", "v(tap1n)", False)
    rx_rises, rx = edges(columns, "v(rxp)", "v(rxn)", True)
    if len(falls) < 4 or len(rises) < 4 or len(falls1) < 4 or len(rx_rises) < 4:
        raise NoiseError("the free-running short line gave too few edges")
    fall = falls[3]
    rise_before = max(edge for edge in rises if edge < fall)
    rise_after = min(edge for edge in rises if edge > fall)
    if abs(falls[3] - falls[2] - period) > 50e-15:
        raise NoiseError(f"tap 2 is not periodic by its fourth edge: {(falls[3] - falls[2] - period) * 1e15:.1f} fs")
    time = columns["time"]
    window = [index for index, t in enumerate(time) if falls[2] <= t < falls[3]]
    tap1p = [columns["v(tap1p)"][index] for index in window]
    level_high, level_low = max(tap1p), min(tap1p)
    rx_edge = rx_rises[3]
    return {"cpu": cpu, "fall": fall, "rise_before": rise_before, "rise_after": rise_after,
            "delay": fall - nearest(falls1, fall - 150e-12, 100e-12),
            "slew": crossing_slope(time, d2, fall),
            "swing": level_high - level_low, "cm": (level_high + level_low) / 2,
            "rx_slew": crossing_slope(time, rx, rx_edge)}


def cell_sensitivity(told, timing):
    """Kicks of KICK_CHARGE before falling and rising edges of tap 2, and a vc step, in one run."""
    period = 1 / told["fref"]
    fall0 = timing["fall"] - 3 * period
    half_fall = timing["fall"] - timing["rise_before"]
    half_rise = timing["rise_after"] - timing["fall"]
    step = half_fall / KICKS
    offsets = [-half_fall + (k + 0.5) * step for k in range(KICKS)]
    kicks, plan = [], []
    cycle = WARM_CYCLES
    for offset in offsets:
        kicks.append((fall0 + cycle * period + offset, KICK_CHARGE))
        plan.append(("fall", cycle, offset))
        cycle += 1
    check = sorted(offsets[::-max(1, KICKS // CHECK_KICKS)][:CHECK_KICKS])
    for offset in check:
        rise = fall0 + half_rise + cycle * period
        kicks.append((rise + offset * half_rise / half_fall, -KICK_CHARGE))
        plan.append(("rise", cycle, offset))
        cycle += 1
    # one clear cycle after the last kick, then the reference edges, then the vc step after the rising edge
    quiet = cycle + 1
    quiet += -(quiet - (WARM_CYCLES - 1)) % DIVIDER_CYCLES
    step_at = fall0 + quiet * period + half_rise + 100e-12
    measured = quiet + 3
    stop = fall0 + measured * period + 200e-12
    columns, cpu = kick_deck(told, "cell_kick", kicks, step_at, stop)

    falls, _ = edges(columns, "v(tap2p)", "v(tap2n)", False)
    rises, _ = edges(columns, "v(tap2p)", "v(tap2n)", True)
    falls1, _ = edges(columns, "v(tap1p)", "v(tap1n)", False)
    tolerance = 50e-12

    def fall_at(cycle_index):
        return nearest(falls, fall0 + cycle_index * period, tolerance)

    def rise_at(cycle_index):
        return nearest(rises, fall0 + half_rise + cycle_index * period, tolerance)

    # reference edges: unkicked cycles before and after the kicks, with any slow drift taken as linear
    first, last = WARM_CYCLES - 1, quiet
    fall_first, fall_last = fall_at(first), fall_at(last)
    rise_first, rise_last = rise_at(first), rise_at(last)
    drift = (fall_last - fall_first) / (last - first) - period

    def reference(kind, cycle_index):
        if kind == "fall":
            return fall_first + (fall_last - fall_first) * (cycle_index - first) / (last - first)
        return rise_first + (rise_last - rise_first) * (cycle_index - first) / (last - first)

    gamma, check_gamma = [], []
    for kind, cycle_index, offset in plan:
        edge = fall_at(cycle_index) if kind == "fall" else rise_at(cycle_index)
        shift = (edge - reference(kind, cycle_index)) / KICK_CHARGE
        (gamma if kind == "fall" else check_gamma).append(shift)
    largest = max(abs(g) for g in gamma)
    if abs(drift) * (last - first) > 0.02 * largest * KICK_CHARGE:
        raise NoiseError(f"tap 2 drifts {drift * 1e15:.2f} fs a cycle without kicks")
    paired = [gamma[offsets.index(offset)] for offset in check]
    asymmetry = max(abs(a - b) for a, b in zip(paired, check_gamma)) / largest

    # slow pair state at each kick
    time = columns["time"]
    slow = [p - n for p, n in zip(columns["v(xd2.prep)"], columns["v(xd2.pren)"])]
    slow_at = [interpolate(time, slow, centre) for (centre, _), (kind, _, _) in zip(kicks, plan) if kind == "fall"]

    # delay sensitivity to the follower outputs
    control = [p - n for p, n in zip(columns["v(xd2.gctl)"], columns["v(xd2.gmid)"])]

    def cycle_mean(signal, cycle_index):
        start = fall0 + cycle_index * period - period / 2
        values = [v for t, v in zip(time, signal) if start <= t < start + period]
        return sum(values) / len(values)

    before = fall_at(last) - nearest(falls1, fall_at(last) - timing["delay"], tolerance)
    after = fall_at(measured) - nearest(falls1, fall_at(measured) - timing["delay"], tolerance)
    control_step = cycle_mean(control, measured) - cycle_mean(control, last)
    if abs(control_step) < 0.2 * VC_STEP:
        raise NoiseError(f"the vc step moved gctl - gmid by {control_step * 1e3:.2f} mV only")
    return {"cpu": cpu, "offsets": offsets, "gamma": gamma, "check_gamma": check_gamma, "slow": slow_at,
            "asymmetry": asymmetry, "drift_fs": drift * 1e15,
            "kd_cell": (after - before) / VC_STEP, "kd_control": (after - before) / control_step}


def noise_points(points, output, probe, prefix, extra=()):
    """Control lines: for each point an op, the held output, and one .noise written to a file.

    A point is (name, alter lines) or (name, alter lines, output, probe), the output a node pair ("0" for
    ground). extra holds (label, expression) pairs echoed at each operating point as NAME_LABEL.
    """
    lines = ["set sqrnoise", "set wr_singlescale", "set wr_vecnames"]
    for point in points:
        name, alters = point[:2]
        node, source = (point[2], point[3]) if len(point) == 4 else (output, probe)
        if node[1] == "0":
            probe_node, held = f"v({node[0]})", f"v({node[0]})"
        else:
            probe_node, held = f"v({node[0]},{node[1]})", f"v({node[0]}) - v({node[1]})"
        lines += alters
        lines += ["op", f"let held = {held}", f'echo "{name}_held = $&held"']
        for label, expression in extra:
            lines += [f"let {label} = {expression}", f'echo "{name}_{label} = $&{label}"']
        lines += [f"noise {probe_node} {source} dec {POINTS_PER_DECADE} {BAND_LOW:g} {BAND_HIGH:g}",
                  "setplot previous",
                  f"wrdata {prefix}_{name}.data onoise_spectrum inoise_spectrum",
                  f"noise {probe_node} {source} lin 1 {DETAIL_FREQUENCY:g} {DETAIL_FREQUENCY:g} 1",
                  f"print all > {prefix}_{name}.detail"]
    return "\n".join(lines)


def point_spectrum(workdir, prefix, name):
    check_detail(os.path.join(workdir, f"{prefix}_{name}.detail"))
    return read_spectrum(os.path.join(workdir, f"{prefix}_{name}.data"))


def check_detail(path):
    """Every device's contribution at DETAIL_FREQUENCY must be a finite, non-negative number."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}")
    contributions = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("onoise_") and name != "onoise_spectrum":
            try:
                contributions[name[7:]] = float(value)
            except ValueError:
                raise NoiseError(f"{path}: {line.strip()}")
    if len(contributions) < 3:
        raise NoiseError(f"{path}: no device contributions")
    bad = [name for name, value in contributions.items() if not math.isfinite(value) or value < 0]
    if bad:
        raise NoiseError(f"{path}: negative or nan noise from {', '.join(bad[:5])}")
    return sorted(contributions.items(), key=lambda item: -item[1])[:8]


def cell_noise(told, timing):
    """S_i of tap 2's differential node and the follower noise, at held inputs across the switching cycle.

    Each point is heard twice: as built, and with vbn shunted to ground, so that the second holds the cell's own
    noise only and the difference is the noise that every cell on vbn shares.
    """
    swing = timing["swing"]
    differentials = [0.0, 0.005, 0.01, 0.02, 0.04, 0.08, swing]
    control_lines = []
    for prefix in ("p", "q"):
        points = [(f"{prefix}{index}", [f"alter vinp dc = {timing['cm'] + differential / 2:.6f}",
                                        f"alter vinn dc = {timing['cm'] - differential / 2:.6f}"])
                  for index, differential in enumerate(differentials)]
        if prefix == "q":
            control_lines.append(f"alter cquiet = {QUIET_CAP:g}")
        control_lines.append(noise_points(points, ("outp", "outn"), "iz", "cell",
                                          [("slow", "v(xdut.prep) - v(xdut.pren)")]))
        control_lines += [
            f"alter vinp dc = {timing['cm']:.6f}", f"alter vinn dc = {timing['cm']:.6f}", "op",
            f"noise v(xdut.gctl,xdut.gmid) iz dec {POINTS_PER_DECADE} {BAND_LOW:g} {BAND_HIGH:g}",
            "setplot previous", f"wrdata cell_control_{prefix}.data onoise_spectrum inoise_spectrum"]
    high, low = control_levels(told)
    fields = {"HEADER": told["header"], "NETLIST": told["netlist"], "VCP": f"{high:.6f}", "VCN": f"{low:.6f}",
              "VIN_CM": f"{timing['cm']:.6f}", "OPTIONS": DC_OPTIONS, "POINTS": "\n".join(control_lines)}
    fields |= band_fields(told)
    output, cpu = run_deck(told["dir"], "cell_noise", fill("noise_cell.sp", fields), "noise_cell_done")
    result = {"cpu": cpu}
    for prefix, key in (("p", "spectra"), ("q", "quiet")):
        spectra = []
        for index, differential in enumerate(differentials):
            frequency, voltage, current = point_spectrum(told["dir"], "cell", f"{prefix}{index}")
            spectra.append({"input": differential, "held": echoed(output, f"{prefix}{index}_held"),
                            "slow": echoed(output, f"{prefix}{index}_slow"),
                            "frequency": frequency, "voltage": voltage, "current": current})
        if abs(spectra[0]["held"]) > 0.02:
            raise NoiseError(f"the balanced cell holds {spectra[0]['held'] * 1e3:.1f} mV at its output")
        result[key] = spectra
        frequency, control_voltage, _ = read_spectrum(os.path.join(told["dir"], f"cell_control_{prefix}.data"))
        result[f"control_{key}"] = (frequency, control_voltage)
    for built, quiet in zip(result["spectra"], result["quiet"]):
        if abs(built["held"] - quiet["held"]) > 1e-4:
            raise NoiseError("the shunt on vbn moved the cell's operating point")
    return result


def shared_share(total, own, name):
    """The part of total that own lacks, both rms; own above total by more than 1 % means the split failed."""
    if own > 1.01 * total:
        raise NoiseError(f"{name}: {own:.4g} without the bias noise against {total:.4g} with it")
    return math.sqrt(max(total * total - own * own, 0.0))


def modulated_jitter(kicks, spectra):
    """ISF jitter with the noise density following the slow pair's state through the cycle.

    Each held point's colored density is first reduced to the white density that gives the same jitter through
    the whole sensitivity. The kick times then take that density from the held point whose slow pair input matches
    theirs, so a source is counted only while the devices that carry it are switching.
    """
    offsets, gamma = kicks["offsets"], kicks["gamma"]
    weights = kick_weights(offsets)
    weight = sum(g * g * w for g, w in zip(gamma, weights))
    table = sorted((abs(point["slow"]),
                    2 * isf_jitter(offsets, gamma, point["frequency"], point["current"]) ** 2 / weight)
                   for point in spectra)
    levels, densities = [level for level, _ in table], [density for _, density in table]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise NoiseError("the held points do not spread the slow pair's input")
    variance = sum(g * g * w * interpolate(levels, densities, abs(x))
                   for g, w, x in zip(gamma, weights, kicks["slow"])) / 2
    return math.sqrt(variance)


def cell_figures(told):
    """The cell's own jitter and the share of it that comes from vbn, common to every cell of the line."""
    timing = cell_timing(told)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        kicks = pool.submit(cell_sensitivity, told, timing)
        noise = pool.submit(cell_noise, told, timing)
    kicks, noise = kicks.result(), noise.result()
    balanced = noise["spectra"][0]
    sigma_v = math.sqrt(integrate(balanced["frequency"], balanced["voltage"], BAND_LOW, BAND_HIGH))
    simple = slew_jitter(sigma_v, timing["slew"])
    by_point = [isf_jitter(kicks["offsets"], kicks["gamma"], point["frequency"], point["current"])
                for point in noise["spectra"]]
    modulated = modulated_jitter(kicks, noise["spectra"])
    modulated_own = modulated_jitter(kicks, noise["quiet"])
    sigma_control = math.sqrt(integrate(*noise["control_spectra"], BAND_LOW, BAND_HIGH))
    sigma_control_own = math.sqrt(integrate(*noise["control_quiet"], BAND_LOW, BAND_HIGH))
    control = abs(kicks["kd_control"]) * sigma_control
    control_own = abs(kicks["kd_control"]) * sigma_control_own

    # vbn noise reaches the cell through its tails and its followers at once, so the two shares add in amplitude
    own = math.hypot(modulated_own, control_own)
    bias = (shared_share(modulated, modulated_own, "cell noise")
            + shared_share(control, control_own, "follower noise"))
    return {
        "cell_jitter_fs": math.hypot(own, bias) * 1e15,
        "cell_own_fs": own * 1e15,
        "bias_jitter_fs": bias * 1e15,
        "cell_isf_modulated_fs": modulated * 1e15,
        "cell_isf_fs": max(by_point) * 1e15,
        "cell_isf_switched_fs": by_point[-1] * 1e15,
        "cell_slew_fs": simple * 1e15,
        "cell_control_fs": control * 1e15,
        "cell_sigma_v_mv": sigma_v * 1e3,
        "cell_slew_v_per_ns": abs(timing["slew"]) * 1e-9,
        "cell_delay_ps": timing["delay"] * 1e12,
        "cell_gamma_peak_s_per_c": max(kicks["gamma"]),
        "cell_isf_asymmetry": kicks["asymmetry"],
        "cell_drift_fs": kicks["drift_fs"],
        "cell_kd_ps_per_v": kicks["kd_cell"] * 1e12,
        "cell_control_mv": sigma_control * 1e3,
        "cell_si_balanced_a2hz": balanced["current"][0],
        "cpu_cell_s": timing["cpu"] + kicks["cpu"] + noise["cpu"],
    }, {"timing": timing, "kicks": kicks}


# ============================================================================
# Receiver
# ============================================================================

def rx_noise(told):
    """The held receiver's run, which needs nothing from the running line."""
    high, low = control_levels(told)
    fields = {"HEADER": told["header"], "NETLIST": told["netlist"], "VCP": f"{high:.6f}", "VCN": f"{low:.6f}",
              "OPTIONS": DC_OPTIONS, "POINTS": noise_points([("bal", [])], ("rxp", "rxn"), "iz", "rx")}
    fields |= band_fields(told)
    return run_deck(told["dir"], "rx_noise", fill("noise_rx.sp", fields), "noise_rx_done")


def rx_figures(told, timing, cell_jitter, run=None):
    """Receiver output noise at its balance point over the slew of its output; the lead cell is a delay cell.

    run holds rx_noise's output and CPU where it has been run already.
    """
    output, cpu = run or rx_noise(told)
    if abs(echoed(output, "bal_held")) > 0.01:
        raise NoiseError("the receiver output is not balanced at its balance point")
    frequency, voltage, _ = point_spectrum(told["dir"], "rx", "bal")
    sigma_v = math.sqrt(integrate(frequency, voltage, BAND_LOW, BAND_HIGH))
    alone = slew_jitter(sigma_v, timing["rx_slew"])
    return {"rx_jitter_fs": math.hypot(alone, cell_jitter) * 1e15, "rx_alone_fs": alone * 1e15,
            "rx_sigma_v_mv": sigma_v * 1e3, "rx_slew_v_per_ns": abs(timing["rx_slew"]) * 1e-9,
            "rx_balance_mv": echoed(output, "rx_balance_v") * 1e3, "cpu_rx_s": cpu}


# ============================================================================
# PFD and pump
# ============================================================================

def pump_noise(told):
    """Differential current noise into the loop capacitors with both sinks held on and held off, and I_CP,
    at the operating point's trim code and vc."""
    vdd_lo = told["vdd_lo"]
    points = [("on", [f"alter vup dc = {vdd_lo}", f"alter vdn dc = {vdd_lo}"]),
              ("off", ["alter vup dc = 0", "alter vdn dc = 0"])]
    fields = {"HEADER": told["header"], "NETLIST": told["netlist"], "VDD_LO": vdd_lo, "OPTIONS": DC_OPTIONS,
              "VC_HALF": f"{told['vc'] / 2:.6f}", "POINTS": noise_points(points, ("vcn", "vcp"), "iz", "cp")}
    fields |= {f"TRIM{bit}": vdd_lo if told["trim"] >> bit & 1 else "0" for bit in range(4)}
    output, cpu = run_deck(told["dir"], "cp_noise", fill("noise_cp.sp", fields), "noise_cp_done")
    current = echoed(output, "icp_a")
    if not 100e-6 < current < 2e-3:
        raise NoiseError(f"pump current {current * 1e6:.1f} uA")
    result = {"cpu": cpu, "icp": current}
    for name, _ in points:
        if abs(echoed(output, f"{name}_held") + told["vc"]) > 1e-3:
            raise NoiseError(f"the held pump sits at vc = {-echoed(output, f'{name}_held'):.4f} V")
        frequency, _, density = point_spectrum(told["dir"], "cp", name)
        result["frequency"], result[name] = frequency, density
    return result


def pwl_kicks(kicks, width):
    corners = ["0 0"]
    for centre, charge in kicks:
        peak = 2 * charge / width
        corners.append(f"{centre - width / 2:.6e} 0 {centre:.6e} {peak:.6e} {centre + width / 2:.6e} 0")
    return " ".join(corners)


def detector_run(told, name, kicks, input_kicks, stop):
    """Receivers, converters and the PFD at zero phase, with charge kicks (centre, charge) out of dn and onto rxp."""
    period = 1 / told["fref"]
    fields = {"HEADER": told["header"], "NETLIST": told["netlist"], "ROOT": ROOT, "FREF": repr(told["fref"]),
              "KICK_PWL": pwl_kicks(kicks, DETECTOR_KICK_WIDTH), "IN_KICK_PWL": pwl_kicks(input_kicks, KICK_WIDTH),
              "TSTEP": f"{period / 200:.6e}", "TSTOP": f"{stop:.6e}", "DATA": f"{name}.data"}
    _, cpu = run_deck(told["dir"], name, fill("noise_pfd_tran.sp", fields), "noise_pfd_tran_done")
    return read_columns(os.path.join(told["dir"], f"{name}.data"), "time"), cpu


def shifts(edges, planned, reference_cycles, charge, period, tolerance):
    """Edge shift per unit charge of each planned (cycle, edge estimate), against unkicked reference cycles.

    The cycle before each reference cycle must be unkicked too, and the two must be a period apart, so that a
    line still settling is not read as a kick's effect.
    """
    (first, first_estimate), (last, last_estimate) = reference_cycles
    before, after = nearest(edges, first_estimate, tolerance), nearest(edges, last_estimate, tolerance)
    for edge, estimate in ((before, first_estimate), (after, last_estimate)):
        settle = edge - nearest(edges, estimate - period, tolerance) - period
        if abs(settle) > SETTLED:
            raise NoiseError(f"an unkicked edge at {edge * 1e9:.3f} ns is {settle * 1e15:.0f} fs off the period")
    gamma = []
    for cycle, estimate in planned:
        reference = before + (after - before) * (cycle - first) / (last - first)
        gamma.append((nearest(edges, estimate, tolerance) - reference) / charge)
    drift = abs(after - before - (last - first) * period)
    if max(abs(g) for g in gamma) * abs(charge) < 20 * drift / (last - first):
        raise NoiseError("an edge drifts as much as the kicks move it")
    return gamma


def detector_figures(told):
    """Converter and PFD edge jitter, and the charge noise of the pump per comparison."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        return detector_runs(told, pool)


def detector_runs(told, pool):
    """detector_figures with the held runs in pool, beside the running detector."""
    period = 1 / told["fref"]
    half = float(told["vdd_lo"]) / 2

    # the held output stage and the pump need nothing from the running detector
    fields = {"HEADER": told["header"], "NETLIST": told["netlist"], "OPTIONS": DC_OPTIONS,
              "POINTS": noise_points([("low", [])], ("dn", "0"), "iz", "pfd")}
    pfd_job = pool.submit(run_shared, told["dir"], "pfd_noise", fill("noise_pfd.sp", fields), "noise_pfd_done",
                          ("pfd_low.data", "pfd_low.detail"))
    pump_job = pool.submit(pump_noise, told)

    columns, cpu = detector_run(told, "pfd_free", [], [], DETECTOR_FREE_CYCLES * period)
    time = columns["time"]

    def crossings_of(data, name, rising):
        return refined_crossings(data["time"], data[name], half, rising, 0.1 * half)

    dn_rises, up_rises = crossings_of(columns, "v(dn)", True), crossings_of(columns, "v(up)", True)
    dn_falls, up_falls = crossings_of(columns, "v(dn)", False), crossings_of(columns, "v(up)", False)
    c0_rises = crossings_of(columns, "v(c0)", True)
    rx_rises = edges_file.crossings(time, [p - n for p, n in zip(columns["v(rxp)"], columns["v(rxn)"])])
    if len(dn_rises) < 3 or len(up_rises) < 3 or len(c0_rises) < 3 or len(rx_rises) < 3:
        raise NoiseError("the detector run gave too few up, dn, converter or receiver edges")
    last_rise = max(dn_rises[-1], up_rises[-1])
    first_fall = min(edge for edge in dn_falls + up_falls if edge > last_rise)
    overlap = first_fall - last_rise
    if not 20e-12 < overlap < 0.5 * period:
        raise NoiseError(f"up and dn overlap {overlap * 1e12:.1f} ps")
    c0_slew = crossing_slope(time, columns["v(c0)"], c0_rises[-1])
    window = [index for index, t in enumerate(time) if t > time[-1] - period]
    rx_levels = [columns["v(rxp)"][index] for index in window]
    rx_cm = (max(rx_levels) + min(rx_levels)) / 2
    c2c_delay = c0_rises[-1] - nearest(rx_rises, c0_rises[-1] - 100e-12, 100e-12)

    # converter held at its crossing bias point, beside the kicked run
    fields = {"HEADER": told["header"], "NETLIST": told["netlist"], "IN_CM": f"{rx_cm:.6f}",
              "OPTIONS": DC_OPTIONS, "POINTS": noise_points([("mid", [])], ("c0", "0"), "iz", "c2c")}
    c2c_job = pool.submit(run_deck, told["dir"], "c2c_noise", fill("noise_c2c.sp", fields), "noise_c2c_done")

    # kicks before the dn edges, then before the converter edges, one a cycle between unkicked cycles
    # cycle c holds the converter edge at c00 + c T and the dn edge it causes at dn0 + c T
    c00 = c0_rises[-1] - (len(c0_rises) - 1) * period
    dn0 = dn_rises[-1] - math.floor((dn_rises[-1] - c00) / period) * period
    first = DETECTOR_WARM_CYCLES
    # dn idles weakly held between its pulses, so its kicks reach back to the end of the last pulse
    dn_low = dn_rises[-1] - max(edge for edge in dn_falls if edge < dn_rises[-1])
    coarse = (dn_low - DETECTOR_KICK_SPAN) / DETECTOR_KICKS
    dn_offsets = [-dn_low + (k + 0.5) * coarse for k in range(DETECTOR_KICKS)]
    dn_offsets += [-DETECTOR_KICK_SPAN + (k + 0.5) * DETECTOR_KICK_SPAN / DETECTOR_KICKS
                   for k in range(DETECTOR_KICKS)]
    dn_cycles = [first + k for k in range(len(dn_offsets))]
    middle = dn_cycles[-1] + 2
    span = c2c_delay + INPUT_KICK_LEAD
    in_offsets = [-span + (k + 0.5) * span / INPUT_KICKS for k in range(INPUT_KICKS)]
    in_cycles = [middle + 1 + k for k in range(INPUT_KICKS)]
    last = in_cycles[-1] + 2
    kicks = [(dn0 + cycle * period + offset, DETECTOR_KICK_CHARGE) for cycle, offset in zip(dn_cycles, dn_offsets)]
    input_kicks = [(c00 + cycle * period + offset, INPUT_KICK_CHARGE) for cycle, offset in zip(in_cycles, in_offsets)]
    kicked, kick_cpu = detector_run(told, "pfd_kick", kicks, input_kicks, c00 + (last + 0.5) * period)
    dn_gamma = shifts(crossings_of(kicked, "v(dn)", True), [(c, dn0 + c * period) for c in dn_cycles],
                      ((first - 1, dn0 + (first - 1) * period), (middle, dn0 + middle * period)),
                      DETECTOR_KICK_CHARGE, period, 30e-12)
    in_gamma = shifts(crossings_of(kicked, "v(c0)", True), [(c, c00 + c * period) for c in in_cycles],
                      ((middle, c00 + middle * period), (last, c00 + last * period)),
                      INPUT_KICK_CHARGE, period, 30e-12)

    # converter at its crossing bias point
    output, c2c_cpu = c2c_job.result()
    if abs(echoed(output, "mid_held") - half) > 0.02:
        raise NoiseError("the converter output is not at half the supply at its crossing point")
    frequency, voltage, current = point_spectrum(told["dir"], "c2c", "mid")
    c2c_sigma = math.sqrt(integrate(frequency, voltage, BAND_LOW, BAND_HIGH))
    c2c_static = slew_jitter(c2c_sigma, c0_slew)
    c2c_jitter = isf_jitter(in_offsets, in_gamma, frequency, current)

    # detector output stage
    output, pfd_cpu = pfd_job.result()
    if echoed(output, "low_held") > 0.1 * half:
        raise NoiseError("dn is not low in the held detector")
    frequency, _, current = point_spectrum(told["dir"], "pfd", "low")
    pfd_jitter = isf_jitter(dn_offsets, dn_gamma, frequency, current)

    # pump
    pump = pump_job.result()
    charge = charge_noise(pump["frequency"], pump["on"], pump["off"], overlap, period)
    pump_jitter = charge / pump["icp"]
    return {
        "pfdcp_jitter_fs": math.hypot(pump_jitter, pfd_jitter) * 1e15,
        "pump_jitter_fs": pump_jitter * 1e15,
        "pump_charge_fc": charge * 1e15,
        "pump_icp_ua": pump["icp"] * 1e6,
        "pump_overlap_ps": overlap * 1e12,
        "pfd_jitter_fs": pfd_jitter * 1e15,
        "pfd_gamma_peak_s_per_c": max(dn_gamma),
        "c2c_jitter_fs": c2c_jitter * 1e15,
        "c2c_static_fs": c2c_static * 1e15,
        "c2c_gamma_peak_s_per_c": max(abs(g) for g in in_gamma),
        "c2c_delay_ps": c2c_delay * 1e12,
        "c2c_sigma_v_mv": c2c_sigma * 1e3,
        "c2c_slew_v_per_ns": abs(c0_slew) * 1e-9,
        "cpu_detector_s": cpu + kick_cpu + c2c_cpu + pfd_cpu + pump["cpu"],
    }, {"dn_offsets": dn_offsets, "dn_gamma": dn_gamma, "input_offsets": in_offsets, "input_gamma": in_gamma}


# ============================================================================
# Combiner and output buffer
# ============================================================================

COMB_STAGES = [
    ("and", "v(xcomb.and0p)", "v(xcomb.and0n)"),
    ("or01", "v(xcomb.or01n)", "v(xcomb.or01p)"),
    ("or03", "v(combp)", "v(combn)"),
    ("outbuf", "v(outp)", "v(outn)"),
]


def comb_figures(told):
    """Each stage on the combiner's path: its own output noise over the slew of its output in the running line.

    The stages are independent, so their jitters add in power.
    """
    period = 1 / told["fref"]
    high, low = control_levels(told)
    vectors = " ".join([name for _, p, n in COMB_STAGES for name in (p, n)] + ["v(tap0p)"])
    fields = {"HEADER": told["header"], "NETLIST": told["netlist"], "ROOT": ROOT, "FREF": repr(told["fref"]),
              "VCP_PWL": f"0 {high:.6f}", "VCN_PWL": f"0 {low:.6f}", "SAVE": vectors,
              "TSTEP": f"{period / 200:.6e}",
              "TSTOP": f"{COMB_CYCLES * period:.6e}", "DATA": "comb_line.data"}
    fields |= {f"{name}_PWL": f"0 {value}" for name, value in band_fields(told).items()}
    _, line_cpu = run_tran(told["dir"], "comb_line", "noise_line.sp", fields, "noise_line_done")
    columns = read_columns(os.path.join(told["dir"], "comb_line.data"), "time")
    time = columns["time"]
    window = [index for index, t in enumerate(time) if t >= time[-1] - period]
    tap = [columns["v(tap0p)"][index] for index in window]

    slews = {}
    for name, positive, negative in COMB_STAGES:
        signal = [p - n for p, n in zip(columns[positive], columns[negative])]
        found = [edge for rising in (True, False)
                 for edge in refined_crossings(time, signal, 0.0, rising, 0.05) if edge >= time[window[0]]]
        if len(found) < 2:
            raise NoiseError(f"the {name} stage has {len(found)} edges in the last cycle")
        slews[name] = sum(abs(crossing_slope(time, signal, edge)) for edge in found) / len(found)

    # The held combiner and the stage copies are two decks, because the copies' .noise runs cost twice as much
    # with the held combiner's devices in the matrix.
    fields = {"HEADER": told["header"], "NETLIST": told["netlist"], "OPTIONS": COMB_OPTIONS,
              "TAP_HIGH": f"{max(tap):.6f}", "TAP_LOW": f"{min(tap):.6f}"}
    output, hold_cpu = run_deck(told["dir"], "comb_hold", fill("noise_comb_hold.sp", fields),
                                "noise_comb_hold_done")
    levels = {node.upper(): f"{echoed(output, f'level_{node}'):.9f}"
              for node in ("tap0p", "tap0n", "tap1p", "tap1n", "and0p", "and0n", "and1p", "and1n",
                           "or01p", "or01n", "or23p", "or23n", "combp", "combn")}
    points = [(f"s{k + 1}", [], (f"s{k + 1}p", f"s{k + 1}n"), f"iz{k + 1}") for k in range(len(COMB_STAGES))]
    fields = {"HEADER": told["header"], "NETLIST": told["netlist"], "OPTIONS": COMB_OPTIONS,
              "POINTS": noise_points(points, None, None, "comb")} | levels
    output, cpu = run_deck(told["dir"], "comb_noise", fill("noise_comb.sp", fields), "noise_comb_done")
    result, total = {}, 0.0
    for index, (name, _, _) in enumerate(COMB_STAGES):
        if abs(echoed(output, f"s{index + 1}_held")) > 0.02:
            raise NoiseError(f"the {name} copy is not held at its crossing")
        frequency, voltage, _ = point_spectrum(told["dir"], "comb", f"s{index + 1}")
        sigma = math.sqrt(integrate(frequency, voltage, BAND_LOW, BAND_HIGH))
        jitter = slew_jitter(sigma, slews[name])
        total += jitter ** 2
        result[f"out_{name}_fs"] = jitter * 1e15
        result[f"out_{name}_slew_v_per_ns"] = slews[name] * 1e-9
        result[f"out_{name}_sigma_v_mv"] = sigma * 1e3
    result["out_jitter_fs"] = math.sqrt(total) * 1e15
    result["cpu_out_s"] = line_cpu + hold_cpu + cpu
    return result


# ============================================================================
# Entry points
# ============================================================================

PARTS = ("cell", "rx", "out", "detector")
FIGURES = ("cell_jitter_fs", "cell_own_fs", "bias_jitter_fs", "rx_jitter_fs", "rx_alone_fs", "out_jitter_fs",
           "c2c_jitter_fs", "pfdcp_jitter_fs")


def environment(corner_env):
    try:
        return {"vdd": corner_env["SIGNOFF_VDD"], "vdd_lo": corner_env["SIGNOFF_VDD_LO"],
                "corner": corner_env["SIGNOFF_CORNER"], "temp": corner_env.get("SIGNOFF_TEMP", "")}
    except KeyError as missing:
        raise NoiseError(f"{missing.args[0]} is not set: run this under signoff")


def operating_point(fref=FREF, band=BAND, vc=VC, trim=TRIM):
    """Reference, band, vc and trim code at which the sources are heard; raises on one the line can't take."""
    if not 500e6 <= fref <= 1.5e9:
        raise NoiseError(f"reference {fref:g} Hz outside 500 MHz to 1.5 GHz")
    if int(band) != band or not 0 <= band <= 7:
        raise NoiseError(f"band {band} is not a code 0 to 7")
    if int(trim) != trim or not 0 <= trim <= 15:
        raise NoiseError(f"trim {trim} is not a code 0 to 15")
    if not abs(vc) <= 0.4:
        raise NoiseError(f"vc {vc} V outside -0.4 to +0.4 V")
    return {"fref": float(fref), "band": int(band), "vc": float(vc), "trim": int(trim)}


def measure(workdir, header, netlist, corner_env, parts=PARTS, point=None):
    """Every figure of the named parts at one operating point, in fs rms per edge, with the detail of each in a
    JSON file in workdir."""
    told = environment(corner_env) | {"dir": workdir, "header": header, "netlist": netlist}
    told |= point or operating_point()
    figures, detail = {}, {}

    # the parts' runs side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        cell = pool.submit(cell_figures, told) if "cell" in parts or "rx" in parts else None
        rx = pool.submit(rx_noise, told) if "rx" in parts else None
        out = pool.submit(comb_figures, told) if "out" in parts else None
        detector = pool.submit(detector_figures, told) if "detector" in parts else None
    if cell:
        found, detail["cell"] = cell.result()
        figures |= found
    if rx:
        figures |= rx_figures(told, detail["cell"]["timing"], figures["cell_jitter_fs"] * 1e-15, rx.result())
    if out:
        figures |= out.result()
    if detector:
        found, detail["detector"] = detector.result()
        figures |= found
    for name, value in figures.items():
        if not math.isfinite(value):
            raise NoiseError(f"{name} = {value}")
    figures["cpu_total_s"] = sum(value for name, value in figures.items() if name.startswith("cpu_"))
    with open(os.path.join(workdir, "noise_sources.json"), "w") as handle:
        json.dump({"corner": told["corner"], "temp": told["temp"], "point": point or operating_point(),
                   "figures": figures, "detail": detail},
                  handle, indent=1)
    return figures


def measure_points(workdir, header, netlist, corner_env, points, workers=2):
    """measure() at each named operating point, side by side, each in its own folder under workdir, with at most
    workers ngspice runs at once.

    Returns the figures by name; a point that fails raises, and the others are left to finish first.
    """
    global SLOTS, SHARED
    if not points:
        raise NoiseError("no operating point to measure")
    SLOTS = Slots(workers)
    SHARED = {}
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(points)) as pool:
        for name, point in points.items():
            folder = os.path.join(workdir, f"noise_{name}")
            os.makedirs(folder, exist_ok=True)
            jobs[name] = pool.submit(measure, folder, header, netlist, dict(corner_env), PARTS, point)
        concurrent.futures.wait(jobs.values())
    return {name: job.result() for name, job in jobs.items()}


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"noise: {missing.args[0]} is not set: run this under signoff", file=sys.stderr)
        return 1
    parts = tuple(sys.argv[1:]) or PARTS
    unknown = [part for part in parts if part not in PARTS]
    if unknown:
        print(f"noise: unknown part {' '.join(unknown)}; the parts are {' '.join(PARTS)}", file=sys.stderr)
        return 1
    try:
        figures = measure(workdir, header, netlist, os.environ, parts)
    except (NoiseError, edges_file.MeasureError) as problem:
        print(f"noise: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
