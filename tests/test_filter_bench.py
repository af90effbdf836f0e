import importlib
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
filter_bench = importlib.import_module("filter")
from measure import MeasureError  # noqa: E402

NS = 1e-9
US = 1e-6


# window mean

def test_window_mean_of_a_ramp():
    t = np.linspace(0, 10, 11)
    assert filter_bench.window_mean(t, 2 * t, 2.5, 6.5) == pytest.approx(9.0)


def test_window_mean_cancels_step_to_step_ringing():
    t = np.arange(0, 1000) * NS
    v = 0.3 + 0.002 * (-1) ** np.arange(t.size)
    assert filter_bench.window_mean(t, v, 100 * NS, 900 * NS) == pytest.approx(0.3, abs=1e-5)


@pytest.mark.parametrize("t0, t1", [(-1.0, 5.0), (5.0, 11.0), (6.0, 5.0)])
def test_window_mean_rejects_windows_outside_the_run(t0, t1):
    t = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        filter_bench.window_mean(t, t, t0, t1)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 2.0]),
])
def test_window_mean_rejects_garbled_waveforms(t, v):
    with pytest.raises(MeasureError):
        filter_bench.window_mean(t, v, 0.5, 1.5)


# preset levels

def preset_run(targets, taus, offsets, stop=6 * US):
    """vctrl that moves exponentially to each tap (plus an offset), one step every 2 us."""
    t = np.arange(0, stop + NS / 2, 1 * NS)
    taps = {name: np.full(t.size, level) for name, level in targets.items()}
    steps = [(2 * US * k, name) for k, name in enumerate(targets)]
    v = np.full(t.size, 0.3)
    for (start, name), tau, offset in zip(steps, taus, offsets):
        after = t >= start
        begin = v[after][0]
        goal = targets[name] + offset
        v[after] = goal + (begin - goal) * np.exp(-(t[after] - start) / tau)
    return t, v, taps, steps, stop


def test_preset_levels_error_and_settling():
    t, v, taps, steps, stop = preset_run({"vlo": 0.25, "vhi": 0.35, "vmid": 0.3},
                                         (100 * NS, 100 * NS, 100 * NS), (0.0, 0.0, 0.0))
    error, settle = filter_bench.preset_levels(t, v, taps, steps, stop, 100 * NS, 1e-3, 20 * NS)
    assert error == pytest.approx(0.0, abs=1e-6)
    # the 100 mV step from vlo to vhi is the slowest: tau ln(100), plus the smoothing lag
    assert settle == pytest.approx(100 * NS * np.log(100), abs=15 * NS)


@pytest.mark.parametrize("offsets, worst", [((0.4e-3, 0.0, -0.1e-3), 0.4e-3),
                                            ((0.1e-3, 0.0, -0.4e-3), 0.4e-3)])
def test_preset_levels_picks_the_worst_error_in_either_order(offsets, worst):
    t, v, taps, steps, stop = preset_run({"vlo": 0.25, "vhi": 0.35, "vmid": 0.3},
                                         (50 * NS, 50 * NS, 50 * NS), offsets)
    error, _ = filter_bench.preset_levels(t, v, taps, steps, stop, 100 * NS, 1e-3, 20 * NS)
    assert error == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("taus", [(300 * NS, 50 * NS, 50 * NS), (50 * NS, 50 * NS, 300 * NS)])
def test_preset_levels_picks_the_slowest_step_in_either_order(taus):
    t, v, taps, steps, stop = preset_run({"vlo": 0.25, "vmid": 0.3, "vhi": 0.35}, taus, (0, 0, 0))
    _, settle = filter_bench.preset_levels(t, v, taps, steps, stop, 100 * NS, 1e-3, 20 * NS)
    assert settle == pytest.approx(300 * NS * np.log(50), abs=20 * NS)


def test_preset_levels_fail_when_a_step_never_settles():
    t, v, taps, steps, stop = preset_run({"vlo": 0.25, "vhi": 0.35, "vmid": 0.3},
                                         (100 * NS, 100 * NS, 100 * NS), (0, 5e-3, 0))
    # vctrl ends 5 mV off vhi, so it never comes within 1 mV
    with pytest.raises(MeasureError):
        filter_bench.preset_levels(t, v, taps, steps, stop, 100 * NS, 1e-3, 20 * NS)


def test_preset_levels_need_every_tap_and_ordered_steps():
    t, v, taps, steps, stop = preset_run({"vlo": 0.25, "vhi": 0.35, "vmid": 0.3},
                                         (50 * NS, 50 * NS, 50 * NS), (0, 0, 0))
    del taps["vhi"]
    with pytest.raises(MeasureError):
        filter_bench.preset_levels(t, v, taps, steps, stop, 100 * NS, 1e-3, 20 * NS)
    taps["vhi"] = taps["vlo"]
    with pytest.raises(MeasureError):
        filter_bench.preset_levels(t, v, taps, list(reversed(steps)), stop, 100 * NS, 1e-3, 20 * NS)


# charge step

def test_charge_step_takes_out_the_drift():
    t = np.arange(0, 2 * US, 1 * NS)
    drift = 2e3            # 2 mV/us
    step = 20e-3
    v = 0.3 + drift * t + np.where(t > 1 * US, step, 0.0)
    found = filter_bench.charge_step(t, v, (0.5 * US, 0.9 * US), (1.2 * US, 1.8 * US))
    assert found == pytest.approx(step, rel=1e-3)


def test_charge_step_keeps_its_sign():
    t = np.arange(0, 2 * US, 1 * NS)
    v = 0.3 - np.where(t > 1 * US, 20e-3, 0.0)
    assert filter_bench.charge_step(t, v, (0.5 * US, 0.9 * US), (1.2 * US, 1.8 * US)) == pytest.approx(-20e-3)


def test_charge_step_rejects_overlapping_windows():
    t = np.arange(0, 2 * US, 1 * NS)
    with pytest.raises(MeasureError):
        filter_bench.charge_step(t, t, (0.5 * US, 1.3 * US), (1.2 * US, 1.8 * US))


# droop

@pytest.mark.parametrize("rate", [5.0, -5.0])
def test_droop_of_a_steady_leak_either_way(rate):
    t = np.linspace(0, 120 * US, 12001)
    v = 0.3 + rate * t          # 0.5 mV in 100 us
    found = filter_bench.droop(t, v, 10 * US, 100 * US, 100 * NS)
    assert found == pytest.approx(0.5e-3, rel=1e-3)


def test_droop_fails_when_the_run_is_too_short():
    t = np.linspace(0, 50 * US, 501)
    with pytest.raises(MeasureError):
        filter_bench.droop(t, np.full(t.size, 0.3), 1 * US, 100 * US, 100 * NS)


# logic driver

def test_driver_edges_are_inverted_and_timed():
    lines = filter_bench.driver("hold", "hold", [(0, 0), (1e-6, 1)], 0.7)
    points = [float(x) for x in lines[0].split("pwl(")[1].rstrip(")").split()]
    times, levels = points[0::2], points[1::2]
    # the inverter turns a falling source into a rising pin
    assert levels == pytest.approx([0.7, 0.7, 0.0])
    assert times == pytest.approx([0.0, 1e-6, 1e-6 + 20e-12])


def test_driver_with_no_edge_is_a_dc_source():
    lines = filter_bench.driver("vsel0", "vsel0", [(0, 1)], 0.7)
    assert lines[0].split()[-1] == "0"
