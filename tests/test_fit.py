# ---------------------------------------------------------------------------
# test_fit.py : arithmetic of the model fit
# ---------------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import fit  # noqa: E402
import measure  # noqa: E402
import step  # noqa: E402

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


def test_plusargs_carry_detector_ends():
    curves = {b: {vc: (1000 + 100 * b + 250 * vc) * 1e-12 for vc in fit.VC_POINTS} for b in range(8)}
    pump = {0: {"icp_ua": 300.0}, 8: {"icp_ua": 600.0, "ical_ua": 3.0, "iappr_ua": 24.6},
            15: {"icp_ua": 900.0}, "cf_pf": 5.0, "preset_min_v": -0.41, "preset_mid_v": 0.0,
            "preset_max_v": 0.39, "rail_v": 1.6}
    detector = {0: {"pfd_gain": 1.12, "pfd_offset_ps": -0.5, "pfd_kick_ps": 14.0},
                15: {"pfd_gain": 1.3, "pfd_offset_ps": 0.4, "pfd_kick_ps": 11.0}}
    args, fitted = fit.model_plusargs(curves, pump, detector)
    assert args["pfd_gain_c0"] == 1.12 and args["pfd_gain_c15"] == 1.3
    assert args["pfd_offset_c15_ps"] == 0.4 and args["pfd_kick_c0_ps"] == 14.0
    assert {"pfd_gain_c0", "pfd_kick_c15_ps", "pfd_offset_c0_ps"} <= set(fitted)
    assert "pfd_gain_c0" not in fit.model_plusargs(curves, pump)[0]


# ===========================================================================
# Detector
# ===========================================================================

def detector_data(path, gain, offset, kick, period=1e-9, icp_ua=600.0, cf_pf=5.0, step=5e-12):
    """vc of a detector run: each cycle's charge lands 0.5 T after its reference edge, as a width times I_CP / C_f.

    Arm's cycle carries 0.1 of the kick, the first comparison 0.8 and the next one the rest and the offset.
    """
    start = fit.reference_params()["ref_td"]
    phases = fit.detector_phases()
    widths = [0.0, 0.0, 0.1 * kick, 0.8 * kick, offset + 0.1 * kick] + [offset] * (fit.DETECTOR_WARM - 5)
    widths += [offset - gain * phase for phase in phases[fit.DETECTOR_WARM:]]
    volts = [width * icp_ua * 1e-6 / (cf_pf * 1e-12) for width in widths]
    rows = ["time v(vcp) v(vcn) v(up) v(dn)"]
    stop = start + (len(phases) + 1.2) * period
    for index in range(int(stop / step) + 1):
        t = index * step
        vc = sum(v for n, v in enumerate(volts) if t >= start + (n + 0.5) * period)
        rows.append(f"{t:.6e} {1.2 + vc / 2:.9f} {1.2 - vc / 2:.9f} 0 0")
    path.write_text("\n".join(rows) + "\n")


def test_detector_figures_known_terms(tmp_path):
    detector_data(tmp_path / "detector.data", gain=1.25, offset=-0.8e-12, kick=15e-12)
    found = fit.detector_figures(str(tmp_path), 1e9, 600.0, 5.0)
    assert found["gain"] == pytest.approx(1.25, rel=1e-3)
    assert found["offset"] == pytest.approx(-0.8e-12, abs=0.01e-12)
    assert found["kick"] == pytest.approx(15e-12, abs=0.01e-12)
    assert found["in_phase"] == pytest.approx(-0.8e-12, abs=0.01e-12)


def test_detector_terms_in_ps_at_the_trim(tmp_path):
    pump = {0: {"icp_ua": 300.0}, 15: {"icp_ua": 900.0}, "cf_pf": 5.0}
    assert fit.detector_current(pump, 15) == pytest.approx(900.0)
    assert fit.detector_current(pump, 5) == pytest.approx(500.0)
    detector_data(tmp_path / "detector.data", gain=1.1, offset=0.5e-12, kick=-12e-12, icp_ua=500.0)
    terms = fit.detector_terms(str(tmp_path), 1e9, 5, pump)
    assert terms["pfd_gain"] == pytest.approx(1.1, rel=1e-3)
    assert terms["pfd_offset_ps"] == pytest.approx(0.5, abs=0.01)
    assert terms["pfd_kick_ps"] == pytest.approx(-12.0, abs=0.01)


def test_detector_figures_bad_runs_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        fit.detector_figures(str(tmp_path), 1e9, 600.0, 5.0)
    detector_data(tmp_path / "detector.data", gain=0.1, offset=0.0, kick=0.0)
    with pytest.raises(fit.FitError):
        fit.detector_figures(str(tmp_path), 1e9, 600.0, 5.0)
    detector_data(tmp_path / "detector.data", gain=1.2, offset=0.0, kick=600e-12)
    with pytest.raises(fit.FitError):
        fit.detector_figures(str(tmp_path), 1e9, 600.0, 5.0)
    (tmp_path / "detector.data").write_text("time v(vcp) v(up)\n0 1.2 0\n1e-9 1.2 0\n")
    with pytest.raises(fit.FitError):
        fit.detector_figures(str(tmp_path), 1e9, 600.0, 5.0)
    (tmp_path / "detector.data").write_text("time v(vcp) v(vcn)\n0 1.2 1.2\n1e-9 x 1.2\n")
    with pytest.raises(measure.MeasureError):
        fit.detector_figures(str(tmp_path), 1e9, 600.0, 5.0)


def test_step_band_nearest_or_short():
    at_zero = [890e-12, 986e-12, 1076e-12, 1168e-12]
    assert fit.step_band(at_zero, 1e-9) == (1, 1e-9)
    band, period = fit.step_band(at_zero, 1e-9, 30e-12)
    assert band == 1 and period == pytest.approx(1016e-12)
    band, period = fit.step_band(list(reversed(at_zero)), 1e-9, 30e-12)
    assert band == 2 and period == pytest.approx(1016e-12)
    band, period = fit.step_band(at_zero, 1e-9, 10e-12)
    assert band == 2 and period == pytest.approx(1086e-12)
    with pytest.raises(fit.FitError):
        fit.step_band(at_zero, 1e-9, 30e-12, 1010e-12)
    with pytest.raises(fit.FitError):
        fit.step_band(at_zero, 1.3e-9, 30e-12)


def test_run_batch_one_folder_a_run(tmp_path):
    deck = "one run\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"{marker}\"\n.endc\n.end\n"
    logs, cpu = fit.run_batch(str(tmp_path), [(f"r{k}", deck.format(marker="r done"), "r done") for k in range(3)])
    assert sorted(logs) == ["r0", "r1", "r2"] and sorted(cpu) == ["r0", "r1", "r2"]
    assert all((tmp_path / f"r{k}" / f"r{k}.log").exists() for k in range(3))
    failed = set()
    logs, _ = fit.run_batch(str(tmp_path), [("good", deck.format(marker="r done"), "r done"),
                                            ("bad", deck.format(marker="other"), "r done")], failed)
    assert failed == {"bad"} and "good" in logs
    with pytest.raises(fit.FitError):
        fit.run_batch(str(tmp_path), [("bad", deck.format(marker="other"), "r done")])


def test_run_batch_on_a_full_machine_runs_one_at_a_time(tmp_path, monkeypatch):
    deck = "one run\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"{marker}\"\n.endc\n.end\n"
    seen = []
    monkeypatch.setattr(fit.cores, "may_start", lambda own: seen.append(own) or own == 0)
    logs, _ = fit.run_batch(str(tmp_path), [(f"r{k}", deck.format(marker="r done"), "r done") for k in range(3)])
    assert sorted(logs) == ["r0", "r1", "r2"]
    assert set(seen) <= {0, 1}


# ===========================================================================
# Band union and references
# ===========================================================================

CURVES = {0: {vc: (800 + 500 * vc) * 1e-12 for vc in fit.VC_POINTS},
          1: {vc: (1100 + 500 * vc) * 1e-12 for vc in fit.VC_POINTS}}


def test_band_union_edges_and_offset():
    # a lead of 3 ps: the sampler sees the line against T - 3 ps
    low, high = fit.band_union(CURVES, 3.0)
    assert low == pytest.approx(603e-12)
    assert high == pytest.approx(1303e-12)
    assert fit.held(CURVES, 1000e-12, 3.0)
    assert not fit.held(CURVES, 602e-12, 3.0)
    assert fit.held(CURVES, 604e-12, 3.0)
    assert fit.held(CURVES, 1302e-12, 3.0)
    assert not fit.held(CURVES, 1304e-12, 3.0)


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


def test_edge_references_take_more_edges():
    references = fit.edge_references(CURVES, 0.0, (700e-12,))
    periods = sorted(1e-6 / f for f in references)
    assert len(periods) == 12
    assert periods[:4] == pytest.approx([600e-12 * 0.95, 600e-12 * 0.98, 600e-12 * 1.02, 600e-12 * 1.05])
    assert periods[4:8] == pytest.approx([700e-12 * 0.95, 700e-12 * 0.98, 700e-12 * 1.02, 700e-12 * 1.05])


# ===========================================================================
# Out-of-band truth
# ===========================================================================

def test_union_ends_take_the_settled_slots():
    delays = [e * 1e-12 for e in (597.0, 600.0, 600.4, 1300.0, 1500.0, 1500.6)]
    assert fit.union_ends(delays) == pytest.approx((600.4e-12, 1500.6e-12))


@pytest.mark.parametrize("delays", [
    (597.0, 600.0, 602.0, 1300.0, 1500.0, 1500.6),      # band 0 still moving
    (597.0, 600.0, 600.4, 1300.0, 1497.0, 1500.6),      # band 7 still moving
    (600.0, 600.4, 1300.0, 1500.0, 1500.6),             # a slot missing
    (1600.0, 1600.0, 1600.4, 1300.0, 1500.0, 1500.6),   # ends the wrong way round
])
def test_union_ends_unsettled_or_short_fails(delays):
    with pytest.raises(fit.FitError):
        fit.union_ends([e * 1e-12 for e in delays])


def test_truth_union_offset_is_a_data_lead():
    truth = {"ends": {27.0: (600e-12, 1400e-12), -40.0: (580e-12, 1380e-12)}, "temp": 27.0, "offset_ps": 3.0}
    assert fit.truth_union(truth) == pytest.approx((603e-12, 1403e-12))
    assert fit.truth_union(truth, -40.0) == pytest.approx((583e-12, 1383e-12))
    with pytest.raises(KeyError):
        fit.truth_union(truth, 125.0)


def test_loop_figures_union_not_a_range_fails():
    results = in_band_results([0.06] * 9, [1.5] * 9)
    with pytest.raises(fit.FitError):
        fit.loop_figures(results, (1390e-12, 910e-12))


def header_file(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.lib models.lib mos_tt\n" + text + ".param vdd=2.5\n")
    return {"header": str(path), "dir": str(tmp_path), "netlist": str(tmp_path / "cells.spice")}


def test_header_at_another_temperature(tmp_path):
    told = header_file(tmp_path, ".temp 27\n")
    assert fit.corner_temperature(told) == 27.0
    copy = open(fit.header_at(told, -40.0)).read()
    assert ".temp -40\n" in copy and ".temp 27" not in copy and "mos_tt" in copy


@pytest.mark.parametrize("text", ["", ".temp 27\n.temp 125\n", ".temp hot\n"])
def test_header_without_one_temperature_fails(tmp_path, text):
    told = header_file(tmp_path, text)
    with pytest.raises(fit.FitError):
        fit.corner_temperature(told)
    with pytest.raises(fit.FitError):
        fit.header_at(told, 125.0)


def test_sampler_deck_keeps_its_title_and_takes_the_corner(tmp_path):
    told = header_file(tmp_path, ".temp 27\n")
    lines = fit.sampler_deck(told).split("\n")
    assert lines[0].startswith("samp bench")
    assert lines[1] == f".include {told['header']}" and lines[2] == f".include {told['netlist']}"
    assert f".include {fit.ROOT}/benches/refclk.inc" in lines
    assert lines.count(".options klu") == 1


def test_sampler_deck_runs_one_polarity(tmp_path):
    told = header_file(tmp_path, ".temp 27\n")
    both = fit.sampler_deck(told)
    assert ".csparam pol_first = 0" in both and ".csparam pol_last = 1" in both
    for polarity in (0, 1):
        lines = fit.sampler_deck(told, polarity).split("\n")
        assert f".csparam pol_first = {polarity}" in lines and f".csparam pol_last = {polarity}" in lines


# ===========================================================================
# Noise operating points
# ===========================================================================

def test_lock_vc_known_answer():
    curve = {vc: (1000 + 500 * vc) * 1e-12 for vc in fit.VC_POINTS}
    assert fit.lock_vc(curve, 1100e-12) == pytest.approx(0.2)
    assert fit.lock_vc(curve, 850e-12) == pytest.approx(-0.3)


def test_lock_vc_outside_or_falling_fails():
    curve = {vc: (1000 + 500 * vc) * 1e-12 for vc in fit.VC_POINTS}
    with pytest.raises(fit.FitError):
        fit.lock_vc(curve, 1250e-12)
    falling = {vc: (1000 - 500 * vc) * 1e-12 for vc in fit.VC_POINTS}
    with pytest.raises(fit.FitError):
        fit.lock_vc(falling, 1000e-12)


SOURCES = {"cell_own_fs": 200.0, "bias_jitter_fs": 50.0, "rx_alone_fs": 150.0, "out_jitter_fs": 250.0,
           "c2c_jitter_fs": 155.0, "pfdcp_jitter_fs": 133.0}


def test_noise_plusargs_give_the_lead_cell_once():
    args = fit.noise_plusargs(SOURCES)
    assert args["rx_jitter_fs"] == pytest.approx(250.0)
    assert args["cell_jitter_fs"] == 200.0 and args["bias_jitter_fs"] == 50.0
    assert args["c2c_jitter_fs"] == 155.0


@pytest.mark.parametrize("name", sorted(SOURCES))
def test_noise_plusargs_missing_or_garbled_fail(name):
    missing = {key: value for key, value in SOURCES.items() if key != name}
    with pytest.raises(fit.FitError):
        fit.noise_plusargs(missing)
    with pytest.raises(fit.FitError):
        fit.noise_plusargs(SOURCES | {name: float("nan")})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sources_in_either_order(order):
    points = [("750mhz", {"cell_jitter_fs": 310.0, "out_jitter_fs": 240.0}),
              ("1000mhz", {"cell_jitter_fs": 290.0, "out_jitter_fs": 260.0})][::order]
    worst = fit.worst_sources(dict(points), ("cell_jitter_fs", "out_jitter_fs"))
    assert worst == {"cell_jitter_fs": 310.0, "out_jitter_fs": 260.0}


def test_worst_sources_missing_fails():
    with pytest.raises(fit.FitError):
        fit.worst_sources({"750mhz": {"cell_jitter_fs": 310.0}, "1000mhz": {}}, ("cell_jitter_fs",))
    with pytest.raises(fit.FitError):
        fit.worst_sources({}, ("cell_jitter_fs",))


# ===========================================================================
# Loop figures
# ===========================================================================

def result(ref_mhz, forced=0, lock_us=1.5, eps=0.06, oob=0, locked=1, stopped=0, ever=1):
    return {"ref_mhz": ref_mhz, "forced_fail": forced, "stopped": stopped, "lock_us": lock_us, "locked": locked,
            "ever_locked": ever, "band": 1, "trim": 8, "eps": eps, "oob": oob, "trim_fail_seen": forced}


WIDE_UNION = (910e-12, 1390e-12)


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
    figures = fit.loop_figures(in_band_results(eps, locks), WIDE_UNION)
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
    figures = fit.loop_figures(results, WIDE_UNION)
    assert figures["oob_errors"] == 3


def test_loop_figures_grade_by_a_given_band_test():
    # 1600 ps sits outside the union; a band test that holds it turns the unflagged run right and the flag wrong
    results = in_band_results([0.06] * 9, [1.5] * 9)
    results.append(result(1e6 / 1600, oob=0, locked=1, ever=1))
    assert fit.loop_figures(results, WIDE_UNION)["oob_errors"] == 1
    assert fit.loop_figures(results, WIDE_UNION, lambda period: period < 1700e-12)["oob_errors"] == 0
    results[-1]["oob"] = 1
    assert fit.loop_figures(results, WIDE_UNION, lambda period: period < 1700e-12)["oob_errors"] == 1


def test_loop_figures_missing_or_failed_runs_fail():
    results = in_band_results([0.06] * 9, [1.5] * 9)
    with pytest.raises(fit.FitError):
        fit.loop_figures(results[:-1], WIDE_UNION)
    unlocked = [dict(r) for r in results]
    unlocked[3]["lock_us"], unlocked[3]["locked"] = -1.0, 0
    with pytest.raises(fit.FitError):
        fit.loop_figures(unlocked, WIDE_UNION)
    no_retry = [dict(r) for r in results]
    no_retry[-1]["trim_fail_seen"] = 0
    with pytest.raises(fit.FitError):
        fit.loop_figures(no_retry, WIDE_UNION)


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


# ===========================================================================
# Phase step
# ===========================================================================

STEP_CURVE = {-0.4: 780e-12, -0.2: 880e-12, 0.0: 980e-12, 0.2: 1080e-12, 0.4: 1160e-12}
STEP_PUMP = {0: {"icp_ua": 320.0}, 15: {"icp_ua": 920.0}, "cf_pf": 5.0, "preset_mid_v": 0.0}


def test_lock_point_aims_the_trim():
    vc_lock, trim = step.lock_point(STEP_CURVE, STEP_PUMP, 1e-9)
    assert vc_lock == pytest.approx(0.04, abs=1e-6)
    # K_d 0.5 ns/V and I_CP = 320 uA + 40 uA a code: eps steps by 0.004 a code
    eps = (320 + 40 * trim) * 1e-6 * 0.5e-9 / 5e-12
    assert abs(eps - fit.TRIM_AIM) <= 0.002 + 1e-9


def test_start_error_at_mid_and_too_short_fails():
    error, shift = step.start_error(STEP_CURVE, STEP_PUMP, 0.04, 995e-12, 1e-9)
    assert shift == pytest.approx(-5e-12) and error == pytest.approx(25e-12)
    with pytest.raises(step.StepError):
        step.start_error(STEP_CURVE, STEP_PUMP, 0.04, 1002e-12, 1e-9)
    longer = {**STEP_CURVE, 0.0: 950e-12}
    error, _ = step.start_error(longer, STEP_PUMP, 0.1, step.curve_delay(longer, 0.1), 1e-9)
    assert error == pytest.approx(50e-12)


def test_settle_cycles_known_decay():
    # 40 ps to 1 ps at eps 0.1: ln(40) / -ln(0.9) = 35.01
    assert step.settle_cycles(40e-12, 0.1) == 36 + step.BASELINE
    assert step.settle_cycles(-40e-12, 0.1) == 36 + step.BASELINE
    assert step.settle_cycles(0.1e-12, 0.1) == step.BASELINE
    for eps in (0.0, 1.0, -0.1):
        with pytest.raises(step.StepError):
            step.settle_cycles(40e-12, eps)


def test_run_plan_sizes_from_cpu_per_ns():
    # the last compared edge, 92 periods after the source's 0.2 ns delay, and half a period more
    cycles, simulated_ns, cpu = step.run_plan(1e-9, 50, 40)
    assert cycles == pytest.approx(90.7)
    assert simulated_ns == pytest.approx(92.7)
    assert cpu == pytest.approx(92.7 * step.CPU_S_PER_NS)


def test_largest_difference_either_order_and_short_fails():
    a, b = [0.0, 0.5, 0.2], [0.0, 0.3, 0.25]
    assert step.largest_difference(a, b, 3) == pytest.approx(0.2)
    assert step.largest_difference(b, a, 3) == pytest.approx(0.2)
    with pytest.raises(step.StepError):
        step.largest_difference(a, b[:2], 3)
    with pytest.raises(step.StepError):
        step.normalized([1e-12] * 5, 4)
