# ---------------------------------------------------------------------------
# test_noise_sources.py : known answers for the noise arithmetic
# ---------------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_sources as noise  # noqa: E402

KT = 1.380649e-23 * 300.0


def log_grid(low, high, per_decade):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def write_spectrum(path, frequency, voltage, current, header="frequency onoise_spectrum inoise_spectrum"):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in zip(frequency, voltage, current):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# ============================================================================
# Integrals and slews
# ============================================================================

def test_white_density_over_a_band_and_a_slew(tmp_path):
    frequency = log_grid(1e4, 1e11, 10)
    path = tmp_path / "white.data"
    write_spectrum(path, frequency, [1e-16] * len(frequency), [1e-22] * len(frequency))
    frequency, voltage, _ = noise.read_spectrum(str(path))
    sigma = math.sqrt(noise.integrate(frequency, voltage, 1e4, 1e9 + 1e4))
    assert sigma == pytest.approx(math.sqrt(1e-7), rel=1e-9)
    assert noise.slew_jitter(sigma, -1e9) == pytest.approx(316.2278e-15, rel=1e-6)


def test_integral_inside_a_sweep_point():
    frequency = [1.0, 2.0, 4.0]
    density = [1.0, 3.0, 7.0]
    assert noise.integrate(frequency, density, 1.5, 3.0) == pytest.approx(5.25)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, density, 0.5, 3.0)


def test_resistor_noise_on_a_capacitor_is_kt_over_c():
    resistance, capacitance = 1e3, 1e-12
    frequency = log_grid(1e4, 1e14, 100)
    pole = 1 / (2 * math.pi * resistance * capacitance)
    density = [4 * KT * resistance / (1 + (f / pole) ** 2) for f in frequency]
    assert noise.integrate(frequency, density) == pytest.approx(KT / capacitance, rel=0.01)


# ============================================================================
# Impulse sensitivity
# ============================================================================

def test_constant_sensitivity_under_white_current_noise():
    gamma_value, duration, density = 1000.0, 100e-12, 1e-22
    count = 40
    offsets = [-duration + (index + 0.5) * duration / count for index in range(count)]
    gamma = [gamma_value] * count
    frequency = log_grid(1e4, 1e14, 200)
    expected = math.sqrt(density / 2 * gamma_value ** 2 * duration)
    weight = noise.sensitivity_spectrum(offsets, gamma, frequency)
    found = math.sqrt(noise.integrate(frequency, [density * w for w in weight]))
    assert found == pytest.approx(expected, rel=0.02)
    assert weight[0] == pytest.approx((gamma_value * duration) ** 2, rel=1e-6)


def test_kick_weights_cover_the_span():
    offsets = [-90e-12, -30e-12, -10e-12, -5e-12]
    weights = noise.kick_weights(offsets)
    assert sum(weights) == pytest.approx(offsets[-1] - offsets[0] + 30e-12 + 2.5e-12)
    with pytest.raises(noise.NoiseError):
        noise.kick_weights([0.0, -1e-12])


def test_pump_charge_noise_per_comparison():
    frequency = log_grid(1e4, 1e11, 10)
    period, t_on = 1e-9, 100e-12
    charge = noise.charge_noise(frequency, [5e-23] * len(frequency), [2e-24] * len(frequency), t_on, period)
    mean = 0.1 * 5e-23 + 0.9 * 2e-24
    assert charge == pytest.approx(math.sqrt(mean * (0.5 / period - 1e4) * period ** 2), rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.charge_noise(frequency, [1e-23] * len(frequency), [1e-23] * len(frequency), 2e-9, period)


def test_refined_crossing_of_a_coarse_sine():
    period, step = 1e-9, 25e-12
    time = [index * step for index in range(81)]
    signal = [math.sin(2 * math.pi * t / period + 0.3) for t in time]
    exact = (math.pi - 0.3) / (2 * math.pi) * period
    edge = noise.refined_crossings(time, signal, 0.0, False, 0.05)[0]
    assert abs(edge - exact) < 20e-15


# ============================================================================
# ngspice output that must not pass
# ============================================================================

def test_missing_or_garbled_spectrum_raises(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(str(tmp_path / "absent.data"))
    frequency = log_grid(1e4, 1e11, 10)
    cases = {
        "nan.data": ([1e-16] * (len(frequency) - 1) + [float("nan")], [1e-22] * len(frequency), None),
        "negative.data": ([1e-16] * len(frequency), [-1e-22] + [1e-22] * (len(frequency) - 1), None),
        "header.data": ([1e-16] * len(frequency), [1e-22] * len(frequency), "time v(a) v(b)"),
        "column.data": ([1e-16] * len(frequency), [1e-22] * len(frequency), "frequency onoise_spectrum other"),
    }
    for name, (voltage, current, header) in cases.items():
        path = tmp_path / name
        write_spectrum(path, frequency, voltage, current, header or "frequency onoise_spectrum inoise_spectrum")
        with pytest.raises(noise.NoiseError):
            noise.read_spectrum(str(path))
    path = tmp_path / "short.data"
    with open(path, "w") as handle:
        handle.write("frequency onoise_spectrum inoise_spectrum\n1e4 1e-16\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(str(path))


def test_device_contributions_must_be_non_negative(tmp_path):
    good = tmp_path / "good.detail"
    good.write_text("frequency = 1e6\nonoise_spectrum = 3e-16\nonoise_a = 1e-16\nonoise_b = 2e-16\n"
                    "onoise_c = 0\n")
    assert noise.check_detail(str(good))[0] == ("b", 2e-16)
    bad = tmp_path / "bad.detail"
    bad.write_text("onoise_a = 1e-16\nonoise_b = -2e-18\nonoise_c = 1e-17\n")
    with pytest.raises(noise.NoiseError):
        noise.check_detail(str(bad))
    empty = tmp_path / "empty.detail"
    empty.write_text("onoise_total = 1e-6\ninoise_total = 1e-9\n")
    with pytest.raises(noise.NoiseError):
        noise.check_detail(str(empty))


def test_printed_values_and_failed_runs():
    output = "vod = 3.2e-3\nicp_a = 6.1e-04\nnoise_cp_done = 1\n"
    assert noise.echoed(output, "icp_a") == pytest.approx(6.1e-4)
    with pytest.raises(noise.NoiseError):
        noise.echoed(output, "c2c_crossing_v")
    with pytest.raises(noise.NoiseError):
        noise.echoed("rx_balance_v = nan\n", "rx_balance_v")
    noise.check_output(output, "noise_cp_done", "cp_noise")
    with pytest.raises(noise.NoiseError):
        noise.check_output(output, "noise_rx_done", "rx_noise")
    with pytest.raises(noise.NoiseError):
        noise.check_output("Error: no such vector onoise_spectrum\nnoise_cp_done = 1\n", "noise_cp_done", "cp")
    with pytest.raises(noise.NoiseError):
        noise.check_output(output, "noise_cp_done", "cp_noise", returncode=1)


def test_template_fields_must_all_be_filled():
    with pytest.raises(noise.NoiseError):
        noise.fill("noise_cp.sp", {"HEADER": "h", "NETLIST": "n"})


# ============================================================================
# Operating points and the shared bias share
# ============================================================================

def test_operating_point_known_and_default():
    point = noise.operating_point(750e6, 5, 0.0123, 5)
    assert point == {"fref": 750e6, "band": 5, "vc": 0.0123, "trim": 5}
    assert noise.operating_point() == {"fref": 1e9, "band": 3, "vc": 0.0, "trim": 8}
    told = {"vdd_lo": "1.2", "band": 5, "vc": 0.2}
    assert noise.band_fields(told) == {"BAND0": "1.2", "BAND1": "0", "BAND2": "1.2"}
    assert noise.control_levels(told) == pytest.approx((1.3, 1.1))


@pytest.mark.parametrize("args", [(2e9, 3, 0.0, 8), (1e9, 8, 0.0, 8), (1e9, 2.5, 0.0, 8), (1e9, 3, 0.5, 8),
                                  (1e9, 3, float("nan"), 8), (1e9, 3, 0.0, 16)])
def test_operating_point_outside_the_line_fails(args):
    with pytest.raises(noise.NoiseError):
        noise.operating_point(*args)


def test_shared_share_known_answer():
    assert noise.shared_share(5.0, 4.0, "cell") == pytest.approx(3.0)
    assert noise.shared_share(4.0, 4.02, "cell") == 0.0
    with pytest.raises(noise.NoiseError):
        noise.shared_share(4.0, 4.5, "cell")


def test_slots_go_to_the_lowest_rank_first():
    import threading
    import time

    slots, order = noise.Slots(1), []

    def take(rank, label):
        with slots.hold(rank):
            order.append(label)

    with slots.hold(0):
        threads = [threading.Thread(target=take, args=(rank, label)) for rank, label in ((2, "late"), (0, "first"))]
        for thread in threads:
            thread.start()
            time.sleep(0.1)
    for thread in threads:
        thread.join()
    assert order == ["first", "late"]


def test_slots_past_the_first_wait_for_a_free_core(monkeypatch):
    import threading
    import time

    machine = {"free": False}
    monkeypatch.setattr(noise.cores, "may_start", lambda taken: taken == 0 or machine["free"])
    slots, order = noise.Slots(3, spacing=0.05), []

    def take(label):
        with slots.hold(0):
            order.append(label)

    with slots.hold(0):
        order.append("first")
        second = threading.Thread(target=take, args=("second",))
        second.start()
        time.sleep(0.3)
        assert order == ["first"]          # the machine is full: a second place is not handed out
        machine["free"] = True
        second.join(timeout=5)
        assert order == ["first", "second"]
    with slots.hold(0):                    # with none taken, a place is handed out whatever the load
        machine["free"] = False
        order.append("alone")
    assert order[-1] == "alone"


def test_no_operating_point_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.measure_points(str(tmp_path), "h", "n", {}, {})


def test_held_line_deck_takes_band_steps():
    fields = {name: "x" for name in ("HEADER", "NETLIST", "ROOT", "FREF", "VCP_PWL", "VCN_PWL", "OPTIONS", "SAVE",
                                     "TSTEP", "TSTOP", "DATA")}
    with pytest.raises(noise.NoiseError):
        noise.fill("noise_line.sp", fields)
    fields |= {f"BAND{bit}_PWL": "0 0 1n 1.2" for bit in range(3)}
    assert "pwl(0 0 1n 1.2)" in noise.fill("noise_line.sp", fields)


def test_running_line_retries_a_failed_dc_point(tmp_path, monkeypatch):
    tried = []

    def fake_run(workdir, name, text, marker):
        tried.append(text)
        if len(tried) == 1:
            (tmp_path / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise noise.NoiseError(f"{name}: ngspice exit 1")
        return "done", 1.0

    monkeypatch.setattr(noise, "run_deck", fake_run)
    monkeypatch.setattr(noise, "fill", lambda template, fields: fields["OPTIONS"])
    assert noise.run_tran(str(tmp_path), "line", "noise_line.sp", {}, "done") == ("done", 1.0)
    assert tried == list(noise.TRAN_OPTIONS[:2])
    assert (tmp_path / "line.0.log").exists()


def test_running_line_other_failures_are_not_retried(tmp_path, monkeypatch):
    def fake_run(workdir, name, text, marker):
        (tmp_path / f"{name}.log").write_text("Error: timestep too small\n")
        raise noise.NoiseError(f"{name}: ngspice exit 1")

    monkeypatch.setattr(noise, "run_deck", fake_run)
    monkeypatch.setattr(noise, "fill", lambda template, fields: fields["OPTIONS"])
    with pytest.raises(noise.NoiseError):
        noise.run_tran(str(tmp_path), "line", "noise_line.sp", {}, "done")


def test_shared_deck_runs_once_for_both_points(tmp_path, monkeypatch):
    runs = []

    def fake_run(workdir, name, text, marker):
        runs.append(workdir)
        for product in (f"{name}.sp", f"{name}.log", "pfd_low.data"):
            with open(os.path.join(workdir, product), "w") as handle:
                handle.write(workdir)
        return "done", 3.0

    monkeypatch.setattr(noise, "run_deck", fake_run)
    monkeypatch.setattr(noise, "SHARED", {})
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir()
    second.mkdir()
    assert noise.run_shared(str(first), "pfd_noise", "deck", "done", ("pfd_low.data",)) == ("done", 3.0)
    assert noise.run_shared(str(second), "pfd_noise", "deck", "done", ("pfd_low.data",)) == ("done", 0.0)
    assert runs == [str(first)]
    assert (second / "pfd_low.data").read_text() == str(first)


def test_shared_deck_failure_reaches_every_point(tmp_path, monkeypatch):
    def fake_run(workdir, name, text, marker):
        raise noise.NoiseError(f"{name}: ngspice exit 1")

    monkeypatch.setattr(noise, "run_deck", fake_run)
    monkeypatch.setattr(noise, "SHARED", {})
    for folder in ("a", "b"):
        (tmp_path / folder).mkdir()
        with pytest.raises(noise.NoiseError):
            noise.run_shared(str(tmp_path / folder), "pfd_noise", "deck", "done", ())
