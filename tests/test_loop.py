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
        assert f"Vp0    preset0 0 pwl(0 {levels[0]} {{trel}} {levels[0]} {{trel+30p}} {levels[0]})" in text
        assert f"Vp1    preset1 0 pwl(0 {levels[1]} {{trel}} {levels[1]} {{trel+30p}} {levels[1]})" in text
        text, _ = loop.deck_text(told_for_decks(folder), "x", 3, 8, preset, True, 2)
        assert f"Vp0    preset0 0 pwl(0 {levels[0]} {{trel}} {levels[0]} {{trel+30p}} 0)" in text
        assert not [line for line in text.split("\n") if line.lower().startswith(".ic")]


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
