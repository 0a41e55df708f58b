# ---------------------------------------------------------------------------
# test_loop.py : known answers for the loop bench's own steps
# ---------------------------------------------------------------------------
import os
import sys
import tempfile

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_codes_are_binary_lsb_first():
    assert loop.codes(5, 3, "BAND", 1.2) == {"BAND0": "1.2", "BAND1": "0", "BAND2": "1.2"}
    assert loop.codes(8, 4, "TRIM", 1.14)["TRIM3"] == "1.14"


def test_run_length_grows_as_the_gain_falls():
    fast, slow = loop.run_length(0.1, 30e-12), loop.run_length(0.04, 30e-12)
    assert 2 * loop.WINDOW < fast < slow
    ratio = 1 - 0.063
    cycles = loop.run_length(0.063, 30e-12)
    first = sum(30e-12 * ratio ** n for n in range(cycles - 64, cycles - 32)) / 32
    last = sum(30e-12 * ratio ** n for n in range(cycles - 32, cycles)) / 32
    assert first - last < loop.SETTLED_PS * 1e-12


def test_run_length_grows_with_the_start_error():
    assert loop.run_length(0.063, 120e-12) > loop.run_length(0.063, 30e-12) + 15


def test_run_length_refuses_a_dead_loop():
    with pytest.raises(loop.BenchError):
        loop.run_length(0.0005, 30e-12)


def test_fit_starts_at_the_first_comparison_near_lock():
    errors = [-100e-12 * 0.9 ** n + 0.2e-12 for n in range(120)]
    first = loop.fit_start(errors)
    assert abs(errors[first] - 0.2e-12) <= loop.FIT_FROM < abs(errors[first - 1] - 0.2e-12)


def test_fit_never_starts_before_the_third_comparison():
    errors = [1e-12, -20e-12] + [0.1e-12] * 100
    assert loop.fit_start(errors) == loop.FIT_SKIP


def test_fit_start_fails_when_nothing_comes_near():
    errors = [-200e-12 + (n % 2) * 400e-12 for n in range(100)]
    with pytest.raises(loop.BenchError):
        loop.fit_start(errors)


def columns_with_delay(delay, start=0.2e-9, period=1e-9, step=2e-12, cycles=6):
    time = [index * step for index in range(int(cycles * period / step))]

    def wave(offset):
        return [(-0.3 if t < offset else (0.3 if ((t - offset) % period) < period / 2 else -0.3)) for t in time]

    tap0, tap8 = wave(start), wave(start + delay)
    zero = [0.0] * len(time)
    return {"time": time, "v(xdut.tap0p)": tap0, "v(xdut.tap0n)": zero, "v(xdut.tap8p)": tap8,
            "v(xdut.tap8n)": zero}


@pytest.mark.parametrize("delay", [0.97e-9, 1.06e-9])
def test_line_delay_pairs_the_same_wavefront(delay):
    assert loop.line_delay(columns_with_delay(delay), 1e-9) == pytest.approx(delay, abs=3e-12)


def test_line_delay_fails_on_a_dead_line():
    columns = columns_with_delay(1e-9)
    columns["v(xdut.tap8p)"] = [0.0] * len(columns["time"])
    with pytest.raises(loop.BenchError):
        loop.line_delay(columns, 1e-9)


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "VDD", "VDD_LO", "FREF"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(loop.BenchError):
        loop.environment()


def test_resistor_only_nodes_of_one_cell():
    path = os.path.join(CASES, "resistor_nodes.spice")
    assert loop.resistor_only_nodes(path, "bias") == {"tap"}
    assert loop.resistor_only_nodes(path, "other") == {"lone"}


def told_for_decks(folder):
    return {"dir": folder, "header": "header.spice", "netlist": "cells.spice", "vdd": "2.5", "vdd_lo": "1.2",
            "period": 1e-9, "nodeset": os.path.join(folder, "bias.nodeset")}


@pytest.mark.parametrize("preset, levels", [("min", ("1.2", "0")), ("mid", ("0", "1.2")), ("max", ("1.2", "1.2"))])
def test_deck_holds_the_preset_open_and_releases_it_closed(preset, levels):
    with tempfile.TemporaryDirectory() as folder:
        text, _ = loop.deck_text(told_for_decks(folder), "x", 3, 8, preset, False, 2)
        assert f"Vp0    preset0 0 pwl(0 {levels[0]} {{tpre}} {levels[0]} {{tpre+30p}} {levels[0]})" in text
        assert f"Vp1    preset1 0 pwl(0 {levels[1]} {{tpre}} {levels[1]} {{tpre+30p}} {levels[1]})" in text
        assert ".param tpre = 2e-09" in text and "* no lock start" in text
        text, _ = loop.deck_text(told_for_decks(folder), "x", 3, 8, preset, True, 2)
        assert f"Vp0    preset0 0 pwl(0 {levels[0]} {{tpre}} {levels[0]} {{tpre+30p}} 0)" in text
        assert not [line for line in text.split("\n") if line.lower().startswith(".ic")]


def test_lock_deck_charges_the_filter_until_the_release(tmp_path):
    start = {"vcp": 1.21, "vcn": 1.18}
    text, stop = loop.deck_text(told_for_decks(str(tmp_path)), "lock", 3, 8, "min", True, 12, lock_start=start)
    assert ".param tpre = 5e-10" in text and f".param trel = {loop.LOCK_RELEASE * 1e-9!r}" in text
    assert "Vlockp lockp 0 dc 1.21" in text and "Blockp vcp 0 i = v(lockon)*(v(vcp) - v(lockp))" in text
    assert stop == pytest.approx((loop.LOCK_RELEASE + 12) * 1e-9)
    with pytest.raises(loop.BenchError):
        loop.deck_text(told_for_decks(str(tmp_path)), "lock", 3, 8, "mid", True, 12, lock_start=start)


def test_deck_takes_the_recipes_in_turn():
    with tempfile.TemporaryDirectory() as folder:
        first, stop = loop.deck_text(told_for_decks(folder), "x", 0, 0, "min", True, 10)
        later, _ = loop.deck_text(told_for_decks(folder), "x", 0, 0, "min", True, 10, recipe=1)
        assert f".option {loop.RECIPES[0][0]}\n* no start values" in first
        assert f".option {loop.RECIPES[1][0]}\n.include " + os.path.join(folder, "bias.nodeset") in later
        assert stop == pytest.approx(12e-9)


def test_chord_span_prefers_the_lower_span_where_v_min_reaches_it():
    assert loop.chord_span(0.85e-9, 1.2e-9, 1e-9) == (pytest.approx(8e-9 / 9), 1e-9)
    assert loop.chord_span(0.92e-9, 1.2e-9, 1e-9) == (1e-9, pytest.approx(8e-9 / 7))


def test_chord_span_fails_where_neither_fits():
    with pytest.raises(loop.BenchError):
        loop.chord_span(0.92e-9, 1.1e-9, 1e-9)


def linear_ramp(start, rate, cycles, period=1e-9):
    return [(n * period, start + rate * n) for n in range(cycles)]


def test_span_cycles_of_a_linear_ramp():
    # 0.5 ps a cycle across a span of 125 ps takes 250 cycles
    delays = linear_ramp(0.85e-9, 0.5e-12, 400)
    assert loop.span_cycles(delays, (0.875e-9, 1.0e-9), 1e-9) == pytest.approx(250, abs=1e-6)


def test_span_cycles_fails_on_a_ramp_that_stops_short():
    with pytest.raises(loop.BenchError):
        loop.span_cycles(linear_ramp(0.85e-9, 0.5e-12, 100), (0.875e-9, 1.0e-9), 1e-9)


@pytest.mark.parametrize("scale, code", [(1.0, 8), (16 / 20, 12), (16 / 12, 4)])
def test_trim_from_chord_known_answers(scale, code):
    eps8 = loop.EPS_TARGET * scale
    span = (8e-9 / 9, 1e-9)
    # the ramp grows the line by eps(8) T / 18 a cycle
    cycles = (span[1] - span[0]) / (eps8 * 1e-9 / loop.APPROACH_RATIO)
    found, trim = loop.trim_from_chord(cycles, span, 1e-9)
    assert found == pytest.approx(eps8)
    assert trim == code


def test_ramp_delays_pair_each_wavefront():
    columns = columns_with_delay(0.97e-9)
    delays = loop.ramp_delays(columns, 1e-9)
    assert len(delays) >= 2
    assert all(delay == pytest.approx(0.97e-9, abs=3e-12) for _, delay in delays)


def test_paused_deck_drops_the_control_block_and_adds_the_counter(tmp_path):
    text, _ = loop.deck_text(told_for_decks(str(tmp_path)), "loop", 3, 8, "min", True, 20)
    paused = loop.paused_deck(text)
    assert ".control" not in paused and "tran " not in paused
    assert "\nVpause pause 0 dc 0\n" in paused and paused.rstrip().endswith(".end")


def test_paused_deck_without_endc_fails():
    with pytest.raises(loop.BenchError):
        loop.paused_deck("title\n.control\ntran 1p 1n\n.end\n")


def decaying_columns(start_error, eps, cycles, period=1e-9, step=5e-12):
    """tap 0 on the reference, tap 8 off it by start_error (1 - eps)^n in cycle n."""
    time = [index * step for index in range(int((cycles + 4) * period / step))]

    def level(t, edges):
        # 20 ps ramps, so the crossings fall between time points
        near = [edge for edge in edges if edge <= t + period / 4]
        if not near:
            return -0.3
        phase = t - near[-1]
        slope = phase if phase < period / 4 else period / 2 - phase
        return 0.3 * max(-1.0, min(1.0, slope / 10e-12))

    tap0 = [(n + 0.5) * period for n in range(cycles + 4)]
    tap8 = [(n + 3.5) * period + start_error * (1 - eps) ** n for n in range(cycles)]
    zero = [0.0] * len(time)
    return {"time": time, "v(xdut.tap0p)": [level(t, tap0) for t in time], "v(xdut.tap0n)": zero,
            "v(xdut.tap8p)": [level(t, tap8) for t in time], "v(xdut.tap8n)": zero}


def test_settled_waits_for_two_agreeing_windows():
    short = decaying_columns(-40e-12, 0.09, 40)
    assert not loop.settled(short, 1e-9)
    early = decaying_columns(-40e-12, 0.09, 76)
    late = decaying_columns(-40e-12, 0.09, 150)
    assert not loop.settled(early, 1e-9)
    assert loop.settled(late, 1e-9)


def test_crossed_needs_both_ends_of_the_span():
    period = 1e-9
    for delay in (0.95e-9, 1.08e-9):
        assert loop.crossed(columns_with_delay(delay, cycles=8), (0.96e-9, 1.0e-9), period) is False


# ---- two-run scheme ----------------------------------------------------------

def test_spice_number_reads_scale_suffixes():
    assert loop.spice_number("0.2n") == pytest.approx(0.2e-9)
    assert loop.spice_number("30p") == pytest.approx(30e-12)
    assert loop.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(loop.BenchError):
        loop.spice_number("fast")


def test_delay_terms_pass_through_the_three_points():
    points = [(-0.4, 760e-12), (0.0, 973e-12), (0.4, 1153e-12)]
    c0, c1, c2 = loop.delay_terms(points)
    for vc, delay in points:
        assert c0 + c1 * vc + c2 * vc * vc == pytest.approx(delay, rel=1e-12)


def shape_of(t0=0.14e-9):
    return {"cm": 2.35, "half": 0.15, "steep": 1.0, "t0": t0, "vbn": 0.99}


def settle_points():
    return {"tap": [(-0.4, 760e-12), (0.0, 973e-12), (0.4, 1153e-12)],
            "b": [(-0.4, 761e-12), (0.0, 974e-12), (0.4, 1154e-12)]}


def test_line_model_drives_the_taps_the_converters_read_and_the_outputs():
    lines, terms = loop.line_model(settle_points(), {"tap": shape_of(), "b": shape_of(0.2e-9)}, 1e-9)
    sources = {line.split()[0] for line in lines if line[:1] in "BR"}
    for node in ("tap0", "tap8", "b0", "b8", "out", "div"):
        assert {f"B{node}p", f"B{node}n", f"R{node}p", f"R{node}n"} <= sources
    assert {f"Rs{bit}" for bit in range(1, 10)} <= sources
    assert terms == pytest.approx(loop.delay_terms(settle_points()["tap"]))
    # static and low until the first wavefront, so the DC point is the real line's
    tap8 = next(line for line in lines if line.startswith("Btap8p "))
    assert "? -1 :" in tap8 and "8/8*" in tap8


def test_line_model_refuses_a_line_that_leads_the_reference():
    with pytest.raises(loop.BenchError):
        loop.line_model(settle_points(), {"tap": shape_of(-0.2e-9 % 1e-9 - 0.9e-9), "b": shape_of()}, 1e-9)


class EveryNode(dict):
    def __contains__(self, key):
        return True

    def __getitem__(self, key):
        return 1.0


def told_with_cells(folder):
    circuits = os.path.join(os.path.dirname(__file__), "..", "circuits")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for name in sorted(os.listdir(circuits)):
            if name not in ("leodll.spice", "vcdl.spice"):
                handle.write(open(os.path.join(circuits, name)).read() + "\n")
    return {"dir": folder, "period": 1e-9, "netlist": netlist}


def test_tail_replicas_hold_every_left_out_tail(tmp_path):
    lines = loop.tail_replicas(told_with_cells(str(tmp_path)), EveryNode())
    many = sum(int(line.split("m=")[1]) for line in lines if line.startswith("XQtail"))
    # line 30, combiner 48, output buffer 5, sampler 26, divider 12
    assert many == 121
    assert all(line.startswith(("*", "Vctail", "XQtail", "XRtail")) for line in lines)


def test_tail_replicas_need_every_collector_level(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.tail_replicas(told_with_cells(str(tmp_path)), {"xdut.vbn": 0.9})


def test_settle_top_swaps_every_modelled_block(tmp_path):
    told = told_with_cells(str(tmp_path))
    path, _ = loop.settle_top(told, settle_points(), {"tap": shape_of(), "b": shape_of()}, EveryNode())
    text = open(path).read()
    instances = {line.split()[0].lower() for line in text.split("\n") if line[:1] and line[:1] in "xX"}
    assert not instances & set(loop.SETTLE_SWAPS)
    assert {"xpfd", "xcp", "xcf", "xc2c0", "xc2c8", "xbias"} <= instances
    assert ".subckt leodll_settle " in text and text.rstrip().endswith(".ends leodll_settle")


def lock_columns(counts, period=1e-9, step=5e-12):
    """tap 0 on the reference and an output with counts[k] rising edges in cycle k."""
    edges = []
    for cycle, count in enumerate(counts):
        edges += [(cycle + 0.5) * period + 60e-12 + index * period / count for index in range(count)]
    tap0 = [(cycle + 0.5) * period for cycle in range(len(counts) + 1)]
    time = [index * step for index in range(int((len(counts) + 0.6) * period / step))]

    def square(t, rises, width):
        return 0.3 if any(rise <= t < rise + width for rise in rises) else -0.3

    zero = [0.0] * len(time)
    return {"time": time, "v(outp)": [square(t, edges, 50e-12) for t in time], "v(outn)": zero,
            "v(xdut.tap0p)": [square(t, tap0, period / 2) for t in time], "v(xdut.tap0n)": zero}, tap0


def test_output_counts_four_edges_a_cycle():
    columns, tap0 = lock_columns([4] * 6)
    assert loop.output_counts(columns, tap0, 1e-9, 0.0) == [4] * 5


def test_output_counts_sees_a_missing_edge():
    columns, tap0 = lock_columns([4, 4, 3, 4, 4, 4])
    assert loop.output_counts(columns, tap0, 1e-9, 0.0) == [4, 4, 3, 4, 4]


def corrected_columns(sign, start_error=-10e-12, eps=0.1, gain=0.48e-9, cycles=12, period=1e-9):
    """decaying_columns with vc stepping after each tap 8 edge by sign * eps * error / gain."""
    columns = decaying_columns(start_error, eps, cycles, period)
    edges = [(n + 3.5) * period + start_error * (1 - eps) ** n for n in range(cycles)]
    levels, level = [], 0.0
    for edge in edges:
        level -= sign * eps * (edge - round(edge / period - 0.5) * period - 0.5 * period) / gain
        levels.append((edge + 100e-12, level))
    columns["v(vcp)"] = [next((value for moment, value in reversed(levels) if moment <= t), 0.0)
                         for t in columns["time"]]
    columns["v(vcn)"] = [0.0] * len(columns["time"])
    return columns


def test_corrections_pass_a_pump_that_moves_vc_toward_lock():
    steps, wrong = loop.corrections(corrected_columns(1), 1e-9, 3e-9, 0.0, 0.48e-9)
    assert len(steps) >= 8 and wrong == 0
    assert all(change > 0 for error, change in steps if error < -1e-12)


def test_corrections_count_a_pump_of_the_wrong_sign():
    steps, wrong = loop.corrections(corrected_columns(-1), 1e-9, 3e-9, 0.0, 0.48e-9)
    assert wrong == len([error for error, _ in steps if abs(error) >= loop.LOCK_SIGN_FLOOR]) > 0
