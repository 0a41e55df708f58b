# ---------------------------------------------------------------------------
# test_loop.py : known answers for the loop bench's own steps
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_codes_are_binary_lsb_first():
    assert loop.codes(5, 3, "BAND", 1.2) == {"BAND0": "1.2", "BAND1": "0", "BAND2": "1.2"}
    assert loop.codes(8, 4, "TRIM", 1.14)["TRIM3"] == "1.14"


def test_run_length_grows_as_the_gain_falls():
    fast, slow = loop.run_length(0.1), loop.run_length(0.04)
    assert 2 * loop.WINDOW < fast < slow
    ratio = 1 - 0.063
    cycles = loop.run_length(0.063)
    first = sum(loop.START_ERROR * ratio ** n for n in range(cycles - 64, cycles - 32)) / 32
    last = sum(loop.START_ERROR * ratio ** n for n in range(cycles - 32, cycles)) / 32
    assert first - last < loop.SETTLED_PS * 1e-12


def test_run_length_refuses_a_dead_loop():
    with pytest.raises(loop.BenchError):
        loop.run_length(0.0005)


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
