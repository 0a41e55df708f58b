# ---------------------------------------------------------------------------
# test_jitter.py : known answers for the model jitter figure
# ---------------------------------------------------------------------------
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import jitter  # noqa: E402

FREF_HZ = 1.0e9
CYCLES = 120000


def white_edges(sigma_ps, seed=3):
    rng = np.random.default_rng(seed)
    grid = np.arange(4) * 250.0 + 125.0
    return grid + sigma_ps * rng.standard_normal((CYCLES, 4))


def test_white_edge_noise_gives_its_sigma():
    assert jitter.rj_from_edges(white_edges(0.7), FREF_HZ) == pytest.approx(0.7, rel=0.02)


def test_wander_below_10_khz_is_left_out():
    cycle = np.arange(CYCLES)[:, None]
    slow = 5.0 * np.sin(2 * np.pi * 2.0e3 * cycle / FREF_HZ)
    assert jitter.rj_from_edges(white_edges(0.5) + slow, FREF_HZ) == pytest.approx(0.5, rel=0.03)


def test_tone_inside_the_band_counts_as_its_rms():
    cycle = np.arange(CYCLES)[:, None]
    tone = 2.0 * np.sin(2 * np.pi * 200.0e3 * cycle / FREF_HZ)
    assert jitter.rj_from_edges(white_edges(0.0) + tone, FREF_HZ) == pytest.approx(np.sqrt(2.0), rel=0.02)


def test_a_record_shorter_than_10_khz_fails():
    with pytest.raises(jitter.JitterError):
        jitter.rj_from_edges(white_edges(0.5)[:5000], FREF_HZ)


def test_missing_or_garbled_edges_fail(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_edges(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("125.1 375.0 625.2 875.3\n125.0 abc 625.1 875.0\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_edges(str(garbled))
    short = tmp_path / "short.txt"
    short.write_text("125.1 375.0 625.2\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_edges(str(short))
    with pytest.raises(jitter.JitterError):
        jitter.rj_from_edges(np.full((CYCLES, 4), np.nan), FREF_HZ)


def test_a_plusarg_without_its_sign_fails(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.rj_ps(["cell_jitter_fs=200"], FREF_HZ, str(tmp_path))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_output_noise_alone(tmp_path):
    value = jitter.rj_ps(["+out_jitter_fs=1000"], FREF_HZ, str(tmp_path), record_us=10.0, low_hz=100.0e3)
    assert value == pytest.approx(1.0, rel=0.05)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_bias_noise_is_shared_along_the_line(tmp_path):
    # taps 0, 2, 4 and 6 sit 1, 3, 5 and 7 cells down the line: 21 against 4 cell variances
    own = jitter.rj_ps(["+cell_jitter_fs=200"], FREF_HZ, str(tmp_path / "own"), record_us=10.0, low_hz=100.0e3)
    shared = jitter.rj_ps(["+bias_jitter_fs=200"], FREF_HZ, str(tmp_path / "shared"), record_us=10.0,
                          low_hz=100.0e3)
    assert shared / own == pytest.approx((21 / 4) ** 0.5, rel=0.15)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_converter_noise_reaches_the_output(tmp_path):
    quiet = jitter.rj_ps(["+pfdcp_jitter_fs=100"], FREF_HZ, str(tmp_path / "pfd"), record_us=10.0, low_hz=100.0e3)
    both = jitter.rj_ps(["+pfdcp_jitter_fs=100", "+c2c_jitter_fs=100"], FREF_HZ, str(tmp_path / "c2c"),
                        record_us=10.0, low_hz=100.0e3)
    assert both / quiet == pytest.approx(3 ** 0.5, rel=0.15)
