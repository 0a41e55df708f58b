#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jitter.py : random jitter of the model's output clock
# ---------------------------------------------------------------------------
"""Random jitter of the model's output clock: an estimate from simulated
device noise, which reaches the model as plusargs. The loop runs in lock
without reference jitter. Each output phase (rising edges of taps 0, 2, 4
and 6, plus the output stage's own noise) gives one deviation a reference
cycle, so its spectrum ends at f_ref / 2; the figure is the rms over 10 kHz
to f_ref / 2, averaged in power over the four phases.
"""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LOW_HZ      = 10.0e3
RECORD_US   = 100.0
EPS_DEFAULT = 0.1
PHASES      = 4


class JitterError(Exception):
    pass


# ---------------------------------------------------------------------------
# Analysis
# ---------------------------------------------------------------------------

def read_edges(path):
    """Output edge deviations in ps, one row a reference cycle, one column a phase."""
    if not os.path.isfile(path):
        raise JitterError(f"{path}: no edge file")
    try:
        edges = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise JitterError(f"{path}: unreadable: {error}") from error
    if edges.shape[1] != PHASES or not np.all(np.isfinite(edges)):
        raise JitterError(f"{path}: expected {PHASES} finite columns")
    return edges


def band_power(sequence, fs_hz, low_hz):
    """Power of one deviation sequence from low_hz to fs_hz / 2 (Hann window)."""
    count = len(sequence)
    index = np.arange(count)
    trend = np.polyval(np.polyfit(index, sequence, 1), index)
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft((sequence - trend) * window)) ** 2
    density = spectrum / (fs_hz * np.sum(window ** 2))
    density[1:] *= 2.0
    if count % 2 == 0:
        density[-1] /= 2.0
    freq = np.fft.rfftfreq(count, 1.0 / fs_hz)
    keep = freq >= low_hz
    return float(np.sum(density[keep]) * fs_hz / count)


def rj_from_edges(edges, fref_hz, low_hz=LOW_HZ):
    """rms jitter in ps of an edge table (cycles x 4 phases, ps)."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 2 or edges.shape[1] != PHASES or not np.all(np.isfinite(edges)):
        raise JitterError("edges must be finite, one column a phase")
    if edges.shape[0] / fref_hz < 1.0 / low_hz:
        raise JitterError(f"{edges.shape[0]} cycles are shorter than 1 / {low_hz:g} Hz")
    powers = [band_power(edges[:, phase], fref_hz, low_hz) for phase in range(PHASES)]
    return float(np.sqrt(np.mean(powers)))


# ---------------------------------------------------------------------------
# Model run
# ---------------------------------------------------------------------------

def compile_bench(workdir):
    model_dir = os.path.join(ROOT, "model")
    sources = sorted(os.path.join(model_dir, name) for name in os.listdir(model_dir)
                     if name.endswith(".sv"))
    binary = os.path.join(workdir, "tb_factors.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, *sources,
                    os.path.join(ROOT, "tb", "tb_factors.sv")], check=True)
    return binary


def rj_ps(plusargs, fref_hz, workdir, eps=EPS_DEFAULT, record_us=RECORD_US, seed=1, low_hz=LOW_HZ):
    """Runs the model in lock with the given fit and noise plusargs and
    returns the random jitter in ps. Reference jitter is left out. eps sets
    C_f for that loop gain; None keeps the C_f of the plusargs."""
    for argument in plusargs:
        if not argument.startswith("+") or "=" not in argument:
            raise JitterError(f"not a plusarg: {argument!r}")
    kept = [argument for argument in plusargs
            if not argument.startswith(("+ref_jitter_fs=", "+noise_seed=", "+mode=", "+out="))]
    cycles = int(np.ceil(record_us * 1e-6 * fref_hz))
    os.makedirs(workdir, exist_ok=True)
    binary = compile_bench(workdir)
    out_file = os.path.join(workdir, "jitter_edges.txt")
    if os.path.exists(out_file):
        os.remove(out_file)
    command = ["vvp", "-n", binary, "+mode=jitter", f"+out={out_file}",
               f"+fref_mhz={fref_hz / 1e6:.9f}", f"+eps={eps or 0}", f"+cycles={cycles}",
               f"+skip={int(30 / (eps or 0.01)) + 100}", f"+noise_seed={seed}", *kept]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(workdir, "jitter_run.log"), "w") as log:
        log.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "recorded = " not in result.stdout:
        raise JitterError("model run failed:\n" + result.stdout + result.stderr)
    edges = read_edges(out_file)
    if edges.shape[0] != cycles:
        raise JitterError(f"{out_file}: {edges.shape[0]} cycles, {cycles} expected")
    return rj_from_edges(edges, fref_hz, low_hz)


def main():
    parser = argparse.ArgumentParser(description="random jitter of the model's output clock")
    parser.add_argument("--fref", type=float, required=True, help="reference frequency in Hz")
    parser.add_argument("--eps", type=float, default=EPS_DEFAULT, help="loop gain, 0 for the C_f given")
    parser.add_argument("--record-us", type=float, default=RECORD_US)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("plusargs", nargs="*", help="+name=value for the model")
    options = parser.parse_args()
    workdir = options.workdir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="jitter_")
    value = rj_ps(options.plusargs, options.fref, workdir, options.eps or None, options.record_us,
                  options.seed)
    print("# estimate from simulated device noise, reference jitter excluded")
    print(f"rj_ps = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (JitterError, subprocess.CalledProcessError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
