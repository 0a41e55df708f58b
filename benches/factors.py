#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# factors.py : model jitter against the seed's variance factors
# ---------------------------------------------------------------------------
"""Variance of the last tap's jitter in the model against the factors of
"Analysis of Random Jitter in a Clock Multiplying DLL Architecture",
section III: equation (6), derived as (16), for the delay cells, (10) for
the PFD and pump referred to time, and (12) for the reference, with the loop
gain of equation (7). The figures of those equations are read from
tests/fixtures/seed_variance_factors.toml. M is 8, the cells from tap 0 to
tap 8. The seed's PFD compares the line's own input, so tb_factors.sv holds
the lead cell in front of tap 0 at its lock delay for these runs.
"""
import os
import resource
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEED_FIGURES = os.path.join(ROOT, "tests", "fixtures", "seed_variance_factors.toml")

CELLS      = 8
SIGMA_FS   = 1000.0
EPS_VALUES = (0.05, 0.1, 0.5)
BATCHES    = 40

# Cycles for a statistical error near 1.5 %. The relative error of a
# variance estimate is sqrt(2 S / N), S being the sum of the squared
# autocorrelation: about 1 for the nearly white cell and reference cases,
# and (1 + a^2) / (1 - a^2) with a = 1 - eps for the PFD case.
CYCLES = {
    ("cells", 0.05): 12000, ("cells", 0.1): 12000, ("cells", 0.5): 16000,
    ("pfdcp", 0.05): 180000, ("pfdcp", 0.1): 90000, ("pfdcp", 0.5): 16000,
    ("ref", 0.05): 12000, ("ref", 0.1): 12000, ("ref", 0.5): 16000,
}

NOISE_ARG = {"cells": "cell_jitter_fs", "pfdcp": "pfdcp_jitter_fs", "ref": "ref_jitter_fs"}


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Seed factors
# ---------------------------------------------------------------------------

def read_seed_factors(path=SEED_FIGURES):
    """The three factors' figures; a missing source, key or figure raises."""
    with open(path, "rb") as handle:
        tables = tomllib.load(handle)
    factors = {}
    for source in NOISE_ARG:
        table = tables.get(source)
        if not isinstance(table, dict):
            raise BenchError(f"{path}: no [{source}] table")
        if set(table) != {"paper", "section", "term", "offset", "scale", "pole"}:
            raise BenchError(f"{path}: [{source}] holds {sorted(table)}")
        if not (isinstance(table["paper"], str) and table["paper"] and isinstance(table["section"], str)
                and table["section"]):
            raise BenchError(f"{path}: [{source}] names no paper or section")
        if table["term"] not in ("cells", "eps"):
            raise BenchError(f"{path}: [{source}] term {table['term']!r} is neither cells nor eps")
        for key in ("offset", "scale", "pole"):
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise BenchError(f"{path}: [{source}] {key} is not a number")
        factors[source] = table
    return factors


def seed_factor(source, eps, factors):
    if source not in factors:
        raise BenchError(f"unknown source {source}")
    figures = factors[source]
    term = CELLS if figures["term"] == "cells" else eps
    return figures["offset"] + figures["scale"] * term / (figures["pole"] - eps)


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def variance_with_error(samples, batches=BATCHES):
    """Variance and its relative standard error from batch means."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 10 * batches or not np.all(np.isfinite(samples)):
        raise BenchError("too few or unreadable samples")
    squares = (samples - samples.mean()) ** 2
    length = len(squares) // batches
    batch_values = squares[: length * batches].reshape(batches, length).mean(axis=1)
    variance = squares.mean()
    error = batch_values.std(ddof=1) / np.sqrt(batches) / variance
    return variance, error


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def compile_bench(workdir):
    sources = sorted(os.path.join(ROOT, "model", name)
                     for name in os.listdir(os.path.join(ROOT, "model")) if name.endswith(".sv"))
    binary = os.path.join(workdir, "tb_factors.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, *sources,
                    os.path.join(ROOT, "tb", "tb_factors.sv")], check=True)
    return binary


def run_model(binary, plusargs, out_file):
    """Runs tb_factors and returns its printed settings; raises on a failure."""
    result = subprocess.run(["vvp", "-n", binary, *plusargs, "+out=" + out_file],
                            capture_output=True, text=True)
    if result.returncode != 0 or "recorded = " not in result.stdout:
        raise BenchError("model run failed:\n" + result.stdout + result.stderr)
    settings = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            settings[name.strip()] = float(value)
    return settings


def run_case(binary, workdir, source, eps, seed, factors):
    out_file = os.path.join(workdir, f"{source}_{eps}.txt")
    plusargs = ["+mode=factors", f"+eps={eps}", f"+cycles={CYCLES[(source, eps)]}",
                f"+skip={int(30 / eps) + 100}", f"+noise_seed={seed}",
                f"+{NOISE_ARG[source]}={SIGMA_FS}"]
    settings = run_model(binary, plusargs, out_file)
    samples = np.loadtxt(out_file)
    if len(samples) != CYCLES[(source, eps)]:
        raise BenchError(f"{out_file}: {len(samples)} edges, {CYCLES[(source, eps)]} expected")
    variance, error = variance_with_error(samples)
    expected = seed_factor(source, settings["eps"], factors) * (SIGMA_FS * 1e-3) ** 2
    return variance, expected, error, settings["eps"]


def main():
    factors = read_seed_factors()
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="factors_")
    os.makedirs(workdir, exist_ok=True)
    binary = compile_bench(workdir)

    worst_err, worst_stat = 0.0, 0.0
    seed = 1
    for source in ("cells", "pfdcp", "ref"):
        for eps in EPS_VALUES:
            variance, expected, error, eps_model = run_case(binary, workdir, source, eps, seed, factors)
            seed += 1
            err_pct = 100.0 * (variance / expected - 1.0)
            tag = f"{source}_eps{int(round(eps * 100)):03d}"
            print(f"# {source} eps {eps_model:.4f}: variance {variance:.5f} ps^2, "
                  f"seed factor gives {expected:.5f} ps^2, statistical error {100 * error:.2f} %")
            print(f"{tag}_err_pct = {err_pct:.3f}")
            worst_err = max(worst_err, abs(err_pct))
            worst_stat = max(worst_stat, 100.0 * error)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"stat_err_pct = {worst_stat:.3f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"err_pct = {worst_err:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, OSError, ValueError, KeyError) as error:
        print(f"factors: {error}", file=sys.stderr)
        sys.exit(1)
