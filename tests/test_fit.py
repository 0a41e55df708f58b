# ---------------------------------------------------------------------------
# test_fit.py : arithmetic of the model fit
# ---------------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import fit  # noqa: E402

PERIOD = 1 / fit.LINE_FREF


# ===========================================================================
# Line
# ===========================================================================

def tap_columns(delays, edges, step=2e-12):
    """Differential taps whose falling crossings sit at edge + 100 ps + k * delay / 8, sampled every step."""
    stop = edges[-1] + 3e-9
    count = int(stop / step)
    columns = {"time": [n * step for n in range(count)]}
    for k in range(9):
        crossings = [edge + 100e-12 + k * delay / 8 for edge, delay in zip(edges, delays)]
        positive, negative = [], []
        for t in columns["time"]:
            # high before each crossing, low for 1.5 ns after it
            level = 0.3
            for crossing in crossings:
                if 0 <= t - crossing < 1.5e-9:
                    level = -0.3 * math.tanh((t - crossing) / 15e-12)
                    break
            positive.append(level / 2)
            negative.append(-level / 2)
        columns[f"v(tap{k}p)"] = positive
        columns[f"v(tap{k}n)"] = negative
    return columns


def test_line_delays_known_edges():
    delays = [900e-12, 1250e-12]
    edges, switches, _ = fit.line_schedule(2, PERIOD)
    measured = fit.line_delays(tap_columns(delays, edges), edges, switches, PERIOD)
    assert measured == pytest.approx(delays, abs=0.2e-12)


def test_line_delays_missing_edge_fails():
    edges, switches, _ = fit.line_schedule(2, PERIOD)
    columns = tap_columns([900e-12, 1250e-12], edges[:1])
    with pytest.raises(fit.FitError):
        fit.line_delays(columns, edges, switches, PERIOD)


def test_line_points_reverse_each_band():
    points = fit.line_points((2, 3))
    assert points[:5] == [(2, vc) for vc in fit.VC_POINTS]
    assert points[5:] == [(3, vc) for vc in reversed(fit.VC_POINTS)]
    assert points[4][1] == points[5][1]


def test_pwl_holds_then_steps():
    text = fit.pwl([1.0, 2.0], [5e-9, 9e-9])
    numbers = [float(word) for word in text.split()]
    assert numbers == pytest.approx([0, 1.0, 5e-9, 1.0, 5.05e-9, 2.0])


# ===========================================================================
# Pump
# ===========================================================================

def test_rail_known_curve_and_worst_side():
    # falls to 0.9 at vc = +1.5 V going up and at -1.2 V going down
    up = {round(v / 100, 6): 1.0 - 0.1 * (v / 150) ** 2 for v in range(-200, 201, 10)}
    assert fit.rail(up, +1) == pytest.approx(1.5, abs=0.01)
    down = {round(v / 100, 6): 1.0 - 0.1 * (v / 120) ** 2 for v in range(-200, 201, 10)}
    assert fit.rail(down, -1) == pytest.approx(1.2, abs=0.01)


def test_rail_never_reached_fails():
    flat = {round(v / 100, 6): 1.0 for v in range(-100, 101, 10)}
    with pytest.raises(fit.FitError):
        fit.rail(flat, +1)


def test_read_sweep_and_leg_current(tmp_path):
    rows = ["v-sweep i(vmp) i(vmn)"]
    rows += [f"{v:.2f} {1e-6:.6e} {2e-6:.6e}" for v in (-0.1, 0.0, 0.1)]
    (tmp_path / "p_c8_l0.data").write_text("\n".join(rows) + "\n")
    rows = ["v-sweep i(vmp) i(vmn)"]
    rows += [f"{v:.2f} {1e-6:.6e} {(2e-6 + 600e-6 * (1 - v)):.6e}" for v in (-0.1, 0.0, 0.1)]
    (tmp_path / "p_c8_l1.data").write_text("\n".join(rows) + "\n")
    up = fit.leg_current(str(tmp_path), "p", 8, 1, "i(vmn)")
    assert up[0.0] == pytest.approx(600e-6)
    assert up[0.2] == pytest.approx(540e-6)
    assert up[-0.2] == pytest.approx(660e-6)


def test_read_sweep_garbled_fails(tmp_path):
    path = tmp_path / "bad.data"
    path.write_text("v-sweep i(vmp) i(vmn)\n0.0 1e-6\n")
    with pytest.raises(fit.FitError):
        fit.read_sweep(str(path))
    path.write_text("time v(a)\n0.0 1.0\n")
    with pytest.raises(fit.FitError):
        fit.read_sweep(str(path))
    with pytest.raises(fit.FitError):
        fit.read_sweep(str(tmp_path / "missing.data"))


def test_printed_missing_or_garbled_fails():
    assert fit.printed("cf_pf = 5.02\n", "cf_pf") == pytest.approx(5.02)
    with pytest.raises(fit.FitError):
        fit.printed("vcm_v = 1.2\n", "cf_pf")
    with pytest.raises(fit.FitError):
        fit.printed("cf_pf = five\n", "cf_pf")
    with pytest.raises(fit.FitError):
        fit.printed("cf_pf = 5\ncf_pf = 6\n", "cf_pf")


def test_plusargs_from_pump():
    curves = {b: {vc: (1000 + 100 * b + 250 * vc) * 1e-12 for vc in fit.VC_POINTS} for b in range(8)}
    pump = {0: {"icp_ua": 300.0}, 8: {"icp_ua": 600.0, "ical_ua": 3.0, "iappr_ua": 24.6},
            15: {"icp_ua": 900.0}, "cf_pf": 5.0, "preset_min_v": -0.41, "preset_mid_v": 0.0,
            "preset_max_v": 0.39, "rail_v": 1.6}
    args, fitted = fit.model_plusargs(curves, pump)
    assert args["cp_k_cal"] == pytest.approx(200.0)
    assert args["cp_appr_gain"] == pytest.approx(8.2)
    assert args["cp_sink_floor_v"] == pytest.approx(0.4)
    assert args["line_b3_p4_ps"] == pytest.approx(1400.0)
    assert args["line_b0_p0_ps"] == pytest.approx(900.0)
    assert "samp_offset_ps" not in fitted


# ===========================================================================
# Band union and references
# ===========================================================================

CURVES = {0: {vc: (800 + 500 * vc) * 1e-12 for vc in fit.VC_POINTS},
          1: {vc: (1100 + 500 * vc) * 1e-12 for vc in fit.VC_POINTS}}


def test_band_union_edges_and_offset():
    low, high = fit.band_union(CURVES, 3.0)
    assert low == pytest.approx(597e-12)
    assert high == pytest.approx(1297e-12)
    assert fit.held(CURVES, 1000e-12, 3.0)
    assert not fit.held(CURVES, 598.5e-12 - 3e-12, 3.0)
    assert not fit.held(CURVES, 1300e-12, 3.0)


def test_gap_found_between_bands():
    apart = {0: {vc: (800 + 100 * vc) * 1e-12 for vc in fit.VC_POINTS},
             1: {vc: (1100 + 100 * vc) * 1e-12 for vc in fit.VC_POINTS}}
    gaps = fit.band_gaps(apart, 0.0)
    assert gaps == [pytest.approx((840e-12, 1060e-12))]
    assert len(fit.edge_references(apart, 0.0)) == 16
    assert fit.band_gaps(CURVES, 0.0) == []


def test_edge_references_straddle_each_edge():
    references = fit.edge_references(CURVES, 0.0)
    periods = sorted(1e-6 / f for f in references)
    assert periods == pytest.approx(sorted(edge * (1 + s * m) for edge in (600e-12, 1300e-12)
                                           for m in (0.02, 0.05) for s in (-1, 1)))
    held = [fit.held(CURVES, p, 0.0) for p in periods]
    assert held == [False, False, True, True, True, True, False, False]


# ===========================================================================
# Loop figures
# ===========================================================================

def result(ref_mhz, forced=0, lock_us=1.5, eps=0.06, oob=0, locked=1, stopped=0, ever=1):
    return {"ref_mhz": ref_mhz, "forced_fail": forced, "stopped": stopped, "lock_us": lock_us, "locked": locked,
            "ever_locked": ever, "band": 1, "trim": 8, "eps": eps, "oob": oob, "trim_fail_seen": forced}


WIDE = {0: {vc: (1150 + 600 * vc) * 1e-12 for vc in fit.VC_POINTS}}


def in_band_results(eps_values, lock_values):
    """One run a reference, then the forced retry at the reference whose lock took longest."""
    results = []
    for index, f in enumerate(fit.REFERENCES_MHZ):
        results.append(result(f, 0, lock_values[index], eps_values[index]))
    worst = max(range(len(lock_values)), key=lambda index: lock_values[index])
    results.append(result(fit.REFERENCES_MHZ[worst], 1, lock_values[worst] + 1.0, eps_values[worst]))
    return results


@pytest.mark.parametrize("order", [1, -1])
def test_loop_figures_pick_worst_in_either_order(order):
    eps = [0.05 + 0.005 * k for k in range(9)][::order]
    locks = [1.0 + 0.1 * k for k in range(9)][::order]
    figures = fit.loop_figures(in_band_results(eps, locks), WIDE, 0.0)
    assert figures["eps_min"] == pytest.approx(0.05)
    assert figures["eps_max"] == pytest.approx(0.09)
    assert figures["lock_us"] == pytest.approx(2.8)
    top = max(e * f for e, f in zip(eps, fit.REFERENCES_MHZ))
    assert figures["bw_mhz"] == pytest.approx(top / (2 * math.pi))
    assert figures["oob_errors"] == 0


def test_loop_figures_count_oob_errors():
    results = in_band_results([0.06] * 9, [1.5] * 9)
    results[0]["oob"] = 1                                   # flag on a held reference
    results.append(result(1e6 / 1600, oob=0, locked=0, ever=0))   # no flag outside every band
    results.append(result(1e6 / 1600, oob=1, locked=0, ever=1))   # flagged, but it locked on the way
    results.append(result(1e6 / 1600, oob=1, locked=0, ever=0))   # right
    figures = fit.loop_figures(results, WIDE, 0.0)
    assert figures["oob_errors"] == 3


def test_loop_figures_missing_or_failed_runs_fail():
    results = in_band_results([0.06] * 9, [1.5] * 9)
    with pytest.raises(fit.FitError):
        fit.loop_figures(results[:-1], WIDE, 0.0)
    unlocked = [dict(r) for r in results]
    unlocked[3]["lock_us"], unlocked[3]["locked"] = -1.0, 0
    with pytest.raises(fit.FitError):
        fit.loop_figures(unlocked, WIDE, 0.0)
    no_retry = [dict(r) for r in results]
    no_retry[-1]["trim_fail_seen"] = 0
    with pytest.raises(fit.FitError):
        fit.loop_figures(no_retry, WIDE, 0.0)


def test_parse_result_garbled_fails():
    line = ("result ref_mhz=750.0 forced_fail=0 stopped=0 lock_us=1.9 locked=1 ever_locked=1 band=5 trim=4 "
            "eps=0.06 oob=0 trim_fail_seen=0 error_ps=0.00 reports=0\n")
    assert fit.parse_result(line)["band"] == 5
    with pytest.raises(fit.FitError):
        fit.parse_result(line.replace("eps=0.06", "eps=x"))
    with pytest.raises(fit.FitError):
        fit.parse_result(line.replace(" oob=0", ""))
    with pytest.raises(fit.FitError):
        fit.parse_result("")
