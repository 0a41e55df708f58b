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


def clock(delay, cycles=40, swing=0.3):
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
            columns[name] = [value if t < 20e-9 else 1e-5 * math.sin(t * 7e11)
                             for t, value in zip(columns["time"], columns[name])]
        write(path, columns)
        assert measure.main(["spe", path, "--period", "1e-9"]) == 1
