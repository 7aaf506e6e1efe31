import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from analysis.measure import (
    average,
    bias_settle,
    crossings,
    envelope,
    frequency,
    overlap,
    peak,
    read_wrdata,
    settle_time,
)

RUN = Path(__file__).resolve().parents[1] / "build" / "measure_test"
F0 = 2.44e9


@pytest.fixture
def folder(request):
    path = RUN / request.node.name
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def uneven_time(cycles, points, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.6, 1.4, int(cycles * points))
    steps *= cycles / (F0 * np.sum(steps))
    return np.concatenate(([0.0], np.cumsum(steps)))


def write(path, text):
    path.write_text(text)
    return path


# reading wrdata tables

def test_read_wrdata_columns(folder):
    path = write(folder / "run.txt",
                 " time            v(p)            i(vdd)\n"
                 " 0.000000e+00  1.0e-01  -2.0e-03\n"
                 " 1.000000e-12  2.0e-01  -3.0e-03\n"
                 " 3.000000e-12  4.0e-01  -5.0e-03\n")
    data = read_wrdata(path, ["time", "i(vdd)", "v(p)"])
    assert list(data) == ["time", "i(vdd)", "v(p)"]
    np.testing.assert_array_equal(data["time"], [0, 1e-12, 3e-12])
    np.testing.assert_array_equal(data["v(p)"], [0.1, 0.2, 0.4])
    np.testing.assert_array_equal(data["i(vdd)"], [-2e-3, -3e-3, -5e-3])


@pytest.mark.parametrize("text, message", [
    ("time v(p)\n0 1\n1e-12 2\n", "no column"),
    ("time v(p) v(n)\n0 1 2\n1e-12 x 3\n", "not a number"),
    ("time v(p) v(n)\n0 1 2\n1e-12 nan 3\n", "not finite"),
    ("time v(p) v(n)\n0 1 2\n1e-12 3\n", "cells"),
    ("time v(p) v(n)\n", "no rows"),
    ("", "empty"),
    ("time v(p) v(n)\n0 1 2\n2e-12 1 2\n1e-12 1 2\n", "does not increase"),
    ("time v(p) v(n)\n0 1 2\n0 1 2\n", "does not increase"),
])
def test_read_wrdata_rejects(folder, text, message):
    path = write(folder / "run.txt", text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path, ["time", "v(n)"])


def test_read_wrdata_missing_file(folder):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(folder / "absent.txt", ["time"])


# crossings and frequency

def test_crossings_edges_and_level():
    t = uneven_time(10.25, 37)
    v = np.sin(2 * np.pi * F0 * t)
    rise = crossings(t, v)
    fall = crossings(t, v, edge="fall")
    period = 1 / F0
    np.testing.assert_allclose(rise, np.arange(1, 11) * period, atol=period * 2e-3)
    np.testing.assert_allclose(fall, (np.arange(10) + 0.5) * period, atol=period * 2e-3)

    # at level 0.5 the rising edge is at phase pi/6, the falling one at 5 pi/6
    upper = crossings(t, v, level=0.5)
    lower = crossings(t, v, level=0.5, edge="fall")
    np.testing.assert_allclose(upper[:3], (np.arange(3) + 1 / 12) * period, atol=period * 2e-3)
    np.testing.assert_allclose(lower[:3], (np.arange(3) + 5 / 12) * period, atol=period * 2e-3)


def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, 3.0, -3.0])
    np.testing.assert_allclose(crossings(t, v), [0.5])
    np.testing.assert_allclose(crossings(t, v, level=2.0), [2.0])
    np.testing.assert_allclose(crossings(t, v, edge="fall"), [3.5])


def test_crossings_reject():
    with pytest.raises(ValueError, match="edge"):
        crossings([0, 1], [0, 1], edge="both")
    with pytest.raises(ValueError, match="equal length"):
        crossings([0, 1, 2], [0, 1])


def test_frequency_of_uneven_sinusoid():
    t = uneven_time(200, 23)
    v = 0.6 * np.sin(2 * np.pi * F0 * t + 1.0)
    measured = frequency(t, v, 5e-9, t[-1])
    assert measured == pytest.approx(F0, rel=1e-5)


def test_frequency_counts_only_rising_crossings_in_window():
    t = uneven_time(20, 40)
    v = np.sin(2 * np.pi * F0 * t)
    assert frequency(t, v, 1.9 / F0, 4.1 / F0) == pytest.approx(F0, rel=1e-4)
    with pytest.raises(ValueError, match="at least 3"):
        frequency(t, v, 2.1 / F0, 4.1 / F0)
    with pytest.raises(ValueError, match="at least 3"):
        frequency(t, np.full_like(t, 0.2), 0, t[-1])


# envelope and settling

@pytest.mark.parametrize("amplitude", [0.35, 1.2])
def test_envelope_of_sinusoid(amplitude):
    t = np.arange(0, 50 / F0, 1 / (20 * F0))
    v = amplitude * np.sin(2 * np.pi * F0 * t + 0.4)
    t_env, a_env = envelope(t, v)
    assert len(t_env) == 99
    np.testing.assert_allclose(a_env, amplitude, rtol=1e-3)

    # peaks of |v| fall where the phase is pi/2 plus a multiple of pi
    phase = 2 * np.pi * F0 * t_env + 0.4
    np.testing.assert_allclose(np.mod(phase, np.pi), np.pi / 2, atol=0.01)


def test_envelope_of_uneven_sinusoid():
    t = uneven_time(50, 20)
    v = 0.8 * np.sin(2 * np.pi * F0 * t)
    _, a_env = envelope(t, v)
    np.testing.assert_allclose(a_env, 0.8, rtol=1e-3)


def test_settle_time_of_rising_envelope():
    tau = 4e-9
    t = uneven_time(400, 24)
    v = 0.5 * (1 - np.exp(-t / tau)) * np.sin(2 * np.pi * F0 * t)
    t_env, a_env = envelope(t, v)
    settle, final = settle_time(t_env, a_env, t_start=0.0, final_window=20e-9)
    assert final == pytest.approx(0.5, rel=2e-3)
    assert settle == pytest.approx(tau * math.log(10), abs=0.3 / F0)


def test_settle_time_of_falling_envelope_from_start():
    # overshoot of 1.5 times the final value, inside 10% after tau ln 5
    tau = 3e-9
    start = 2e-9
    t_env = np.arange(start, 150e-9, 0.5 / F0)
    a_env = 0.6 * (1 + 0.5 * np.exp(-(t_env - start) / tau))
    settle, final = settle_time(t_env, a_env, t_start=start, final_window=20e-9)
    assert final == pytest.approx(0.6, rel=1e-4)
    assert settle == pytest.approx(tau * math.log(5), rel=1e-3)


def test_settle_time_band():
    tau = 3e-9
    t_env = np.arange(0, 150e-9, 0.5 / F0)
    a_env = 1 - np.exp(-t_env / tau)
    settle, _ = settle_time(t_env, a_env, 0.0, band=0.02, final_window=20e-9)
    assert settle == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settle_time_rejects():
    t_env = np.arange(0, 100e-9, 0.2e-9)
    rising = 1 - np.exp(-t_env / 3e-9)
    with pytest.raises(ValueError, match="last point"):
        settle_time(t_env, np.where(t_env > 99e-9, 2.0, rising), 0.0, final_window=5e-9)
    with pytest.raises(ValueError, match="final window"):
        settle_time(t_env, rising, 0.0, final_window=0.0)
    with pytest.raises(ValueError, match="final window"):
        settle_time([], [], 0.0)
    with pytest.raises(ValueError, match="never leaves"):
        settle_time(t_env, np.ones_like(t_env), 0.0)


# bias settling of several nodes

def bias_ramps(t, start, tau_first, tau_second):
    rise = lambda tau: np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)
    return {"vbn": 0.8 * rise(tau_first), "vbc": 1.2 * rise(tau_second)}


@pytest.mark.parametrize("tau_vbn, tau_vbc, worst", [(1e-9, 3e-9, "vbc"), (3e-9, 1e-9, "vbn")])
def test_bias_settle_names_the_slowest_node(tau_vbn, tau_vbc, worst):
    t = np.linspace(0, 60e-9, 6001)
    nodes = bias_ramps(t, 1e-9, tau_vbn, tau_vbc)
    settle, name, times = bias_settle(t, nodes, 1e-9, 55e-9, 60e-9)
    assert name == worst
    assert settle == pytest.approx(3e-9 * math.log(50), rel=1e-3)
    assert min(times.values()) == pytest.approx(1e-9 * math.log(50), rel=1e-3)


def test_bias_settle_of_overshoot_and_undershoot():
    # 10% off at the start, so inside 2% after tau ln 5 from either side
    t = np.linspace(0, 40e-9, 401)
    decay = np.exp(-t / 2e-9)
    nodes = {"high": 0.7 * (1 + 0.1 * decay), "low": 1.1 * (1 - 0.1 * decay)}
    settle, name, times = bias_settle(t, nodes, 0.0, 35e-9, 40e-9)
    assert times["high"] == pytest.approx(2e-9 * math.log(5), rel=1e-3)
    assert times["low"] == pytest.approx(2e-9 * math.log(5), rel=1e-3)
    assert settle == pytest.approx(2e-9 * math.log(5), rel=1e-3)


def test_bias_settle_of_node_inside_band():
    t = np.linspace(0, 20e-9, 201)
    settle, name, _ = bias_settle(t, {"vbn": 0.8 + 0.01 * np.sin(t * 1e9)}, 0.0, 15e-9, 20e-9)
    assert (settle, name) == (0.0, "vbn")


def test_bias_settle_rejects():
    t = np.linspace(0, 60e-9, 601)
    ramp = bias_ramps(t, 1e-9, 1e-9, 3e-9)["vbn"]
    with pytest.raises(ValueError, match="no bias node"):
        bias_settle(t, {}, 0.0, 55e-9, 60e-9)
    with pytest.raises(ValueError, match="end of the final window"):
        bias_settle(t, {"vbn": np.where(t > 59.5e-9, 1.0, ramp)}, 0.0, 55e-9, 60e-9)
    with pytest.raises(ValueError, match="not inside the data"):
        bias_settle(t, {"vbn": ramp}, 0.0, 55e-9, 70e-9)
    with pytest.raises(ValueError, match="not before the final window"):
        bias_settle(t, {"vbn": ramp}, 56e-9, 55e-9, 60e-9)
    with pytest.raises(ValueError, match="0 V"):
        bias_settle(t, {"vbn": np.zeros_like(t)}, 0.0, 55e-9, 60e-9)
    with pytest.raises(ValueError, match="equal length"):
        bias_settle(t, {"vbn": ramp[:-1]}, 0.0, 55e-9, 60e-9)


# overlap of adjacent codes

def test_overlap_least_first():
    low = [2.30e9, 2.34e9, 2.40e9, 2.46e9]
    high = [2.35e9, 2.43e9, 2.49e9, 2.55e9]
    value, code = overlap(low, high)
    assert value == pytest.approx(0.01e9)
    assert code == 0


def test_overlap_least_last():
    low = [2.30e9, 2.34e9, 2.40e9, 2.485e9]
    high = [2.37e9, 2.43e9, 2.49e9, 2.55e9]
    value, code = overlap(low, high)
    assert value == pytest.approx(0.005e9)
    assert code == 2


def test_overlap_gap_is_negative():
    value, code = overlap([2.30e9, 2.40e9], [2.38e9, 2.50e9])
    assert value == pytest.approx(-0.02e9)
    assert code == 0


@pytest.mark.parametrize("low, high, message", [
    ([2.3e9, 2.4e9], [2.45e9], "equal length"),
    ([2.3e9], [2.45e9], "at least 2"),
    ([2.3e9, 2.5e9], [2.45e9, 2.48e9], "code 1"),
    ([2.3e9, float("nan")], [2.45e9, 2.5e9], "not finite"),
])
def test_overlap_rejects(low, high, message):
    with pytest.raises(ValueError, match=message):
        overlap(low, high)


# average and peak

def test_average_of_current_step():
    # 1 mA until 7 ns, then 3 mA, sampled unevenly
    rng = np.random.default_rng(3)
    t = np.unique(np.concatenate(([0, 7e-9, 7.001e-9, 20e-9], rng.uniform(0, 20e-9, 500))))
    current = np.where(t <= 7e-9, 1e-3, 3e-3)
    assert average(t, current, 2e-9, 12e-9) == pytest.approx((5 * 1e-3 + 5 * 3e-3) / 10, rel=1e-3)
    assert average(t, current, 8e-9, 18e-9) == pytest.approx(3e-3, rel=1e-9)
    assert average(t, -current, 0, 5e-9) == pytest.approx(-1e-3, rel=1e-9)


def test_average_of_ramp_on_uneven_steps():
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    assert average(t, 2 * t, 0.5, 9.0) == pytest.approx(9.5)


def test_average_rejects_empty_window():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="empty window"):
        average(t, t, 0.5e-9, 0.5e-9)
    with pytest.raises(ValueError, match="empty window"):
        average(t, t, 0.6e-9, 0.4e-9)
    with pytest.raises(ValueError, match="not inside"):
        average(t, t, 0.5e-9, 2e-9)


def test_peak_of_negative_and_positive_swings():
    # offset swings, larger on the positive side first and on the negative side after 5 ns
    t = np.linspace(0, 10e-9, 1001)
    swing = 0.6 * np.sin(2 * np.pi * 1e9 * t)
    v = np.where(t < 5e-9, 0.3 + swing, -0.1 - swing)
    assert peak(t, v, 0, 4.9e-9) == pytest.approx(0.9, rel=1e-6)
    assert peak(t, v, 5.1e-9, 10e-9) == pytest.approx(0.7, rel=1e-6)
    assert peak(t, -v, 0, 4.9e-9) == pytest.approx(0.9, rel=1e-6)
    with pytest.raises(ValueError, match="no sample"):
        peak(t, v, 3.0001e-9, 3.0002e-9)
