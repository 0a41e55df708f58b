#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fit.py : model fit at the corner, run around ctrl
# ---------------------------------------------------------------------------
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cores  # noqa: E402
import measure  # noqa: E402

# ===========================================================================
# Settings
# ===========================================================================

BANDS          = 8
VC_POINTS      = (-0.4, -0.2, 0.0, 0.2, 0.4)
LINE_FREF      = 750e6
SLOT_CYCLES    = 3
SWITCH_AFTER   = 2.5e-9       # controls move on this long after the measured edge
LINE_RUNS      = 2            # bands split over this many ngspice runs

# At most 10 ps a step: the line bench's trap stalled at longer steps once
# the real combiner loaded the taps.
STEP_MAX       = 10e-12

VCM            = 1.2          # the pump model's common mode, V
TRIM_CODES     = (0, 8, 15)
RAIL_SHARE     = 0.9          # the rail: the sink's current down to this share of its value at vc = 0

# The sampler's aperture offset, as the samp bench gives it (the lead that rising
# data needs on the tap 0 edge). The model bench passes the offset that the
# sampler's deck measures at the corner; the step bench, whose loop never
# searches, keeps this nominal value.
SAMPLER_OFFSET_PS = 3.0

REFERENCES_MHZ = tuple(750.0 + 31.25 * k for k in range(9))
# Each one is 100 us of the locked model. The range's middle gave the least
# rj at every corner (model bench, 0.2 % under the ends), so the ends serve.
JITTER_MHZ     = REFERENCES_MHZ[::8]
EDGE_MARGINS   = (0.02, 0.05)
LOCK_WAIT_US   = 20.0
# Independent decks run side by side, each in its own folder under the run folder, at most this many and more
# than one only while a core is free (cores.py). The same cap holds the noise stage's ngspice runs and the
# model's vvp runs.
WORKERS        = max(1, min(6, int(os.environ.get("LEODLL_FIT_WORKERS", "6"))))
PARALLEL       = WORKERS

# phase-step terms, at the step's own reference, band and vc
MEMORY_STEP    = 20e-12       # low phase lengthened by this before one edge
MEMORY_EDGE    = 5            # the lengthened edge; the two before it are the baseline
DETECTOR_PHASE = 4e-12        # feedback phase either side of zero
DETECTOR_WARM  = 8            # cycles in phase while the converters' coupling settles
DETECTOR_PAIRS = 3
DETECTOR_STEP  = 5e-12
DETECTOR_FREF  = 1e9          # the model bench's detector runs, at vc = 0 and each end of the trim
DETECTOR_TRIMS = (0, 15)
# Aim of the trim for I_CP K_d / C_f, as rtl/ctrl.sv's trim table aims. The
# detector gives G = 0.86 to 1.15 times I_CP for a phase error, so the loop gain
# G I_CP K_d / C_f sits near 0.063, the middle of 0.04 to 0.1.
TRIM_AIM       = 0.058
# Solver settings of the held runs at the step's reference, tried in turn: the line's DC point at tt, band 1 and
# vc = +0.03 V failed with KLU alone and converged with the 1 Tohm shunts.
# KLU's gmin stepping stalls at some corners on nodes with almost no DC path; the default solver comes last
HELD_OPTIONS   = ("klu rshunt=1e12", "klu rshunt=1e12 gmin=1e-11", "klu", "rshunt=1e12")
STEP_SLOT_CYCLES = 4          # at 1 GHz the same 1.5 ns of settling as 3 cycles at 750 MHz
STEP_AIM_TRIES = 3
STEP_AIM_TOLERANCE = 3e-12


class FitError(Exception):
    pass


# ===========================================================================
# Runs
# ===========================================================================

def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "corner")}
    except KeyError as missing:
        raise FitError(f"{missing.args[0]} is not set: run this under signoff")


def fill(template_name, fields):
    try:
        return measure.fill_template(os.path.join(ROOT, "benches", template_name), fields)
    except measure.MeasureError as problem:
        raise FitError(str(problem)) from None


def run_batch(workdir, jobs, failed=None):
    """Runs (name, deck text, closing echo) jobs, at most WORKERS at a time and more than one only while a core
    is free (cores.py), each in the folder workdir/name; returns the logs and the CPU seconds by name.

    A run that fails raises, unless a set is passed as failed: its name then goes there and the others go on.
    """
    pending = list(jobs)
    running = {}
    logs, cpu = {}, {}
    try:
        while pending or running:
            # one start a poll, so that the next look at the load counts the deck just started
            if pending and len(running) < WORKERS and cores.may_start(len(running)):
                name, text, marker = pending.pop(0)
                folder = os.path.join(workdir, name)
                os.makedirs(folder, exist_ok=True)
                deck = os.path.join(folder, f"{name}.sp")
                with open(deck, "w") as handle:
                    handle.write(text)
                log = open(os.path.join(folder, f"{name}.log"), "w")
                running[name] = (subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                                  stderr=subprocess.STDOUT), log, marker)
            for name, (process, log, marker) in list(running.items()):
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid == 0:
                    continue
                process.returncode = os.waitstatus_to_exitcode(status)
                log.close()
                del running[name]
                cpu[name] = usage.ru_utime + usage.ru_stime
                output = open(os.path.join(workdir, name, f"{name}.log")).read()
                if process.returncode != 0 or marker not in output:
                    if failed is None:
                        raise FitError(f"{name}: ngspice failed (exit {process.returncode}); see {name}/{name}.log")
                    failed.add(name)
                    continue
                logs[name] = output
            time.sleep(0.5)
    finally:
        # a failed run stops the others rather than leave them running
        for process, log, _ in running.values():
            process.kill()
            process.wait()
            log.close()
    return logs, cpu


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def printed(output, name):
    """A value that a deck echoed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise FitError(f"{name}: printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise FitError(f"{name}: '{found[0]}' is not a number")
    if math.isnan(value):
        raise FitError(f"{name}: nan")
    return value


# ===========================================================================
# Line
# ===========================================================================

def line_points(bands):
    """(band, vc) in sweep order: each band reverses the last one's sweep, so a band change never moves vc."""
    points = []
    for order, band in enumerate(bands):
        sweep = VC_POINTS if order % 2 == 0 else tuple(reversed(VC_POINTS))
        points += [(band, vc) for vc in sweep]
    return points


def line_schedule(count, period, slot_cycles=SLOT_CYCLES, delay=0.2e-9):
    """Measured falling reference edge of each point, the time its controls move on, and the stop time.

    delay is the source's own start, ref_td of benches/refsrc.inc.
    """
    edges = [delay + 0.5 * period + slot_cycles * period * p for p in range(count)]
    switches = [edge + SWITCH_AFTER for edge in edges]
    if SWITCH_AFTER >= slot_cycles * period:
        raise FitError("the slot is shorter than the time a point needs")
    return edges, switches, switches[-1]


def pwl(values, switches, ramp=50e-12):
    """PWL pairs holding values[p] until switches[p], then ramping to values[p + 1]."""
    pairs = [(0.0, values[0])]
    for p in range(1, len(values)):
        pairs += [(switches[p - 1], values[p - 1]), (switches[p - 1] + ramp, values[p])]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pairs)


def line_deck(told, name, points, vdd_lo, fref=LINE_FREF, slot_cycles=SLOT_CYCLES, options="klu"):
    period = 1 / fref
    edges, switches, stop = line_schedule(len(points), period, slot_cycles)
    fields = {
        "HEADER": told["header"], "NETLIST": told["netlist"], "ROOT": ROOT, "SLOT": slot_cycles,
        "FREF": repr(fref), "REFSRC": os.path.join(ROOT, "benches", "refsrc.inc"), "OPTIONS": options,
        "TSTEP": repr(min(period / 50, STEP_MAX)), "TSTOP": repr(stop), "DATA": f"{name}.data",
        "PWL_VCP": pwl([VCM + vc / 2 for _, vc in points], switches),
        "PWL_VCN": pwl([VCM - vc / 2 for _, vc in points], switches),
    }
    for bit in range(3):
        fields[f"PWL_B{bit}"] = pwl([vdd_lo * (band >> bit & 1) for band, _ in points], switches)
    return fill("fit_line.sp", fields), edges, switches


def line_delays(columns, edges, switches, period):
    """Tap 0 to tap 8 delay of each point's measured edge; each tap's crossing is searched from the one before."""
    time_axis = columns["time"]
    taps = [measure.crossings(time_axis, measure.differential(columns, f"v(tap{k}p)", f"v(tap{k}n)"), rising=False)
            for k in range(9)]
    delays = []
    for p, (edge, switch) in enumerate(zip(edges, switches)):
        start = edge - 0.25 * period
        times = []
        for k in range(9):
            later = [t for t in taps[k] if t > start]
            if not later:
                raise FitError(f"line point {p}: no tap {k} edge after {start * 1e9:.3f} ns")
            start = later[0]
            times.append(start)
        steps = [b - a for a, b in zip(times, times[1:])]
        if times[0] > edge + 0.5 * period or times[8] > switch or min(steps) < 40e-12 or max(steps) > 400e-12:
            raise FitError(f"line point {p}: tap edges at {', '.join(f'{t * 1e9:.4f}' for t in times)} ns "
                           "do not belong to the measured edge")
        delays.append(times[8] - times[0])
    return delays


# ===========================================================================
# Pump
# ===========================================================================

def read_sweep(path):
    """Columns of a DC sweep's wrdata file: a header line of names, then one row of numbers a point."""
    try:
        return measure.read_wrdata(path, "v-sweep")
    except measure.MeasureError as problem:
        raise FitError(str(problem))


def sweep(workdir, prefix, code, leg):
    path = os.path.join(workdir, f"{prefix}_c{code}_l{leg}.data")
    columns = read_sweep(path)
    for name in ("i(vmp)", "i(vmn)"):
        if name not in columns:
            raise FitError(f"{path} has no {name}")
    return columns


def leg_current(workdir, prefix, code, leg, node):
    """Leg current against vc, A: the leg's node current less the idle sweep's at the same vc."""
    idle = sweep(workdir, prefix, code, 0)
    on = sweep(workdir, prefix, code, leg)
    idle_at = {round(2 * v, 6): i for v, i in zip(idle["v-sweep"], idle[node])}
    result = {}
    for v, i in zip(on["v-sweep"], on[node]):
        key = round(2 * v, 6)
        if key not in idle_at:
            raise FitError(f"leg {leg} at code {code}: no idle point at vc = {key} V")
        result[key] = i - idle_at[key]
    return result


def rail(currents, direction):
    """|vc| where the current falls to RAIL_SHARE of its value at vc = 0, going in direction (+1 or -1)."""
    reference = currents.get(0.0)
    if not reference or reference <= 0:
        raise FitError("no positive current at vc = 0")
    path = sorted((v for v in currents if v * direction >= 0), key=abs)
    for before, after in zip(path, path[1:]):
        share_before, share_after = currents[before] / reference, currents[after] / reference
        if share_before >= RAIL_SHARE > share_after:
            fraction = (share_before - RAIL_SHARE) / (share_before - share_after)
            return abs(before + fraction * (after - before))
    raise FitError(f"the sink holds {RAIL_SHARE:.0%} of its current out to vc = {direction * abs(path[-1]):+.2f} V")


def pump_figures(workdir, prefix, output):
    figures = {}
    for code in TRIM_CODES:
        up = leg_current(workdir, prefix, code, 1, "i(vmn)")
        dn = leg_current(workdir, prefix, code, 2, "i(vmp)")
        span = [v for v in (-0.4, 0.0, 0.4) if v in up and v in dn]
        if len(span) != 3:
            raise FitError(f"code {code}: the pump sweeps lack vc = -0.4, 0 or +0.4 V")
        icp = (up[0.0] + dn[0.0]) / 2
        spread = max(abs(leg[v] / icp - 1) for leg in (up, dn) for v in span)
        figures[code] = {"icp_ua": icp * 1e6, "spread_pct": spread * 100}
        if code == 8:
            cal = leg_current(workdir, prefix, code, 3, "i(vmn)")
            appr = leg_current(workdir, prefix, code, 4, "i(vmn)")
            if 0.0 not in cal or 0.0 not in appr:
                raise FitError("code 8: the calibration sweeps lack vc = 0")
            figures[code] |= {"ical_ua": cal[0.0] * 1e6, "iappr_ua": appr[0.0] * 1e6}
        if code == 15:
            figures["rail_v"] = min(rail(up, +1), rail(dn, -1))
    for name in ("vcm_v", "preset_min_v", "preset_mid_v", "preset_max_v", "cf_pf"):
        figures[name] = printed(output, name)
    return figures


# ===========================================================================
# Model parameters
# ===========================================================================

def model_plusargs(curves, pump, detector=None):
    """Plusargs of the model, and the names of those taken from this corner's benches.

    detector, where given, holds the detector's terms at trim codes 0 and 15 (detector_terms).
    """
    args = {}
    for band in sorted(curves):
        for point, vc in enumerate(VC_POINTS):
            args[f"line_b{band}_p{point}_ps"] = curves[band][vc] * 1e12
    icp8 = pump[8]["icp_ua"]
    args["cp_icp_trim0_ua"] = pump[0]["icp_ua"]
    args["cp_icp_trim15_ua"] = pump[15]["icp_ua"]
    args["cp_k_cal"] = icp8 / pump[8]["ical_ua"]
    args["cp_appr_gain"] = pump[8]["iappr_ua"] / pump[8]["ical_ua"]
    args["cp_cf_pf"] = pump["cf_pf"]
    args["cp_vmin_v"] = pump["preset_min_v"]
    args["cp_vmid_v"] = pump["preset_mid_v"]
    args["cp_vmax_v"] = pump["preset_max_v"]
    args["cp_sink_floor_v"] = VCM - pump["rail_v"] / 2
    if detector is not None:
        for code in (0, 15):
            args[f"pfd_gain_c{code}"] = detector[code]["pfd_gain"]
            args[f"pfd_offset_c{code}_ps"] = detector[code]["pfd_offset_ps"]
            args[f"pfd_kick_c{code}_ps"] = detector[code]["pfd_kick_ps"]
    fitted = sorted(args)
    args["samp_offset_ps"] = SAMPLER_OFFSET_PS
    return args, fitted


def band_union(curves, offset_ps):
    """Reference periods, s, at the union's two edges: the sampler sees the line against T less its lead."""
    shortest = min(curves[band][VC_POINTS[0]] for band in curves)
    longest = max(curves[band][VC_POINTS[-1]] for band in curves)
    return shortest + offset_ps * 1e-12, longest + offset_ps * 1e-12


def band_gaps(curves, offset_ps):
    """Edges of the ranges of T that no band holds inside the union, as (low, high) periods."""
    spans = sorted((curves[b][VC_POINTS[0]], curves[b][VC_POINTS[-1]]) for b in curves)
    gaps, reach = [], spans[0][1]
    for low, high in spans[1:]:
        if low > reach:
            gaps.append((reach + offset_ps * 1e-12, low + offset_ps * 1e-12))
        reach = max(reach, high)
    return gaps


def held(curves, period, offset_ps):
    """True when some band holds the reference period T between its V_min and V_max delays."""
    seen = period - offset_ps * 1e-12
    return any(curves[b][VC_POINTS[0]] < seen < curves[b][VC_POINTS[-1]] for b in curves)


def edge_references(curves, offset_ps, more_edges=()):
    """References 2 % and 5 % inside and outside each edge of the band union, of any gap in it and of each period
    in more_edges, MHz."""
    low, high = band_union(curves, offset_ps)
    edges = [low, high] + [edge for gap in band_gaps(curves, offset_ps) for edge in gap] + list(more_edges)
    periods = sorted({edge * (1 + sign * margin) for edge in edges for margin in EDGE_MARGINS for sign in (-1, 1)})
    return [1e-6 / period for period in periods]


# ===========================================================================
# Out-of-band truth
# ===========================================================================

# The union's two ends only: band 0 at V_min and band 7 at V_max, each held
# for three slots and measured in the third. At 125 C the line's delay was
# still 2.7 ps short one slot after the start.
UNION_POINTS = ((0, VC_POINTS[0]),) * 3 + ((7, VC_POINTS[-1]),) * 3
UNION_SLOT_CYCLES = 4
UNION_SETTLED_PS = 1.0
UNION_TEMPS = (-40.0, 125.0)
SAMPLER_DECK = os.path.join(ROOT, "benches", "samp.sp")
SAMPLER_RUNS = (("rise", "offset_ps"), ("fall", "offset_fall_ps"))


def corner_temperature(told):
    found = re.findall(r"^\.temp\s+(\S+)\s*$", open(told["header"]).read(), re.M)
    if len(found) != 1:
        raise FitError(f"{told['header']}: {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise FitError(f"{told['header']}: .temp {found[0]} is not a number")


def header_at(told, temp):
    """A copy of the corner's header at temp, in the run folder; returns its path."""
    corner_temperature(told)
    text = re.sub(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", open(told["header"]).read(), flags=re.M)
    path = os.path.abspath(os.path.join(told["dir"], f"header_t{temp:g}.spice"))
    with open(path, "w") as handle:
        handle.write(text)
    return path


def union_deck(told, name, header, vdd_lo):
    """The line bench's circuit walked through UNION_POINTS at LINE_FREF."""
    period = 1 / LINE_FREF
    edges, switches, stop = line_schedule(len(UNION_POINTS), period, UNION_SLOT_CYCLES)
    save = " ".join(f"v(tap{k}{side})" for k in range(9) for side in "pn")
    fields = {"HEADER": header, "NETLIST": told["netlist"], "ROOT": ROOT, "FREF": repr(LINE_FREF),
              "OPTIONS": "klu", "SAVE": save, "TSTEP": repr(min(period / 50, STEP_MAX)), "TSTOP": repr(stop),
              "DATA": f"{name}.data",
              "VCP_PWL": pwl([VCM + vc / 2 for _, vc in UNION_POINTS], switches),
              "VCN_PWL": pwl([VCM - vc / 2 for _, vc in UNION_POINTS], switches)}
    for bit in range(3):
        fields[f"BAND{bit}_PWL"] = pwl([vdd_lo * (band >> bit & 1) for band, _ in UNION_POINTS], switches)
    return fill("noise_line.sp", fields), edges, switches


def union_ends(delays):
    """Band 0's delay at V_min and band 7's at V_max from the delays of UNION_POINTS, each checked settled."""
    if len(delays) != len(UNION_POINTS):
        raise FitError(f"{len(delays)} union delays for {len(UNION_POINTS)} points")
    ends = []
    for before, after in ((1, 2), (4, 5)):
        if abs(delays[after] - delays[before]) > UNION_SETTLED_PS * 1e-12:
            raise FitError(f"union point {after}: the line moved {(delays[after] - delays[before]) * 1e12:.2f} ps "
                           "from the slot before, not settled")
        ends.append(delays[after])
    if not 0 < ends[0] < ends[1]:
        raise FitError(f"union ends {ends[0] * 1e12:.1f} and {ends[1] * 1e12:.1f} ps are not a range")
    return tuple(ends)


def sampler_deck(told, polarity=None):
    """The samp bench's deck at this corner, its includes made absolute; with polarity (0 rising, 1 falling data)
    it runs that polarity's bisection only."""
    lines = open(SAMPLER_DECK).read().split("\n")
    body = "\n".join(lines[1:]).replace(".include benches/", f".include {ROOT}/benches/")
    if ".include benches/" in body or f"{ROOT}/benches/refclk.inc" not in body:
        raise FitError(f"{SAMPLER_DECK}: its reference include is not where the model bench expects it")
    if polarity is not None:
        for name, default in (("pol_first", 0), ("pol_last", 1)):
            line = f".csparam {name} = {default}"
            if body.count(line) != 1:
                raise FitError(f"{SAMPLER_DECK}: no line '{line}' to set the polarity by")
            body = body.replace(line, f".csparam {name} = {polarity}")
    # KLU here only: the samp bench keeps the default solver, and KLU gave the same offset at tt (2.7985 ps rising)
    # for 181 CPU s against 330
    return "\n".join([lines[0], f".include {told['header']}", f".include {told['netlist']}", ".options klu", body])


def truth_jobs(told):
    """Decks of the band union's ends on transistors at -40 C, the corner's temperature and 125 C, and of the
    sampler's offsets, as (jobs, schedules) for run_batch and truth_figures."""
    vdd_lo = float(os.environ.get("SIGNOFF_VDD_LO", "nan"))
    if math.isnan(vdd_lo):
        raise FitError("SIGNOFF_VDD_LO is not set")
    corner_temp = corner_temperature(told)

    # The two polarities' bisections are independent, so each has its own deck.
    jobs = [(f"sampler_{name}", sampler_deck(told, polarity), f"{echo} = ")
            for polarity, (name, echo) in enumerate(SAMPLER_RUNS)]
    schedules = {}
    for temp in sorted(set(UNION_TEMPS) | {corner_temp}):
        name = f"union_t{temp:g}"
        text, edges, switches = union_deck(told, name, header_at(told, temp), vdd_lo)
        jobs.append((name, text, "noise_line_done = 1"))
        schedules[name] = (temp, edges, switches)
    return jobs, {"temp": corner_temp, "unions": schedules}


def truth_figures(told, logs, schedules):
    """The truth from the runs of truth_jobs: {"ends": {temp: (low, high) line delays, s}, "temp": the
    corner's, "offset_ps", "offset_fall_ps"}."""
    truth = {"ends": {}, "temp": schedules["temp"]}
    for name, (temp, edges, switches) in schedules["unions"].items():
        columns = measure.read_wrdata(os.path.join(told["dir"], name, f"{name}.data"))
        truth["ends"][temp] = union_ends(line_delays(columns, edges, switches, 1 / LINE_FREF))
    for name, echo in SAMPLER_RUNS:
        value = printed(logs[f"sampler_{name}"], echo)
        if not -100 < value < 100:
            raise FitError(f"sampler_{name}: {echo} = {value}, the bisection lost the flip point")
        truth[echo] = value
    return truth


def truth_union(truth, temp=None):
    """Reference periods, s, at the transistor union's edges at temp (the corner's by default).

    The deck's offset is the lead that rising data needs at the latch, so the sampler sees the line against
    T less that lead.
    """
    low, high = truth["ends"][truth["temp"] if temp is None else temp]
    return low + truth["offset_ps"] * 1e-12, high + truth["offset_ps"] * 1e-12


# ===========================================================================
# Model around ctrl
# ===========================================================================

RESULT = re.compile(r"^result (.*)$", re.M)


def parse_result(output):
    found = RESULT.findall(output)
    if len(found) != 1:
        raise FitError(f"the model printed {len(found)} result lines")
    values = {}
    for word in found[0].split():
        key, _, value = word.partition("=")
        try:
            values[key] = float(value)
        except ValueError:
            raise FitError(f"result field {word} is not a number")
    for key in ("ref_mhz", "forced_fail", "stopped", "lock_us", "locked", "ever_locked", "band", "trim", "eps", "oob",
                "trim_fail_seen"):
        if key not in values:
            raise FitError(f"the result line has no {key}")
    return values


def model_runs(workdir, args, cases):
    """Compiles the model, ctrl and tb_model, and runs each (ref_mhz, forced_fail) case; returns the results."""
    sources = sorted(os.path.join(ROOT, "model", name) for name in os.listdir(os.path.join(ROOT, "model"))
                     if name.endswith(".sv"))
    sources += sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                      if name.endswith(".sv"))
    binary = os.path.join(workdir, "tb_model.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources + [os.path.join(ROOT, "tb", "tb_model.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FitError(f"iverilog failed: {done.stderr.strip()[:400]}")
    common = [f"+{key}={value:.6g}" for key, value in args.items()]
    with open(os.path.join(workdir, "plusargs.txt"), "w") as handle:
        handle.write("\n".join(common) + "\n")
    pending, running, results = list(cases), {}, []
    while pending or running:
        if pending and len(running) < PARALLEL and cores.may_start(len(running)):
            ref_mhz, forced = pending.pop(0)
            command = ["vvp", "-n", binary] + common + [f"+ref_mhz={ref_mhz:.6f}", f"+forced_fail={forced}",
                                                        f"+limit_us={LOCK_WAIT_US}"]
            running[(ref_mhz, forced)] = subprocess.Popen(command, cwd=workdir, stdout=subprocess.PIPE,
                                                          stderr=subprocess.STDOUT, text=True)
        for case, process in list(running.items()):
            if process.poll() is None:
                continue
            output = process.stdout.read()
            with open(os.path.join(workdir, f"model_{case[0]:.3f}_{case[1]}.log"), "w") as handle:
                handle.write(output)
            if process.returncode != 0:
                raise FitError(f"vvp failed at {case[0]:.3f} MHz (exit {process.returncode})")
            results.append(parse_result(output))
            del running[case]
        time.sleep(0.05)
    return sorted(results, key=lambda result: (result["ref_mhz"], result["forced_fail"]))


def loop_figures(results, union, inside=None):
    """lock_us, eps_min, eps_max, bw_mhz and oob_errors from the model's runs; raises where a run can't give them.

    union holds the reference periods, s, at the edges of the transistor band union: a reference between them
    must lock unflagged, and one outside must be flagged without ever locking. inside, where given, decides
    instead which reference periods must lock.
    """
    low, high = union
    if not 0 < low < high:
        raise FitError(f"band union {low * 1e12:.1f} to {high * 1e12:.1f} ps is not a range")
    in_band = [r for r in results if any(abs(r["ref_mhz"] - f) < 1e-6 for f in REFERENCES_MHZ)]
    if len(in_band) != len(REFERENCES_MHZ) + 1 or sum(int(r["forced_fail"]) for r in in_band) != 1:
        raise FitError(f"{len(in_band)} runs across 750 MHz to 1 GHz, not one a reference and one forced retry")
    for r in in_band:
        where = f"{r['ref_mhz']:.2f} MHz{' with a forced retry' if r['forced_fail'] else ''}"
        if r["stopped"]:
            raise FitError(f"{where}: a model assertion stopped the run")
        if r["lock_us"] < 0 or not r["locked"]:
            raise FitError(f"{where}: no lock within {LOCK_WAIT_US} us")
        if r["forced_fail"] and not r["trim_fail_seen"]:
            raise FitError(f"{where}: the forced trim failure did not happen")
    errors = 0
    for r in results:
        period = 1e-6 / r["ref_mhz"]
        expected = inside(period) if inside else low < period < high
        wrong = (r["oob"] != 0) if expected else (r["oob"] == 0 or r["ever_locked"] != 0)
        if expected and (r["stopped"] or not r["locked"]):
            wrong = True
        errors += int(wrong)
    return {
        "lock_us": max(r["lock_us"] for r in in_band),
        "eps_min": min(r["eps"] for r in in_band),
        "eps_max": max(r["eps"] for r in in_band),
        "bw_mhz": max(r["eps"] * r["ref_mhz"] / (2 * math.pi) for r in in_band),
        "oob_errors": errors,
    }


# ===========================================================================
# Random jitter
# ===========================================================================

def lock_vc(curve, period):
    """vc at which a band's five-point curve is one period long, by linear interpolation on its rising points."""
    points = [(vc, curve[vc]) for vc in VC_POINTS]
    if any(b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise FitError("the band's curve does not rise with vc")
    for (vc0, d0), (vc1, d1) in zip(points, points[1:]):
        if d0 <= period <= d1:
            return vc0 + (vc1 - vc0) * (period - d0) / (d1 - d0)
    raise FitError(f"the band spans {points[0][1] * 1e12:.1f} to {points[-1][1] * 1e12:.1f} ps, "
                   f"not {period * 1e12:.1f} ps")


def noise_plusargs(sources):
    """The model's noise plusargs from one operating point's sources.

    The lead cell takes the receiver figure, which holds that cell's own noise, and every cell takes the vbn
    share as one draw an edge on top of its own.
    """
    names = ("cell_own_fs", "bias_jitter_fs", "rx_alone_fs", "out_jitter_fs", "c2c_jitter_fs", "pfdcp_jitter_fs")
    for name in names:
        value = sources.get(name)
        if not isinstance(value, float) or not math.isfinite(value) or value < 0:
            raise FitError(f"noise source {name} = {value!r}")
    return {"cell_jitter_fs": sources["cell_own_fs"], "bias_jitter_fs": sources["bias_jitter_fs"],
            "rx_jitter_fs": math.hypot(sources["rx_alone_fs"], sources["cell_own_fs"]),
            "out_jitter_fs": sources["out_jitter_fs"], "c2c_jitter_fs": sources["c2c_jitter_fs"],
            "pfdcp_jitter_fs": sources["pfdcp_jitter_fs"]}


def worst_sources(heard, names):
    """Each named figure at its worse operating point, from {point: {figure: value}}."""
    if not heard:
        raise FitError("no operating point was heard")
    worst = {}
    for name in names:
        values = [sources.get(name) for sources in heard.values()]
        if any(not isinstance(value, float) or not math.isfinite(value) for value in values):
            raise FitError(f"noise source {name}: {values}")
        worst[name] = max(values)
    return worst


def jitter_estimate(told, args, results, curves):
    """Worst rj_ps over JITTER_MHZ: the noise sources heard at each reference's own band, trim and vc of lock, in
    the locked model at that reference's own band and eps."""
    try:
        import jitter
        import noise_sources
    except ImportError as missing:
        raise FitError(f"no jitter estimate: {missing}")
    locked = {}
    for f in JITTER_MHZ:
        found = [r for r in results if not r["forced_fail"] and abs(r["ref_mhz"] - f) < 1e-6]
        if len(found) != 1 or found[0]["band"] < 0:
            raise FitError(f"no locked run at {f:.2f} MHz to take the noise's operating point from")
        locked[f] = found[0]
    points = {}
    for f, r in locked.items():
        band = int(r["band"])
        vc = lock_vc(curves[band], 1e-6 / f)
        print(f"noise_{f:.0f}mhz_band = {band}")
        print(f"noise_{f:.0f}mhz_trim = {int(r['trim'])}")
        print(f"noise_{f:.0f}mhz_vc_v = {vc:.4f}")
        try:
            points[f"{f:.0f}mhz"] = noise_sources.operating_point(f * 1e6, band, vc, int(r["trim"]))
        except noise_sources.NoiseError as problem:
            raise FitError(f"noise operating point at {f:.2f} MHz: {problem}")
    started = time.time()
    try:
        heard = noise_sources.measure_points(told["dir"], told["header"], told["netlist"], os.environ, points,
                                             PARALLEL)
    except (noise_sources.NoiseError, measure.MeasureError) as problem:
        raise FitError(f"noise sources: {problem}")
    print(f"noise_wall_s = {time.time() - started:.1f}")
    for name in sorted(heard):
        for figure in noise_sources.FIGURES:
            print(f"{figure[:-3]}_{name}_fs = {heard[name][figure]:.5g}")
        for part in ("cell", "rx", "out", "detector"):
            print(f"noise_cpu_{part}_{name}_s = {heard[name][f'cpu_{part}_s']:.1f}")

    # the rows take the worse of the two operating points
    for figure, value in worst_sources(heard, noise_sources.FIGURES).items():
        print(f"{figure} = {value:.5g}")

    # the locked model at each reference, side by side
    before = child_cpu()
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(locked)) as pool:
        for f, r in locked.items():
            noise = noise_plusargs(heard[f"{f:.0f}mhz"])
            plusargs = [f"+{key}={value:.6g}" for key, value in {**args, **noise}.items()]
            plusargs += [f"+band={int(r['band'])}", f"+trim={int(r['trim'])}"]
            runs[f] = pool.submit(jitter.rj_ps, plusargs, f * 1e6, os.path.join(told["dir"], f"jitter_{f:.2f}"),
                                  eps=r["eps"])
        concurrent.futures.wait(runs.values())
    worst = None
    for f, run in runs.items():
        try:
            value = run.result()
        except (jitter.JitterError, subprocess.CalledProcessError, OSError) as problem:
            raise FitError(f"jitter at {f:.2f} MHz: {problem}")
        print(f"rj_{f:.0f}mhz_ps = {value:.4f}")
        worst = value if worst is None else max(worst, value)
    print(f"cpu_jitter_s = {child_cpu() - before:.1f}")
    return worst


# ===========================================================================
# Phase-step terms
# ===========================================================================

def reference_params():
    """ref_cm, ref_pp, ref_tr and ref_td of the shared forwarded clock source."""
    values = {}
    for line in open(os.path.join(ROOT, "benches", "refsrc.inc")):
        found = re.match(r"\.param\s+(ref_\w+)\s*=\s*([0-9.eE+-]+)([pn]?)\s*$", line.strip())
        if found:
            scale = {"": 1.0, "p": 1e-12, "n": 1e-9}[found.group(3)]
            values[found.group(1)] = float(found.group(2)) * scale
    missing = {"ref_cm", "ref_pp", "ref_tr", "ref_td"} - set(values)
    if missing:
        raise FitError(f"benches/refsrc.inc has no {', '.join(sorted(missing))}")
    return values


def clock_pwl(period, shifts):
    """PWL pairs of both sides of the forwarded clock, rising edge n moved by shifts[n] and its fall with it."""
    ref = reference_params()
    low, high = ref["ref_cm"] - ref["ref_pp"] / 2, ref["ref_cm"] + ref["ref_pp"] / 2
    points = {"p": [(0.0, low)], "n": [(0.0, high)]}
    for index, shift in enumerate(shifts):
        rise = ref["ref_td"] + index * period + shift
        fall = rise + period / 2
        for side, (off, on) in (("p", (low, high)), ("n", (high, low))):
            points[side] += [(rise, off), (rise + ref["ref_tr"], on), (fall, on), (fall + ref["ref_tr"], off)]
    return {side: " ".join(f"{t:.6e} {v:.4f}" for t, v in pairs) for side, pairs in points.items()}


def memory_deck(told, fref, band, vc, vdd_lo, options):
    """The fit's line held at one band and vc, its forwarded clock's low phase lengthened before one edge."""
    period = 1 / fref
    shifts = [MEMORY_STEP if n >= MEMORY_EDGE else 0.0 for n in range(MEMORY_EDGE + 4)]
    clock = clock_pwl(period, shifts)
    source = os.path.join(told["dir"], "memory_ref.inc")
    with open(source, "w") as handle:
        handle.write("* forwarded clock with one lengthened low phase, written by benches/fit.py\n")
        for side in ("p", "n"):
            handle.write(f"Vref{side} refs{side} 0 pwl({clock[side]})\n")
            handle.write(f"Rref{side} refs{side} ref{side} 50\n")
    fields = {
        "HEADER": told["header"], "NETLIST": told["netlist"], "ROOT": ROOT, "SLOT": MEMORY_EDGE + 4,
        "FREF": repr(fref), "REFSRC": source, "TSTEP": repr(min(period / 50, STEP_MAX)),
        "TSTOP": repr(reference_params()["ref_td"] + (MEMORY_EDGE + 2.5) * period + 0.2e-9),
        "DATA": "memory.data", "PWL_VCP": f"0 {VCM + vc / 2:.6f}", "PWL_VCN": f"0 {VCM - vc / 2:.6f}",
        "OPTIONS": options,
    }
    for bit in range(3):
        fields[f"PWL_B{bit}"] = f"0 {vdd_lo * (band >> bit & 1)}"
    return fill("fit_line.sp", fields)


def memory_figures(workdir, fref):
    """Line delay of the rising edges around the lengthened one; the memory is its extra delay per ps."""
    period = 1 / fref
    columns = measure.read_wrdata(os.path.join(workdir, "memory.data"))
    time_axis = columns["time"]
    tap0 = measure.crossings(time_axis, measure.differential(columns, "v(tap0p)", "v(tap0n)"))
    tap8 = measure.crossings(time_axis, measure.differential(columns, "v(tap8p)", "v(tap8n)"))
    start = reference_params()["ref_td"]
    delays = []
    for n in (MEMORY_EDGE - 2, MEMORY_EDGE - 1, MEMORY_EDGE):
        entry = [t for t in tap0 if abs(t - start - n * period - (MEMORY_STEP if n >= MEMORY_EDGE else 0)
                                        - period / 8) < period / 4]
        if len(entry) != 1:
            raise FitError(f"memory run: {len(entry)} tap 0 edges for reference edge {n}")
        exit_ = [t for t in tap8 if 0.5 * period < t - entry[0] < 1.5 * period]
        if len(exit_) != 1:
            raise FitError(f"memory run: {len(exit_)} tap 8 edges a line delay after reference edge {n}")
        delays.append(exit_[0] - entry[0])
    base = (delays[0] + delays[1]) / 2
    if abs(delays[1] - delays[0]) > 1e-12:
        raise FitError(f"memory run: the line is still settling ({(delays[1] - delays[0]) * 1e12:.2f} ps a cycle)")
    return {"delay": base, "memory": (delays[2] - base) / MEMORY_STEP}


def detector_phases():
    """Feedback phase of each cycle: in phase while the converters settle, then pairs of +P and -P."""
    return [0.0] * DETECTOR_WARM + [sign * DETECTOR_PHASE for _ in range(DETECTOR_PAIRS) for sign in (1, -1)]


def detector_deck(told, fref, trim, vc, vdd_lo):
    period = 1 / fref
    phases = detector_phases()
    clock = clock_pwl(period, phases + [0.0])
    start = reference_params()["ref_td"]
    fields = {
        "HEADER": told["header"], "NETLIST": told["netlist"], "ROOT": ROOT, "FREF": repr(fref),
        "PWL_FBP": clock["p"], "PWL_FBN": clock["n"], "THOLD": repr(start + 2 * period),
        "TARM": repr(start + 3 * period), "VCP": f"{VCM + vc / 2:.6f}", "VCN": f"{VCM - vc / 2:.6f}",
        "TSTEP": repr(DETECTOR_STEP), "TSTOP": repr(start + (len(phases) + 1.2) * period),
        "DATA": "detector.data",
    }
    for bit in range(4):
        fields[f"TRIM{bit}"] = f"{vdd_lo if trim >> bit & 1 else 0}"
    return fill("fit_detector.sp", fields)


def detector_figures(workdir, fref, icp_ua, cf_pf):
    """Pulse-width gain, offset and arm kick, as the model's PFD takes them, from the charge of each cycle.

    vc is read 0.1 T after each reference edge, before that edge's comparison starts (its converters take about
    0.12 T and the pump's current settles by 0.9 T). Phase P (feedback late) asks for a width of -P: the gain is the
    charge difference of the +P and -P cycles over 2 P of I_CP, and the offset their mean charge over I_CP. The
    first comparison after arm gives a fixed charge whatever the phase, and the pump's current settles over the
    next two cycles: the kick is all the charge from arm's cycle to the last two in-phase cycles, less the offset
    of the two comparisons after the first.
    """
    period = 1 / fref
    columns = measure.read_wrdata(os.path.join(workdir, "detector.data"))
    for name in ("v(vcp)", "v(vcn)"):
        if name not in columns:
            raise FitError(f"detector run: no {name} in detector.data")
    time_axis = columns["time"]
    vc = [p - n for p, n in zip(columns["v(vcp)"], columns["v(vcn)"])]
    start = reference_params()["ref_td"]

    def vc_at(when):
        index = next((k for k, t in enumerate(time_axis) if t >= when), None)
        if index is None or index == 0:
            raise FitError(f"detector run: no point at {when * 1e9:.3f} ns")
        t0, t1 = time_axis[index - 1], time_axis[index]
        return vc[index - 1] + (vc[index] - vc[index - 1]) * (when - t0) / (t1 - t0)

    phases = detector_phases()
    widths = {}
    for n in range(2, len(phases)):
        charge = vc_at(start + (n + 1.1) * period) - vc_at(start + (n + 0.1) * period)
        widths[n] = charge * cf_pf * 1e-12 / (icp_ua * 1e-6)
    late = [widths[n] for n in range(DETECTOR_WARM, len(phases)) if phases[n] > 0]
    early = [widths[n] for n in range(DETECTOR_WARM, len(phases)) if phases[n] < 0]
    gain = (sum(early) / len(early) - sum(late) / len(late)) / (2 * DETECTOR_PHASE)
    offset = (sum(early) / len(early) + sum(late) / len(late)) / 2
    if not 0.5 < gain < 2.5:
        raise FitError(f"detector run: a pulse-width gain of {gain:.3f} is not a detector's")
    kick = sum(widths[n] for n in range(2, DETECTOR_WARM - 2)) - (DETECTOR_WARM - 6) * offset
    if abs(kick) > 0.5 * period:
        raise FitError(f"detector run: a kick of {kick * 1e12:.1f} ps at arm is not a comparison's")
    in_phase = (widths[DETECTOR_WARM - 2] + widths[DETECTOR_WARM - 1]) / 2
    return {"gain": gain, "offset": offset, "kick": kick, "in_phase": in_phase, "widths": widths}


def detector_current(pump, trim):
    """I_CP at a trim code, uA, linear between the pump bench's codes 0 and 15 as the model takes it."""
    return pump[0]["icp_ua"] + (pump[15]["icp_ua"] - pump[0]["icp_ua"]) * trim / 15


def detector_terms(workdir, fref, trim, pump):
    """The detector's figures in ps at one trim, from the run in workdir."""
    found = detector_figures(workdir, fref, detector_current(pump, trim), pump["cf_pf"])
    return {"pfd_gain": found["gain"], "pfd_offset_ps": found["offset"] * 1e12, "pfd_kick_ps": found["kick"] * 1e12,
            "pfd_in_phase_ps": found["in_phase"] * 1e12}


def vdd_low():
    vdd_lo = float(os.environ.get("SIGNOFF_VDD_LO", "nan"))
    if math.isnan(vdd_lo):
        raise FitError("SIGNOFF_VDD_LO is not set")
    return vdd_lo


def retry_held(told, name, deck_for, marker, cpu, failed):
    """Reruns a held-vc deck that found no DC point with the next settings of HELD_OPTIONS, in turn."""
    folder = os.path.join(told["dir"], name)
    for attempt, options in enumerate(HELD_OPTIONS[1:], 1):
        if name not in failed:
            return
        os.replace(os.path.join(folder, f"{name}.log"), os.path.join(folder, f"{name}.{attempt}.log"))
        print(f"{name}: no DC point, trying '{options}'", file=sys.stderr)
        failed.discard(name)
        _, more = run_batch(told["dir"], [(name, deck_for(options), marker)], failed)
        cpu[name] = cpu.get(name, 0.0) + more.get(name, 0.0)
    if name in failed:
        raise FitError(f"{name}: ngspice failed with every solver setting; see {name}/{name}.log")


def step_terms(told, fref, band, vc, trim, pump):
    """Line memory and the detector's gain, offset and kick at the step's reference, band, vc and trim, in two
    short runs side by side."""
    vdd_lo = vdd_low()
    jobs = [("memory", memory_deck(told, fref, band, vc, vdd_lo, HELD_OPTIONS[0]), "fit_line done"),
            ("detector", detector_deck(told, fref, trim, vc, vdd_lo), "fit_detector done")]
    failed = set()
    _, cpu = run_batch(told["dir"], jobs, failed)
    if "detector" in failed:
        raise FitError("detector: ngspice failed; see detector/detector.log")
    memory_dir = os.path.join(told["dir"], "memory")
    retry_held(told, "memory", lambda options: memory_deck(told, fref, band, vc, vdd_lo, options), "fit_line done",
               cpu, failed)
    for name in sorted(cpu):
        print(f"cpu_{name}_s = {cpu[name]:.1f}")
    line = memory_figures(memory_dir, fref)
    terms = detector_terms(os.path.join(told["dir"], "detector"), fref, trim, pump)
    return {"line_delay_ps": line["delay"] * 1e12, "line_memory": line["memory"]} | terms


# ===========================================================================
# Main
# ===========================================================================

def fit_figures(told, logs, schedules):
    """Tuning curves, pump figures and the model's plusargs from the corner's transistor runs, printed."""
    period = 1 / LINE_FREF
    workdir = told["dir"]
    curves = {band: {} for band in range(BANDS)}
    for name, (points, edges, switches) in schedules.items():
        columns = measure.read_wrdata(os.path.join(workdir, name, f"{name}.data"))
        for (band, vc), delay in zip(points, line_delays(columns, edges, switches, period)):
            curves[band][vc] = delay
    for band in range(BANDS):
        for point, vc in enumerate(VC_POINTS):
            print(f"line_b{band}_p{point}_ps = {curves[band][vc] * 1e12:.2f}")
    pump = pump_figures(os.path.join(workdir, "pump"), "pump", logs["pump"])
    for code in TRIM_CODES:
        print(f"icp_c{code}_ua = {pump[code]['icp_ua']:.2f}")
        print(f"icp_c{code}_vc_spread_pct = {pump[code]['spread_pct']:.3f}")
    print(f"ical_c8_ua = {pump[8]['ical_ua']:.4f}")
    print(f"iappr_c8_ua = {pump[8]['iappr_ua']:.3f}")
    for name in ("rail_v", "vcm_v", "preset_min_v", "preset_mid_v", "preset_max_v", "cf_pf"):
        print(f"{name} = {pump[name]:.5g}")
    linear_error = pump[8]["icp_ua"] / ((pump[0]["icp_ua"] * 7 + pump[15]["icp_ua"] * 8) / 15) - 1
    print(f"icp_c8_off_linear_pct = {linear_error * 100:.3f}")

    # detector at each end of the trim
    detector = {}
    for code in DETECTOR_TRIMS:
        detector[code] = detector_terms(os.path.join(workdir, f"detector_c{code}"), DETECTOR_FREF, code, pump)
        for name, value in detector[code].items():
            print(f"{name.replace('pfd_', f'pfd_c{code}_')} = {value:.4f}")

    # model around ctrl
    args, fitted = model_plusargs(curves, pump, detector)
    print("fitted: line_b*_p*_ps (40 points), " + ", ".join(name for name in fitted if not name.startswith("line_")))
    print("nominal: pfd_window_ps, line_memory, "
          "line_vc_clamp_v, div8 and refdet delays (the model's own values)")
    for name in fitted:
        if not name.startswith("line_"):
            print(f"{name} = {args[name]:.5g}")
    return args, curves, pump


def fit_corner(told):
    """Run the line, pump and detector benches at the corner side by side with the truth decks, fit the model
    to them, and return its plusargs, the tuning curves and the truth."""
    vdd_lo = vdd_low()
    groups = [tuple(range(BANDS))[k * BANDS // LINE_RUNS:(k + 1) * BANDS // LINE_RUNS] for k in range(LINE_RUNS)]
    jobs, schedules = [], {}
    for index, bands in enumerate(groups):
        name = f"line{index}"
        points = line_points(bands)
        text, edges, switches = line_deck(told, name, points, vdd_lo)
        jobs.append((name, text, "fit_line done"))
        schedules[name] = (points, edges, switches)
    jobs.append(("pump", fill("fit_pump.sp", {"HEADER": told["header"], "NETLIST": told["netlist"],
                                              "PREFIX": "pump"}), "fit_pump done"))
    for code in DETECTOR_TRIMS:
        jobs.append((f"detector_c{code}", detector_deck(told, DETECTOR_FREF, code, 0.0, vdd_lo), "fit_detector done"))
    fitted = [name for name, _, _ in jobs]

    # The truth decks need nothing from the fit, so they share its batch, the
    # longest decks first: the sampler's two, the lines, then the unions.
    truth_decks, truth_schedules = truth_jobs(told)
    samplers = len(SAMPLER_RUNS)
    started = time.time()
    logs, cpu = run_batch(told["dir"], truth_decks[:samplers] + jobs[:LINE_RUNS] + truth_decks[samplers:]
                          + jobs[LINE_RUNS:])
    print(f"fit_workers = {WORKERS}")
    print(f"fit_wall_s = {time.time() - started:.1f}")
    for name in sorted(cpu):
        print(f"cpu_{name}_s = {cpu[name]:.1f}")
    for name, (points, _, switches) in schedules.items():
        print(f"cpu_{name}_s_per_ns = {cpu[name] / (switches[-1] * 1e9):.3f}")
    print(f"cpu_spice_s = {sum(cpu[name] for name in fitted):.1f}")
    args, curves, pump = fit_figures(told, logs, schedules)
    return args, curves, truth_figures(told, logs, truth_schedules)


def step_band(at_zero, period, short_by=None, longest=None):
    """The band nearest one period at vc = 0 and that period or, with short_by, the band and the shortest period
    from period up to longest at which the band's delay at vc = 0 is short_by under it."""
    if short_by is None:
        return min(range(len(at_zero)), key=lambda code: abs(at_zero[code] - period)), period
    fits = [code for code in range(len(at_zero)) if period <= at_zero[code] + short_by <= (longest or math.inf)]
    if not fits:
        raise FitError(f"no band is {short_by * 1e12:.0f} ps short at vc = 0 of a period from {period * 1e12:.1f} ps"
                       + (f" to {longest * 1e12:.1f} ps" if longest else ""))
    band = min(fits, key=lambda code: at_zero[code])
    return band, at_zero[band] + short_by


def fit_step(told, fref, short_by=None, lowest_fref=None):
    """What a phase step needs: the pump, each band's delay at vc = 0 at fref, and the five points of one band.

    The band is the one nearest the period at vc = 0 or, with short_by, the reference moves down from fref (to
    lowest_fref at most) until one band is short_by under its period at vc = 0, within STEP_AIM_TOLERANCE after at
    most STEP_AIM_TRIES runs of the band. Returns the model's plusargs, the band, its curve, the pump figures and
    the reference.
    """
    vdd_lo = vdd_low()
    period = 1 / fref
    probe = [(band, 0.0) for band in range(BANDS)]
    text, probe_edges, probe_switches = line_deck(told, "probe", probe, vdd_lo, fref, STEP_SLOT_CYCLES,
                                                    HELD_OPTIONS[0])
    jobs = [("probe", text, "fit_line done"),
            ("pump", fill("fit_pump.sp", {"HEADER": told["header"], "NETLIST": told["netlist"], "PREFIX": "pump"}),
             "fit_pump done")]
    failed = set()
    logs, cpu = run_batch(told["dir"], jobs, failed)
    if "pump" in failed:
        raise FitError("pump: ngspice failed; see pump/pump.log")
    retry_held(told, "probe", lambda options: line_deck(told, "probe", probe, vdd_lo, fref, STEP_SLOT_CYCLES,
                                                        options)[0], "fit_line done", cpu, failed)
    columns = measure.read_wrdata(os.path.join(told["dir"], "probe", "probe.data"))
    at_zero = line_delays(columns, probe_edges, probe_switches, period)
    for band, delay in enumerate(at_zero):
        print(f"probe_b{band}_ps = {delay * 1e12:.2f}")
    longest = 1 / lowest_fref if lowest_fref else None
    band, period = step_band(at_zero, period, short_by, longest)

    # The line's delay grows with the reference's low phase (its memory), so
    # the band's points at the new reference move the aim once more.
    points = [(band, vc) for vc in VC_POINTS]
    for attempt in range(STEP_AIM_TRIES):
        name = "band" if attempt == 0 else f"band{attempt}"
        text, edges, switches = line_deck(told, name, points, vdd_lo, 1 / period, STEP_SLOT_CYCLES, HELD_OPTIONS[0])
        failed = set()
        _, more_cpu = run_batch(told["dir"], [(name, text, "fit_line done")], failed)
        cpu |= more_cpu
        retry_held(told, name, lambda options, name=name, period=period: line_deck(
            told, name, points, vdd_lo, 1 / period, STEP_SLOT_CYCLES, options)[0], "fit_line done", cpu, failed)
        columns = measure.read_wrdata(os.path.join(told["dir"], name, f"{name}.data"))
        curve = dict(zip(VC_POINTS, line_delays(columns, edges, switches, period)))
        if short_by is None or abs(curve[0.0] + short_by - period) < STEP_AIM_TOLERANCE \
                or attempt == STEP_AIM_TRIES - 1:
            break
        period = curve[0.0] + short_by
        if longest and period > longest:
            raise FitError(f"band {band} is {short_by * 1e12:.0f} ps short only past {longest * 1e12:.1f} ps")
    fref = 1 / period
    for name in sorted(cpu):
        print(f"cpu_{name}_s = {cpu[name]:.1f}")
    for point, vc in enumerate(VC_POINTS):
        print(f"line_b{band}_p{point}_ps = {curve[vc] * 1e12:.2f}")

    pump = pump_figures(os.path.join(told["dir"], "pump"), "pump", logs["pump"])
    for code in TRIM_CODES:
        print(f"icp_c{code}_ua = {pump[code]['icp_ua']:.2f}")
    print(f"cf_pf = {pump['cf_pf']:.5g}")
    args, _ = model_plusargs({band: curve}, pump)
    return args, band, curve, pump, fref


def report(told, args, curves, truth):
    workdir = told["dir"]

    # out-of-band truth from transistors, and the sampler's offset that the model takes
    offset = truth["offset_ps"]
    args = dict(args, samp_offset_ps=offset)
    print(f"samp_offset_ps = {offset:.3f}")
    print(f"samp_offset_fall_ps = {truth['offset_fall_ps']:.3f}")
    low, high = band_union(curves, offset)
    print(f"band_union_low_mhz = {1e-6 / high:.2f}")
    print(f"band_union_high_mhz = {1e-6 / low:.2f}")
    for temp in sorted(truth["ends"]):
        edge_low, edge_high = truth_union(truth, temp)
        label = f"{temp:g}".replace("-", "m")
        print(f"truth_t{label}_b0_vmin_ps = {truth['ends'][temp][0] * 1e12:.2f}")
        print(f"truth_t{label}_b7_vmax_ps = {truth['ends'][temp][1] * 1e12:.2f}")
        print(f"truth_t{label}_low_mhz = {1e-6 / edge_high:.2f}")
        print(f"truth_t{label}_high_mhz = {1e-6 / edge_low:.2f}")
    union = truth_union(truth)
    more_edges = [edge for temp in sorted(truth["ends"]) for edge in truth_union(truth, temp)]

    edge_mhz = edge_references(curves, offset, more_edges)
    cases = [(f, 0) for f in REFERENCES_MHZ] + [(f, 0) for f in edge_mhz]
    started, before = time.time(), child_cpu()
    results = model_runs(workdir, args, cases)

    # The forced retry runs at the reference whose lock took longest, since a
    # retry repeats the band search and the trim.
    normal = [r for r in results if any(abs(r["ref_mhz"] - f) < 1e-6 for f in REFERENCES_MHZ)]
    slowest = max(normal, key=lambda r: r["lock_us"])
    worst_mhz = min(REFERENCES_MHZ, key=lambda f: abs(f - slowest["ref_mhz"]))
    results = sorted(results + model_runs(workdir, args, [(worst_mhz, 1)]),
                     key=lambda r: (r["ref_mhz"], r["forced_fail"]))
    for r in results:
        print(f"model {r['ref_mhz']:8.2f} MHz retry {int(r['forced_fail'])}: lock {r['lock_us']:.3f} us, "
              f"band {int(r['band'])}, trim {int(r['trim'])}, eps {r['eps']:.4f}, oob {int(r['oob'])}, "
              f"held {int(held(curves, 1e-6 / r['ref_mhz'], offset))}, "
              f"truth {int(union[0] < 1e-6 / r['ref_mhz'] < union[1])}")
    print(f"model_wall_s = {time.time() - started:.1f}")
    print(f"cpu_model_s = {child_cpu() - before:.1f}")
    # The row grades the logic's flag on the model's own edge references against the model's own bands, as
    # when it was first met. The references at the transistor union's edges, graded against that union, are
    # counted beside it: at slow one of them, 4 ps past the union's end, locked unflagged at the rail, and
    # that finding stays open.
    own_mhz = edge_references(curves, offset)
    own = [r for r in results if any(abs(r["ref_mhz"] - f) < 1e-6 for f in list(REFERENCES_MHZ) + own_mhz)]
    figures = loop_figures(own, union, lambda period: held(curves, period, offset))
    for name in ("lock_us", "eps_min", "eps_max", "bw_mhz"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"oob_errors = {figures['oob_errors']}")
    print(f"oob_errors_transistor = {loop_figures(results, union)['oob_errors']}")
    print(f"cpu_s = {child_cpu():.1f}")
    sys.stdout.flush()

    # an estimate from simulated device noise, reference jitter excluded
    rj = jitter_estimate(told, args, results, curves)
    print(f"rj_ps = {rj:.4f}")
    print(f"cpu_total_s = {child_cpu():.1f}")


def main():
    try:
        told = environment()
        args, curves, truth = fit_corner(told)
        report(told, args, curves, truth)
    except (FitError, measure.MeasureError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
