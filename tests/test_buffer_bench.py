import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import buffer  # noqa: E402
from measure import MeasureError, crossings, quad_error_deg  # noqa: E402

PS = 1e-12
PERIOD = 250 * PS


def square(duty, count=8, start=100 * PS, period=PERIOD, edge=20 * PS, step=0.25 * PS):
    """Sampled clock from 0 to 1 with linear edges, 0-100 % over edge."""
    rises = start + period * np.arange(count)
    pairs = buffer.phase_pwl(rises, rises + duty * period, 0.0, 1.0, edge)
    t = np.arange(0, start + (count + 1) * period, step)
    times, values = zip(*pairs)
    return t, np.interp(t, times, values), rises


# delays

def test_delays_known_answer():
    source = np.array([1, 2, 3]) * PERIOD
    assert buffer.delays(source, source + 21 * PS, PERIOD) == pytest.approx([21 * PS] * 3)


def test_delays_take_the_next_edge_not_the_previous():
    source = np.array([1, 2, 3]) * PERIOD
    target = np.array([0, 1, 2, 3]) * PERIOD + 30 * PS
    assert buffer.delays(source, target, PERIOD) == pytest.approx([30 * PS] * 3)


def test_delays_fail_without_a_following_edge():
    with pytest.raises(MeasureError):
        buffer.delays([1e-9, 2e-9], [1.1e-9], PERIOD)


def test_delays_fail_beyond_a_period():
    with pytest.raises(MeasureError):
        buffer.delays([1e-9], [1e-9 + 1.5 * PERIOD], PERIOD)


def test_delays_reject_garbled_input():
    with pytest.raises(MeasureError):
        buffer.delays([2e-9, 1e-9], [3e-9], PERIOD)
    with pytest.raises(MeasureError):
        buffer.delays(None, [3e-9], PERIOD)


# duty cycle

def test_duty_known_answer():
    rises = np.arange(6) * PERIOD
    assert buffer.duty_cycle(rises, rises + 0.45 * PERIOD) == pytest.approx(0.45)


def test_duty_swapped_edges_read_the_complement():
    rises = np.arange(6) * PERIOD
    falls = rises + 0.4 * PERIOD
    # the low phase seen from the falls is 60 %
    assert buffer.duty_cycle(falls, rises[1:]) == pytest.approx(0.6)


def test_duty_from_a_waveform():
    t, v, _ = square(0.48)
    duty = buffer.duty_cycle(crossings(t, v, 0.5, "rise"), crossings(t, v, 0.5, "fall"))
    assert duty == pytest.approx(0.48, abs=0.002)


def test_duty_fails_on_a_missing_fall():
    rises = np.arange(4) * PERIOD
    falls = (rises + 0.5 * PERIOD)[[0, 2]]
    with pytest.raises(MeasureError):
        buffer.duty_cycle(rises, falls)


def test_worst_duty_error_both_orders():
    assert buffer.worst_duty_error([0.49, 0.523, 0.5]) == pytest.approx(2.3)
    assert buffer.worst_duty_error([0.5, 0.523, 0.49]) == pytest.approx(2.3)
    assert buffer.worst_duty_error([0.51, 0.47]) == pytest.approx(3.0)
    assert buffer.worst_duty_error([0.47, 0.51]) == pytest.approx(3.0)


def test_worst_duty_error_rejects_garbled_input():
    with pytest.raises(MeasureError):
        buffer.worst_duty_error([])
    with pytest.raises(MeasureError):
        buffer.worst_duty_error([0.5, 48.0])


# transition times

def test_transition_known_answer():
    t, v, _ = square(0.5, edge=30 * PS)
    rise = buffer.transition_times(t, v, 0.2, 0.8, "rise")
    fall = buffer.transition_times(t, v, 0.2, 0.8, "fall")
    assert rise == pytest.approx(18 * PS, abs=0.3 * PS)
    assert fall == pytest.approx(18 * PS, abs=0.3 * PS)


def test_transition_tells_rise_from_fall():
    # 20 ps rises and 40 ps falls
    t = np.arange(0, 1800) * PS
    pairs = [(0.0, 0.0)]
    for r in 100 * PS + PERIOD * np.arange(6):
        pairs += [(r - 10 * PS, 0.0), (r + 10 * PS, 1.0), (r + 105 * PS, 1.0), (r + 145 * PS, 0.0)]
    times, values = zip(*pairs)
    v = np.interp(t, times, values)
    assert buffer.transition_times(t, v, 0.2, 0.8, "rise") == pytest.approx(12 * PS, abs=0.3 * PS)
    assert buffer.transition_times(t, v, 0.2, 0.8, "fall") == pytest.approx(24 * PS, abs=0.3 * PS)


def test_transition_drops_a_runt():
    t = np.arange(0, 400) * PS
    v = np.interp(t, [0, 100 * PS, 110 * PS, 120 * PS, 200 * PS, 220 * PS],
                  [0.0, 0.0, 0.5, 0.0, 0.0, 1.0])
    assert buffer.transition_times(t, v, 0.2, 0.8, "rise") == pytest.approx([12 * PS], abs=0.3 * PS)


def test_transition_rejects_bad_levels_and_edges():
    t, v, _ = square(0.5)
    with pytest.raises(MeasureError):
        buffer.transition_times(t, v, 0.8, 0.2, "rise")
    with pytest.raises(MeasureError):
        buffer.transition_times(t, v, 0.2, 0.8, "up")
    with pytest.raises(MeasureError):
        buffer.transition_times(t, np.zeros_like(t), 0.2, 0.8, "rise")


def test_distinct_times_keep_the_last_of_a_repeat():
    wave = {"time": np.array([0.0, 1.0, 1.0, 1.0, 2.0]), "v(quad)": np.array([0, 1, 2, 3, 4.0])}
    kept = buffer.distinct_times(wave)
    assert list(kept["time"]) == [0.0, 1.0, 2.0]
    assert list(kept["v(quad)"]) == [0, 3, 4]


def test_distinct_times_reject_time_running_backwards():
    with pytest.raises(MeasureError):
        buffer.distinct_times({"time": np.array([0.0, 2.0, 1.0]), "v(quad)": np.zeros(3)})
    with pytest.raises(MeasureError):
        buffer.distinct_times({"v(quad)": np.zeros(3)})


# stimulus

def test_phase_pwl_crosses_mid_swing_at_each_edge():
    t, v, rises = square(0.5, count=4, edge=40 * PS)
    assert crossings(t, v, 0.5, "rise") == pytest.approx(rises, abs=0.1 * PS)
    assert crossings(t, v, 0.5, "fall") == pytest.approx(rises + PERIOD / 2, abs=0.1 * PS)


def test_phase_pwl_rejects_crowded_edges():
    with pytest.raises(MeasureError):
        buffer.phase_pwl([100 * PS], [110 * PS], 0.0, 1.0, 20 * PS)
    with pytest.raises(MeasureError):
        buffer.phase_pwl([5 * PS], [], 0.0, 1.0, 20 * PS)


def test_edges_pwl_takes_each_ramp():
    pairs = buffer.edges_pwl([(100 * PS, 1.0, 20 * PS), (200 * PS, 0.0, 40 * PS)])
    expected = [(0, 0), (90 * PS, 0), (110 * PS, 1), (180 * PS, 1), (220 * PS, 0)]
    assert np.ravel(pairs) == pytest.approx(np.ravel(expected))
    with pytest.raises(MeasureError):
        buffer.edges_pwl([(100 * PS, 1.0, 20 * PS), (200 * PS, 0.0, 40 * PS), (300 * PS, 0.5, 20 * PS)])
    with pytest.raises(MeasureError):
        buffer.edges_pwl([])


def test_input_edges_in_exact_quadrature():
    stop = 3e-9
    edges = [buffer.input_edges(4.5e9, phase, stop)[0] for _, _, phase in buffer.CHANNELS]
    by_clock = dict(zip((c for c, _, _ in buffer.CHANNELS), edges))
    assert quad_error_deg(*(by_clock[c] for c in buffer.QUAD_ORDER)) < 1e-6
    assert edges[1][0] - edges[0][0] == pytest.approx(1 / 4.5e9 / 4)


def test_label():
    assert buffer.label(4.5e9) == "4g5"
    assert buffer.label(3.0e9) == "3g0"
