import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9


def approach(t, final, tau):
    return final * (1 - np.exp(-t / tau))


# smoothing

def test_smoothed_removes_step_to_step_ringing():
    t = np.arange(0, 200 * NS, 0.5 * NS)
    ringing = 0.3 + 0.01 * (-1) ** np.arange(t.size)
    grid, values = bias.smoothed(t, ringing, 5 * NS)
    np.testing.assert_allclose(values, 0.3, atol=1e-3)
    assert grid[0] == pytest.approx(4.5 * NS, abs=0.1 * NS)


def test_smoothed_keeps_a_slow_ramp():
    t = np.linspace(0, 100 * NS, 1001)
    grid, values = bias.smoothed(t, t / NS, 2 * NS)
    # a trailing box average lags by half its width
    np.testing.assert_allclose(values, grid / NS - 0.9, atol=0.02)


@pytest.mark.parametrize("t, y", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
    ([0.0], [1.0]),
])
def test_smoothed_rejects_garbled_waveforms(t, y):
    with pytest.raises(MeasureError):
        bias.smoothed(t, y, 0.5)


def test_smoothed_rejects_a_window_longer_than_the_run():
    with pytest.raises(MeasureError):
        bias.smoothed([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 3.0)


# start-up time

def test_startup_time_of_one_exponential():
    t = np.arange(0, 1000 * NS, 0.1 * NS)
    tau = 20 * NS
    found = bias.startup_time(t, {"ibgm": approach(t, 6e-6, tau)}, 0.02, 1 * NS)
    assert found == pytest.approx(tau * np.log(1 / 0.02), abs=1.5 * NS)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_startup_time_takes_the_slowest_trace_in_either_order(order):
    t = np.arange(0, 1000 * NS, 0.1 * NS)
    shapes = {"fast": approach(t, 1e-6, 5 * NS), "slow": approach(t, 0.3, 40 * NS)}
    traces = {name: shapes[name] for name in order}
    found = bias.startup_time(t, traces, 0.02, 1 * NS)
    assert found == pytest.approx(40 * NS * np.log(50), abs=1.5 * NS)


def test_startup_time_tolerance_is_relative_to_each_final_value():
    t = np.arange(0, 1000 * NS, 0.1 * NS)
    tau = 20 * NS
    small = bias.startup_time(t, {"ibhold": approach(t, 1e-6, tau)}, 0.02, 1 * NS)
    large = bias.startup_time(t, {"ibgm": approach(t, 6e-6, tau)}, 0.02, 1 * NS)
    assert small == pytest.approx(large, abs=0.2 * NS)


def test_startup_time_fails_when_a_trace_is_still_moving():
    t = np.arange(0, 1000 * NS, 0.1 * NS)
    with pytest.raises(MeasureError):
        bias.startup_time(t, {"vmid": 0.3 * t / t[-1]}, 0.02, 1 * NS)


def test_startup_time_fails_on_a_dead_output():
    t = np.arange(0, 100 * NS, 0.1 * NS)
    with pytest.raises(MeasureError):
        bias.startup_time(t, {"ibgm": np.zeros(t.size)}, 0.02, 1 * NS)


def test_startup_time_needs_traces():
    with pytest.raises(MeasureError):
        bias.startup_time(np.arange(10.0), {}, 0.02, 1.0)


# logic driver

def test_driver_inverts_so_the_pin_gets_the_level_asked_for():
    high = bias.driver("en", "en", 1, 0.7)
    low = bias.driver("en", "en", 0, 0.7)
    assert high[0].split()[-1] == "0"
    assert float(low[0].split()[-1]) == pytest.approx(0.7)
    assert any(line.startswith("Nd") and "pmos_lvt" in line for line in high)
