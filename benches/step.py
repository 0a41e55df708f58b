#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# step.py : phase step, transistor loop against the fitted model
# ---------------------------------------------------------------------------
"""Reference phase step of the whole transistor loop and of the model fitted at the same corner.

Runs as a signoff command bench. The model is fitted by benches/fit.py, as the model bench fits it, at the step's
reference: the pump, each band's delay at vc = 0 and five points of one band (fit_step), then the line's memory of
a lengthened phase and the detector's charge gain, offset and arm kick at that band, vc and trim (step_terms). The
reference is the highest up to 1 GHz at which one band's delay at V_mid is START_AIM under its period, so the
transistor loop starts from the V_mid preset with tap 8 early, as the arm rule needs, and close to lock. It is
released as the loop bench releases it, settles to within SETTLE_TO and then sees the forwarded clock's edges move
STEP later. The model is run with the same band, trim, reference and step (tb/tb_step.sv). Each error sequence (tap 8
less the next tap 0, a cycle) has its mean over the last BASELINE cycles before the step taken off and is divided
by the step; err_pct is the largest difference of the two over the first 3/eps cycles, eps the model's loop gain.
The model without the fitted step terms is printed beside it as err_pct_ideal_terms.
"""
import math
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import fit      # noqa: E402
import loop     # noqa: E402
import measure  # noqa: E402

ROOT = loop.ROOT
STEP = 20e-12
START_PRESET = "mid"
START_AIM = 30e-12       # 10 ps over the arm rule's least start error, for the fit's error at V_mid
SETTLE_TO = 1e-12        # the start's decay left at the step, 5 % of the step before the baseline takes it off
LOWEST_FREF = 750e6
MODEL_PRE_CYCLES = 64    # the model settles to its detector offset before the step
BASELINE = 8
TERMS = ("line_memory", "pfd_gain", "pfd_offset_ps", "pfd_kick_ps")

# Sizing of the transistor run: CPU seconds a simulated ns of the whole loop
# (4.06 to 5.22 measured by this bench at the three corners, a failed first DC
# attempt included), and the most one corner's run may take.
CPU_S_PER_NS = 5.5
CPU_BUDGET_S = 900.0


class StepError(Exception):
    pass


def step_source(path, period, edges, step_edge):
    """The forwarded clock as a PWL pair whose rising edges from step_edge on come STEP later."""
    # the step moves whole cycles: the low phase before step_edge takes it
    clock = fit.clock_pwl(period, [0.0] * step_edge + [STEP] * (edges - step_edge))
    with open(path, "w") as handle:
        handle.write("* forwarded clock with a phase step, written by benches/step.py\n")
        for side in ("p", "n"):
            handle.write(f"Vref{side} refs{side} 0 pwl({clock[side]})\n")
            handle.write(f"Rref{side} refs{side} ref{side} 50\n")
    return fit.reference_params()["ref_td"] + step_edge * period


def normalized(errors, step_index):
    """Errors from step_index on, less the mean of the BASELINE cycles before it, over the step."""
    if step_index < BASELINE:
        raise StepError(f"{step_index} cycles before the step, fewer than {BASELINE}")
    base = sum(errors[step_index - BASELINE:step_index]) / BASELINE
    return [(error - base) / STEP for error in errors[step_index:]]


def largest_difference(transistor, model, cycles):
    if len(transistor) < cycles or len(model) < cycles:
        raise StepError(f"{len(transistor)} transistor and {len(model)} model cycles after the step, "
                        f"fewer than {cycles}")
    return max(abs(a - b) for a, b in zip(transistor[:cycles], model[:cycles]))


def settle_cycles(start_error, eps):
    """Cycles after arm for a decay at eps from start_error to SETTLE_TO, and the BASELINE cycles before the step."""
    if not 0 < eps < 1:
        raise StepError(f"a loop gain of {eps} does not settle")
    decay = math.log(max(abs(start_error), SETTLE_TO) / SETTLE_TO) / -math.log(1 - eps)
    return math.ceil(decay) + BASELINE


def run_plan(period, pre_cycles, compared):
    """Cycles of the transistor run after release, its simulated ns and its CPU seconds at CPU_S_PER_NS.

    The run stops half a period after the reference edge of the last compared cycle. Tap 0 follows its reference
    edge by about 0.2 ns at every corner, so that comparison is complete 0.3 ns or more before the stop.
    """
    last_edge = fit.reference_params()["ref_td"] + (2 + pre_cycles + compared) * period
    cycles = (last_edge + period / 2) / period - 2
    simulated_ns = (2 + cycles) * period * 1e9
    return cycles, simulated_ns, simulated_ns * CPU_S_PER_NS


def transistor_errors(told, band, trim, pre_cycles, cycles):
    """Tap 8 less tap 0 of each comparison after arm, and the index of the first one after the step."""
    period = told["period"]
    # The loop deck releases the pump at 2 T and arms it at 3 T; pre_cycles run after the arm.
    step_edge = 3 + pre_cycles
    source = os.path.join(told["dir"], "refstep.inc")
    step_time = step_source(source, period, step_edge + math.ceil(cycles) + 8, step_edge)
    columns, _, cpu, stop, _ = loop.run(told, "step", band, trim, START_PRESET, True, cycles, refsrc=source)
    tap0 = measure.crossings(columns["time"], measure.differential(columns, "v(xdut.tap0p)", "v(xdut.tap0n)"))
    tap8 = measure.crossings(columns["time"], measure.differential(columns, "v(xdut.tap8p)", "v(xdut.tap8n)"))
    release = 3 * period
    pairs = []
    for edge in (t for t in tap8 if t > release):
        nearest = min(tap0, key=lambda other: abs(other - edge), default=None)
        if nearest is not None and abs(nearest - edge) < period / 2:
            pairs.append((nearest, edge - nearest))
    # index 0 is the first comparison whose tap 0 edge comes from a moved reference edge
    first = next((index for index, (t0, _) in enumerate(pairs) if t0 > step_time), None)
    if first is None:
        raise StepError("no tap 0 edge after the step")
    return [error for _, error in pairs], first, cpu, stop


def model_errors(told, plusargs, band, trim, cycles, name="tb_step"):
    build = told["dir"]
    sources = sorted(os.path.join(ROOT, "model", entry) for entry in os.listdir(os.path.join(ROOT, "model"))
                     if entry.endswith(".sv"))
    binary = os.path.join(build, "tb_step.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources, os.path.join(ROOT, "tb", "tb_step.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise StepError(f"iverilog failed: {compiled.stderr.strip()}")
    arguments = [f"+fref_mhz={1e-6 / told['period']}", f"+band={band}", f"+trim={trim}",
                 f"+step_ps={STEP * 1e12}", f"+pre_cycles={MODEL_PRE_CYCLES}", f"+cycles={cycles}", *plusargs]
    ran = subprocess.run(["vvp", "-n", binary, *arguments], capture_output=True, text=True)
    with open(os.path.join(build, f"{name}.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise StepError(f"vvp failed (exit {ran.returncode}); see {name}.log")
    errors, eps = {}, None
    for line in ran.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "step_error":
            errors[int(fields[1])] = float(fields[2]) * 1e-12
        elif line.startswith("eps = "):
            eps = float(line.split("=")[1])
        elif line.startswith("ASSERT"):
            raise StepError(f"model: {line}")
    if eps is None or not errors or min(errors) > -BASELINE:
        raise StepError("the model bench printed no loop gain or too few cycles")
    ordered = [errors[index] for index in sorted(errors)]
    return ordered, sorted(errors).index(0), eps


def curve_delay(points, vc):
    """Delay at vc on the fitted tuning points of one band, linear between them."""
    ordered = sorted(points.items())
    if len(ordered) < 2:
        raise StepError("a tuning curve needs two points or more")
    for (v1, d1), (v2, d2) in zip(ordered, ordered[1:]):
        if vc <= v2 or (v2, d2) == ordered[-1]:
            return d1 + (d2 - d1) * (vc - v1) / (v2 - v1)
    raise StepError("empty tuning curve")


def solve_vc(points, target):
    low, high = min(points), max(points)
    if not curve_delay(points, low) < target < curve_delay(points, high):
        raise StepError(f"{target * 1e12:.1f} ps is outside the band's fitted range")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if curve_delay(points, middle) < target else (low, middle)
    return (low + high) / 2


def lock_point(points, pump, period):
    """vc of lock on the band's fitted curve and the trim code nearest fit.TRIM_AIM there, as the logic aims."""
    vc_lock = solve_vc(points, period)
    gain = (curve_delay(points, vc_lock + 0.01) - curve_delay(points, vc_lock - 0.01)) / 0.02
    icp = {code: fit.detector_current(pump, code) for code in range(16)}
    trim = min(icp, key=lambda code: abs(icp[code] * 1e-6 * gain / (pump["cf_pf"] * 1e-12) - fit.TRIM_AIM))
    return vc_lock, trim


def start_error(points, pump, vc_lock, delay_at_lock, period):
    """Start error at the V_mid preset: the fitted curve there, moved to the delay measured at vc_lock in the
    memory run, short of one period."""
    shift = delay_at_lock - curve_delay(points, vc_lock)
    error = period - curve_delay(points, pump["preset_mid_v"]) - shift
    if error < loop.MIN_START_ERROR:
        raise StepError(f"released at V_mid the line starts {error * 1e12:.1f} ps short, under "
                        f"{loop.MIN_START_ERROR * 1e12:.0f} ps")
    return error, shift


def main():
    try:
        started = time.time()
        # the step runs near the top of the reference range, where a cycle is cheapest
        os.environ.setdefault("SIGNOFF_FREF", "1e9")
        told = loop.environment()
        plusargs_by_name, band, curve, pump, fref = fit.fit_step(told, 1 / told["period"], START_AIM, LOWEST_FREF)
        told["period"] = period = 1 / fref
        vc_lock, trim = lock_point(curve, pump, period)
        terms = fit.step_terms(told, 1 / period, band, vc_lock, trim, pump)
        error_at_start, shift = start_error(curve, pump, vc_lock, terms["line_delay_ps"] * 1e-12, period)
        print(f"fref_mhz = {fref * 1e-6:.3f}")
        print(f"band = {band}")
        print(f"trim = {trim}")
        print(f"vc_lock_fit_v = {vc_lock:.4f}")
        print(f"line_delay_at_lock_ps = {terms['line_delay_ps']:.2f}")
        print(f"line_shift_ps = {shift * 1e12:.2f}")
        print(f"start_preset = {loop.PRESETS[START_PRESET][1]:.1f}")
        print(f"start_error_ps = {error_at_start * 1e12:.2f}")
        for name in TERMS + ("pfd_in_phase_ps",):
            print(f"{name} = {terms[name]:.4f}")
        plusargs_by_name |= {name: terms[name] for name in TERMS}
        plusargs = [f"+{key}={value:.6g}" for key, value in plusargs_by_name.items()]
        ideal = [argument for argument in plusargs if not argument.startswith(tuple(f"+{name}=" for name in TERMS))]

        model, model_index, eps = model_errors(told, plusargs, band, trim, 200)
        # the model without the fitted terms is a diagnostic beside the row, so its failure is reported, not fatal
        try:
            bare, bare_index, _ = model_errors(told, ideal, band, trim, 200, "tb_step_ideal")
        except StepError as problem:
            bare = None
            print(f"step: the model without the fitted terms did not run ({problem}); err_pct_ideal_terms is not "
                  "printed", file=sys.stderr)
        compared = math.ceil(3 / eps)
        # the kick's width, times eps, lengthens the line at the first comparison
        pre_cycles = settle_cycles(error_at_start - eps * terms["pfd_kick_ps"] * 1e-12, eps)
        cycles, simulated_ns, planned_cpu = run_plan(period, pre_cycles, compared)
        print(f"model_eps = {eps:.4f}")
        print(f"compared_cycles = {compared}")
        print(f"pre_step_cycles = {pre_cycles}")
        print(f"run_ns = {simulated_ns:.1f}")
        print(f"cpu_s_per_ns_planned = {CPU_S_PER_NS:.3f}")
        print(f"cpu_planned_s = {planned_cpu:.0f}")
        sys.stdout.flush()
        if planned_cpu > CPU_BUDGET_S:
            raise StepError(f"the transistor run needs {simulated_ns:.0f} ns, about {planned_cpu:.0f} s of CPU, over "
                            f"its {CPU_BUDGET_S:.0f} s")

        told["nodeset"] = loop.bias_nodesets(told)
        errors, first, cpu, stop = transistor_errors(told, band, trim, pre_cycles, cycles)
        transistor = normalized(errors, first)
        modelled = normalized(model, model_index)
        print(f"cpu_step_s = {cpu:.1f}")
        print(f"cpu_s_per_ns = {cpu / (stop * 1e9):.3f}")
        if bare is not None:
            print(f"err_pct_ideal_terms = "
                  f"{100 * largest_difference(transistor, normalized(bare, bare_index), compared):.2f}")
        print(f"pre_step_error_ps = {sum(errors[first - BASELINE:first]) / BASELINE * 1e12:.3f}")
        print(f"pre_step_drift_ps = {(errors[first - 1] - errors[first - BASELINE]) * 1e12:.3f}")
        print(f"first_error_transistor = {transistor[0]:.4f}")
        print(f"first_error_model = {modelled[0]:.4f}")
        with open(os.path.join(told["dir"], "step_response.txt"), "w") as handle:
            handle.write("cycle transistor model\n")
            for index, (a, b) in enumerate(zip(transistor, modelled)):
                handle.write(f"{index} {a:.5f} {b:.5f}\n")
        print(f"cpu_total_s = {fit.child_cpu():.1f}")
        print(f"wall_s = {time.time() - started:.0f}")
        print(f"err_pct = {100 * largest_difference(transistor, modelled, compared):.2f}")
    except (StepError, loop.BenchError, measure.MeasureError, fit.FitError) as problem:
        print(f"step: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
