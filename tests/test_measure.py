# ---------------------------------------------------------------------------
# test_measure.py : known answers for the edge-timing figures
# ---------------------------------------------------------------------------
import math
import os
import sys
import tempfile

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

PERIOD = 1e-9
STEP = 5e-12


def clock(delay, cycles=80, swing=0.3):
    time = [index * STEP for index in range(int(cycles * PERIOD / STEP))]
    signal = [swing * math.sin(2 * math.pi * (t - delay) / PERIOD) for t in time]
    return time, signal


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def loop_file(folder, tap8_delay, prefix=""):
    time, tap0 = clock(0.0)
    _, tap8 = clock(tap8_delay)
    path = os.path.join(folder, "loop.data")
    name = f"v({prefix}tap"
    write(path, {"time": time, name + "0p)": [v / 2 for v in tap0], name + "0n)": [-v / 2 for v in tap0],
                 name + "8p)": [v / 2 for v in tap8], name + "8n)": [-v / 2 for v in tap8]})
    return path


def test_crossings_rising_and_falling():
    time, signal = clock(0.1e-9, cycles=3)
    rising = measure.crossings(time, signal)
    falling = measure.crossings(time, signal, rising=False)
    assert rising[0] == pytest.approx(0.1e-9, abs=0.05e-12)
    assert falling[0] == pytest.approx(0.6e-9, abs=0.05e-12)


@pytest.mark.parametrize("delay", [3e-12, -3e-12, 7.5e-12, -20e-12])
def test_spe_known_offset_either_sign(capsys, delay):
    with tempfile.TemporaryDirectory() as folder:
        path = loop_file(folder, delay)
        assert measure.main(["spe", path, "--period", "1e-9"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["spe_ps"]) == pytest.approx(abs(delay) * 1e12, abs=0.01)
    assert int(figures["spe_cycles"]) >= 32


def test_spe_window_counts_cycles():
    with tempfile.TemporaryDirectory() as folder:
        path = loop_file(folder, 2e-12)
        assert measure.main(["spe", path, "--period", "1e-9", "--from-time", "30e-9"]) == 1


def test_spe_needs_both_taps(capsys):
    with tempfile.TemporaryDirectory() as folder:
        time, tap0 = clock(0.0)
        path = os.path.join(folder, "loop.data")
        write(path, {"time": time, "v(tap0p)": tap0, "v(tap0n)": [0.0] * len(time)})
        assert measure.main(["spe", path, "--period", "1e-9"]) == 1
    assert "tap8p" in capsys.readouterr().err


def test_missing_file_fails():
    assert measure.main(["spe", "/nonexistent/loop.data", "--period", "1e-9"]) == 1


@pytest.mark.parametrize("tail", ["1.0e-8 0.1 garbage 0.2 0.3\n", "1.0e-8 0.1\n"])
def test_garbled_or_truncated_line_fails(tail):
    with tempfile.TemporaryDirectory() as folder:
        path = loop_file(folder, 2e-12)
        with open(path, "a") as handle:
            handle.write(tail)
        assert measure.main(["spe", path, "--period", "1e-9"]) == 1

def test_period_from_signoff_environment(capsys, monkeypatch):
    with tempfile.TemporaryDirectory() as folder:
        loop_file(folder, -4e-12)
        monkeypatch.setenv("SIGNOFF_DIR", folder)
        monkeypatch.setenv("SIGNOFF_FREF", "1e9")
        assert measure.main(["spe", "loop.data"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["spe_ps"]) == pytest.approx(4.0, abs=0.01)


def test_period_of_750_mhz():
    assert measure.reference_period({"SIGNOFF_FREF": "750000000.0"}) == pytest.approx(1.3333e-9, rel=1e-4)


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_FREF": "fast"}, {"SIGNOFF_FREF": "1"}])
def test_period_missing_or_garbled_fails(environment):
    with pytest.raises(measure.MeasureError):
        measure.reference_period(environment)


def test_taps_inside_an_instance(capsys):
    with tempfile.TemporaryDirectory() as folder:
        path = loop_file(folder, 6e-12, prefix="xdut.")
        assert measure.main(["spe", path, "--period", "1e-9"]) == 1
        assert measure.main(["spe", path, "--period", "1e-9", "--prefix", "xdut."]) == 0
    assert "spe_ps = 6.000" in capsys.readouterr().out


def test_noise_around_zero_gives_no_edge():
    time = [index * STEP for index in range(4000)]
    noise = [1e-4 * math.sin(index * 2.7) for index in range(4000)]
    assert measure.crossings(time, noise) == []


def test_dead_line_after_live_cycles_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = loop_file(folder, 2e-12)
        columns = measure.read_wrdata(path)
        for name in ("v(tap8p)", "v(tap8n)"):
            columns[name] = [value if t < 50e-9 else 1e-5 * math.sin(t * 7e11)
                             for t, value in zip(columns["time"], columns[name])]
        write(path, columns)
        assert measure.main(["spe", path, "--period", "1e-9"]) == 1


def decay(eps, start=-25e-12, final=1.5e-12, cycles=160):
    return [final + (start - final) * (1 - eps) ** n for n in range(cycles)]


@pytest.mark.parametrize("eps", [0.03, 0.063, 0.12])
def test_settling_finds_the_loop_gain(eps):
    result = measure.settling(decay(eps))
    assert result["eps"] == pytest.approx(eps, rel=0.01)
    assert result["final"] == pytest.approx(1.5e-12, abs=0.01e-12)


def test_settling_tells_a_slow_mode():
    errors = [e + 9e-12 * (1 - math.exp(-n / 300)) for n, e in enumerate(decay(0.063))]
    result = measure.settling(errors)
    assert not result["settled"]
    assert measure.settling(decay(0.063))["settled"]


def test_settling_needs_two_windows():
    with pytest.raises(measure.MeasureError):
        measure.settling(decay(0.063, cycles=60))


def test_phase_errors_keep_the_sign_of_a_short_line():
    tap0 = [n * PERIOD for n in range(1, 10)]
    tap8 = [t - 20e-12 for t in tap0]
    assert measure.phase_errors(tap0, tap8, PERIOD) == pytest.approx([-20e-12] * 9)
    assert measure.phase_errors(tap0, [t + 20e-12 for t in tap0], PERIOD) == pytest.approx([20e-12] * 9)


def test_loop_figures_from_a_settling_run(capsys):
    with tempfile.TemporaryDirectory() as folder:
        time, tap0 = clock(0.0, cycles=170)
        errors = decay(0.063, cycles=170)
        tap8 = []
        for t in time:
            cycle = min(int(t / PERIOD), len(errors) - 1)
            tap8.append(0.3 * math.sin(2 * math.pi * (t - errors[cycle]) / PERIOD))
        path = os.path.join(folder, "loop.data")
        write(path, {"time": time, "v(tap0p)": tap0, "v(tap0n)": [0.0] * len(time),
                     "v(tap8p)": tap8, "v(tap8n)": [0.0] * len(time)})
        assert measure.main(["spe", path, "--period", "1e-9"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["eps"]) == pytest.approx(0.063, rel=0.05)
    assert float(figures["spe_ps"]) == pytest.approx(1.5, abs=0.05)
