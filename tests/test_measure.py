import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9


def edge_train(start, period, count):
    return start + period * np.arange(count)


# crossings

def test_crossings_sine_rise_and_fall():
    t = np.arange(0, 5 * NS, 1 * PS)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * t)
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, edge="fall")
    np.testing.assert_allclose(rise, np.arange(1, 5) * NS, atol=1e-3 * PS)
    np.testing.assert_allclose(fall, (np.arange(5) + 0.5) * NS, atol=1e-3 * PS)


def test_crossings_interpolate_between_samples():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 0.0, 1.0]
    np.testing.assert_allclose(measure.crossings(t, v, 0.25), [0.25, 2.25])
    np.testing.assert_allclose(measure.crossings(t, v, 0.25, "fall"), [1.75])


def test_crossings_sample_on_level_counts_once():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 0.5, 1.0, 0.0]
    np.testing.assert_allclose(measure.crossings(t, v, 0.5), [1.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, "fall"), [2.5])


def test_crossings_none_is_empty():
    assert measure.crossings([0, 1, 2], [0, 0.1, 0.2], 0.5).size == 0


@pytest.mark.parametrize("t, v, level, edge", [
    (None, [0, 1], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], None, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], 0.5, "rise"),
])
def test_crossings_bad_input(t, v, level, edge):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, level, edge)


# frequency

def test_frequency_of_4ghz_train():
    assert measure.frequency(edge_train(3 * PS, 250 * PS, 41)) == pytest.approx(4e9, rel=1e-9)


def test_frequency_uses_first_and_last_edge():
    assert measure.frequency([0.0, 1.0, 3.0]) == pytest.approx(2 / 3)


@pytest.mark.parametrize("edges", [None, [], [0.0, 1.0], [0.0, 2.0, 1.0], [0.0, np.inf, 2.0],
                                   [0.0, 1.0, 1.0]])
def test_frequency_bad_input(edges):
    with pytest.raises(MeasureError):
        measure.frequency(edges)


# band overlap

def test_band_overlap_equal_to_step():
    assert measure.band_overlap_pct([1.0, 1.05], [1.1, 1.15]) == pytest.approx(100)


def test_band_overlap_narrow_pair_last():
    # pairs give 0.2/0.35 and 0.1/0.3 of the step
    fmin = [4.0e9, 3.7e9, 3.5e9]
    fmax = [4.6e9, 4.2e9, 3.8e9]
    assert measure.band_overlap_pct(fmin, fmax) == pytest.approx(100 / 3)


def test_band_overlap_narrow_pair_first():
    fmin = [3.5e9, 3.7e9, 4.0e9]
    fmax = [3.8e9, 4.2e9, 4.6e9]
    assert measure.band_overlap_pct(fmin, fmax) == pytest.approx(100 / 3)


def test_band_overlap_worst_pair_in_middle():
    fmin = [4.0e9, 3.7e9, 3.5e9, 3.2e9]
    fmax = [4.6e9, 4.2e9, 3.75e9, 3.6e9]
    # 0.2/0.35, 0.05/0.325, 0.1/0.225
    assert measure.band_overlap_pct(fmin, fmax) == pytest.approx(100 * 0.05 / 0.325)


def test_band_overlap_gap_is_negative():
    assert measure.band_overlap_pct([1.0, 1.2], [1.1, 1.3]) == pytest.approx(-50)


@pytest.mark.parametrize("fmin, fmax", [
    (None, [1.0, 2.0]),
    ([1.0], [1.1]),
    ([1.0, 1.05], [1.1]),
    ([1.0, 1.05], [0.9, 1.15]),
    ([1.0, np.nan], [1.1, 1.15]),
    ([1.0, 1.0], [1.1, 1.1]),
])
def test_band_overlap_bad_input(fmin, fmax):
    with pytest.raises(MeasureError):
        measure.band_overlap_pct(fmin, fmax)


# Kvco

VCTRL = np.arange(0.15, 0.4501, 0.05)


def bent_curve(v):
    return 4e9 - 2e9 * (v - 0.3) - 4e9 * (v - 0.3) ** 2


def test_kvco_linear_negative():
    freq = 5e9 - 2e9 * VCTRL
    assert measure.kvco_at(VCTRL, freq, 4.6e9) == pytest.approx(-2e9)


def test_kvco_positive_slope_keeps_sign():
    freq = 3e9 + 1e9 * VCTRL
    assert measure.kvco_at(VCTRL, freq, 3.3e9) == pytest.approx(1e9)


def test_kvco_of_bent_curve_at_the_target():
    # the slope of the parabola at 0.28 V, where it crosses the target; the crossing between
    # points 50 mV apart is interpolated linearly, which puts it 1.3 mV low
    target = bent_curve(0.28)
    assert measure.kvco_at(VCTRL, bent_curve(VCTRL), target) == pytest.approx(-1.84e9, rel=0.01)
    assert measure.kvco_at(VCTRL[::-1], bent_curve(VCTRL[::-1]), target) == pytest.approx(-1.84e9, rel=0.01)


def test_kvco_on_a_sample_point():
    assert measure.kvco_at(VCTRL, bent_curve(VCTRL), bent_curve(0.3)) == pytest.approx(-2e9, rel=1e-6)


def test_kvco_does_not_jump_as_the_target_crosses_a_point():
    # fine points 20 mV apart with one of them 0.8 MHz off, as at ff
    fine = np.round(np.arange(0.24, 0.3601, 0.02), 4)
    freq = bent_curve(fine)
    freq[3] += 0.8e6
    below = measure.kvco_at(fine, freq, freq[3] - 1e5)
    above = measure.kvco_at(fine, freq, freq[3] + 1e5)
    assert above == pytest.approx(below, rel=0.01)
    assert below == pytest.approx(-2e9, rel=0.02)


@pytest.mark.parametrize("vctrl, freq, target", [
    (VCTRL, 5e9 - 2e9 * VCTRL, 4.0e9),
    (VCTRL, 5e9 - 2e9 * VCTRL, 4.8e9),
    (VCTRL, np.array([4.7, 4.6, 4.65, 4.5, 4.4, 4.3, 4.2]) * 1e9, 4.55e9),
    ([0.2, 0.2, 0.3], [4.6e9, 4.5e9, 4.4e9], 4.45e9),
    (None, [4e9, 3e9], 3.5e9),
    ([0.2], [4e9], 4e9),
    ([0.2, 0.3], [4e9, 3e9, 2e9], 3.5e9),
    ([0.2, 0.3], [4e9, np.nan], 3.5e9),
])
def test_kvco_bad_input(vctrl, freq, target):
    with pytest.raises(MeasureError):
        measure.kvco_at(vctrl, freq, target)


# charge per cycle

T_FINE = np.arange(0, 20 * NS + 0.5 * PS, 1 * PS)
EDGES = 0.5 * NS + 0.3 * PS + 4 * NS * np.arange(5)


def test_charge_of_constant_current():
    i = np.full(T_FINE.size, 5e-6)
    np.testing.assert_allclose(measure.charge_per_cycle(T_FINE, i, EDGES), 20e-15, rtol=1e-9)


def test_charge_of_ramp_is_exact_between_samples():
    slope = 1e3
    charge = measure.charge_per_cycle(T_FINE, slope * T_FINE, EDGES)
    np.testing.assert_allclose(charge, slope / 2 * (EDGES[1:] ** 2 - EDGES[:-1] ** 2), rtol=1e-9)


def test_charge_sign_follows_current():
    i = np.zeros(T_FINE.size)
    # samples are 1 ps apart, so 40 and 20 samples at full current
    i[1000:1040] = 6e-6
    i[9000:9020] = -6e-6
    charge = measure.charge_per_cycle(T_FINE, i, EDGES)
    np.testing.assert_allclose(charge, [240e-18, 0, -120e-18, 0], atol=1e-18)


@pytest.mark.parametrize("t, i, edges", [
    (T_FINE, np.ones(T_FINE.size), [-1 * NS, 4 * NS]),
    (T_FINE, np.ones(T_FINE.size), [1 * NS, 21 * NS]),
    (T_FINE, np.ones(T_FINE.size), [5 * NS, 1 * NS]),
    (T_FINE, np.ones(T_FINE.size), [5 * NS]),
    (T_FINE, np.ones(T_FINE.size - 1), [1 * NS, 5 * NS]),
    (T_FINE, np.full(T_FINE.size, np.nan), [1 * NS, 5 * NS]),
    (None, None, None),
])
def test_charge_bad_input(t, i, edges):
    with pytest.raises(MeasureError):
        measure.charge_per_cycle(t, i, edges)


# linear gain

OFFSETS = np.arange(-50, 50.5, 5) * PS


def test_linear_gain_ignores_saturated_points():
    charge = np.clip(3e-6 * OFFSETS, -60e-18, 60e-18)
    assert measure.linear_gain(OFFSETS, charge, 20 * PS) == pytest.approx(3e-6, rel=1e-9, abs=0)
    assert abs(measure.linear_gain(OFFSETS, charge, 50 * PS)) < 2.5e-6


def test_linear_gain_negative_with_offset():
    gain = measure.linear_gain(OFFSETS, 7e-18 - 2e-6 * OFFSETS, 30 * PS)
    assert gain == pytest.approx(-2e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("x, y, half_span", [
    (OFFSETS, OFFSETS, 4 * PS),
    ([0.0, 0.0, 0.0, 1.0], [1.0, 2.0, 3.0, 4.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 5.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, np.nan], 5.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.0),
    (None, [0.0], 1.0),
])
def test_linear_gain_bad_input(x, y, half_span):
    with pytest.raises(MeasureError):
        measure.linear_gain(x, y, half_span)


# phase offsets

REF = edge_train(2 * NS, 4 * NS, 12)
RING_PERIOD = 250 * PS


def ring_edges(offsets):
    edges = [ref + offset + RING_PERIOD * np.arange(-3, 4) for ref, offset in zip(REF, offsets)]
    return np.sort(np.concatenate(edges))


def test_phase_offsets_ring_late_is_positive():
    offsets = measure.phase_offsets(REF, ring_edges(np.full(REF.size, 30 * PS)), RING_PERIOD)
    np.testing.assert_allclose(offsets, 30 * PS, atol=1e-6 * PS)


def test_phase_offsets_ring_early_is_negative():
    offsets = measure.phase_offsets(REF, ring_edges(np.full(REF.size, -10 * PS)), RING_PERIOD)
    np.testing.assert_allclose(offsets, -10 * PS, atol=1e-6 * PS)


@pytest.mark.parametrize("count", [11, 12])
def test_phase_offsets_do_not_jump_at_half_period(count):
    true = 124.5 * PS + np.where(np.arange(count) % 2, 1.0, -1.0) * PS
    offsets = measure.phase_offsets(REF[:count], ring_edges(true[:count]), RING_PERIOD)
    np.testing.assert_allclose(offsets, true, atol=1e-6 * PS)


def test_phase_offsets_follow_a_drift():
    true = np.linspace(-20, 20, REF.size) * PS
    offsets = measure.phase_offsets(REF, ring_edges(true), RING_PERIOD)
    np.testing.assert_allclose(offsets, true, atol=1e-6 * PS)


@pytest.mark.parametrize("ref, ring, period", [
    (REF, ring_edges(np.zeros(REF.size)), 0.0),
    (REF, ring_edges(np.zeros(REF.size))[:20], RING_PERIOD),
    (None, ring_edges(np.zeros(REF.size)), RING_PERIOD),
    (REF, [1 * NS], RING_PERIOD),
    (REF[::-1], ring_edges(np.zeros(REF.size)), RING_PERIOD),
    (REF, ring_edges(np.zeros(REF.size)), np.nan),
])
def test_phase_offsets_bad_input(ref, ring, period):
    with pytest.raises(MeasureError):
        measure.phase_offsets(ref, ring, period)


# lock status

def lock_errors(last):
    return np.concatenate((np.linspace(60, -40, 20) * PS, last))


def test_lock_status_locked():
    last = 3 * PS + 1.5 * PS * np.sin(np.arange(20) * np.pi / 2)
    status = measure.lock_status(lock_errors(last))
    assert status["locked"] is True
    assert status["hold_error"] == pytest.approx(1.5 * PS, rel=1e-9, abs=0)
    assert status["mean"] == pytest.approx(3 * PS, rel=1e-9)
    # the fitted line through 0, 1.5, 0, -1.5, ... falls 0.451 ps over the window
    assert status["drift"] == pytest.approx(-0.4511 * PS, rel=1e-3)


def test_lock_status_hold_error_from_mean():
    last = np.zeros(20)
    last[7] = 3 * PS
    status = measure.lock_status(lock_errors(last))
    assert status["hold_error"] == pytest.approx(2.85 * PS, rel=1e-9, abs=0)
    assert status["locked"] is False


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_status_drift_of_a_ramp(sign):
    # 0.05 ps a cycle over 20 cycles is 1 ps of drift, which is not less than 1 ps
    last = sign * 0.05 * PS * np.arange(20)
    status = measure.lock_status(lock_errors(last))
    assert status["drift"] == pytest.approx(sign * 1.0 * PS, rel=1e-9)
    assert status["hold_error"] == pytest.approx(0.475 * PS, rel=1e-9)
    assert status["locked"] is False
    assert measure.lock_status(lock_errors(0.9 * last))["locked"] is True


def test_lock_status_fails_a_drifting_record_that_the_frequency_test_passed():
    # -41 ppm at 4 GHz over 20 reference cycles: the ring loses 0.164 ps a cycle, 3.3 ps
    # over the window, with every error inside 1.7 ps of the mean and well inside 100 ppm
    last = -41e-6 * 4 * NS * np.arange(20) + 0.2 * PS * np.cos(np.arange(20))
    status = measure.lock_status(lock_errors(last))
    assert status["hold_error"] < 2 * PS
    assert status["drift"] == pytest.approx(-3.28 * PS, abs=0.15 * PS)
    assert status["locked"] is False


def test_lock_status_window_and_limits():
    last = np.zeros(20)
    last[-1] = 1.6 * PS
    errors = lock_errors(last)
    assert measure.lock_status(errors)["locked"] is True
    assert measure.lock_status(errors, window=25)["locked"] is False
    assert measure.lock_status(errors, tol=1 * PS)["locked"] is False
    # one late error of 1.6 ps tilts the fitted line by 0.457 ps
    assert measure.lock_status(errors, drift_tol=0.4 * PS)["locked"] is False


@pytest.mark.parametrize("errors, window, tol, drift", [
    (np.zeros(19), 20, 2 * PS, 1 * PS),
    (None, 20, 2 * PS, 1 * PS),
    (np.full(20, np.nan), 20, 2 * PS, 1 * PS),
    ("garbled", 20, 2 * PS, 1 * PS),
    (np.zeros((20, 2)), 20, 2 * PS, 1 * PS),
    (np.zeros(20), 2, 2 * PS, 1 * PS),
    (np.zeros(20), 2.5, 2 * PS, 1 * PS),
    (np.zeros(20), True, 2 * PS, 1 * PS),
    (np.zeros(20), 20, 0.0, 1 * PS),
    (np.zeros(20), 20, 2 * PS, -1 * PS),
    (np.zeros(20), 20, 2 * PS, None),
])
def test_lock_status_bad_input(errors, window, tol, drift):
    with pytest.raises(MeasureError):
        measure.lock_status(errors, window=window, tol=tol, drift_tol=drift)


# settling

TIMES = np.arange(100) * NS


def test_settle_time_of_ringing_decay():
    errors = (-1.0) ** np.arange(100) * 20 * PS * np.exp(-TIMES / (10 * NS))
    # 20 ps exp(-t / 10 ns) falls to 1 ps at 29.96 ns
    assert measure.settle_time(TIMES, errors, 0.0, 1 * PS) == pytest.approx(30 * NS)


def test_settle_time_counts_a_late_excursion():
    errors = np.full(100, 5 * PS)
    errors[50] = 9 * PS
    assert measure.settle_time(TIMES, errors, 5 * PS, 2 * PS) == pytest.approx(51 * NS)
    assert measure.settle_time(TIMES, errors, 5 * PS, 5 * PS) == pytest.approx(0.0)


def test_settle_time_final_value_matters():
    errors = 5 * PS + 20 * PS * np.exp(-TIMES / (10 * NS))
    assert measure.settle_time(TIMES, errors, 5 * PS, 1 * PS) == pytest.approx(30 * NS)
    with pytest.raises(MeasureError):
        measure.settle_time(TIMES, errors, -5 * PS, 1 * PS)


@pytest.mark.parametrize("times, errors, final, tol", [
    (TIMES, np.zeros(99), 0.0, 1 * PS),
    (TIMES[::-1], np.zeros(100), 0.0, 1 * PS),
    (TIMES, np.zeros(100), 0.0, 0.0),
    (TIMES, np.zeros(100), np.nan, 1 * PS),
    (None, None, 0.0, 1 * PS),
])
def test_settle_time_bad_input(times, errors, final, tol):
    with pytest.raises(MeasureError):
        measure.settle_time(times, errors, final, tol)


# quadrature

QUAD_PERIOD = 1 / 4.5e9


def quad_edges(spacings_deg, cycles=20):
    # starts of I, Q, Ib and Qb after the given spacings, in degrees
    starts = np.cumsum([0.0] + list(spacings_deg[:3])) / 360 * QUAD_PERIOD
    return [start + 7 * PS + QUAD_PERIOD * np.arange(cycles) for start in starts]


@pytest.mark.parametrize("spacings, worst", [
    ((93, 88, 90, 89), 3),
    ((90, 89, 89, 92), 2),
    ((86.5, 91, 91.5, 91), 3.5),
    ((91, 91, 91.5, 86.5), 3.5),
    ((90, 90, 90, 90), 0),
])
def test_quad_error_worst_spacing(spacings, worst):
    assert measure.quad_error_deg(*quad_edges(spacings)) == pytest.approx(worst, abs=1e-6)


def test_quad_error_averages_over_cycles():
    i, q, ib, qb = quad_edges((92, 90, 88, 90))
    q = q + np.where(np.arange(q.size) % 2, 1.0, -1.0) * PS
    assert measure.quad_error_deg(i, q, ib, qb) == pytest.approx(2, abs=1e-6)


def test_quad_error_swapped_i_and_q():
    i, q, ib, qb = quad_edges((90, 90, 90, 90))
    assert measure.quad_error_deg(q, i, qb, ib) == pytest.approx(180, abs=1e-6)


def test_quad_error_missing_edge():
    i, q, ib, qb = quad_edges((90, 90, 90, 90))
    with pytest.raises(MeasureError):
        measure.quad_error_deg(i, np.delete(q, 5), ib, qb)


@pytest.mark.parametrize("broken", [None, [], [1 * NS], [2 * NS, 1 * NS], [1 * NS, np.nan]])
def test_quad_error_bad_input(broken):
    i, q, ib, qb = quad_edges((90, 90, 90, 90))
    with pytest.raises(MeasureError):
        measure.quad_error_deg(i, q, broken, qb)


# power

T_POWER = np.arange(0, 10 * NS + 0.5 * PS, 1 * PS)


def test_average_power_constant():
    i = np.full(T_POWER.size, 10e-3)
    assert measure.average_power(T_POWER, i, 0.7, 1 * NS, 9 * NS) == pytest.approx(7e-3)


def test_average_power_ripple_over_whole_cycles():
    i = 5e-3 + 4e-3 * np.sin(2 * np.pi * 4e9 * T_POWER)
    v = 0.7 + 0.01 * np.sin(2 * np.pi * 4e9 * T_POWER)
    # mean of v i is 0.7 * 5 mA plus half of 0.01 * 4 mA
    assert measure.average_power(T_POWER, i, v, 1 * NS, 9 * NS) == pytest.approx(3.52e-3, rel=1e-6)


def test_average_power_window_between_samples():
    i = 1e6 * T_POWER
    t0, t1 = 2.0003 * NS, 6.0007 * NS
    expected = 0.7 * 1e6 * (t0 + t1) / 2
    assert measure.average_power(T_POWER, i, 0.7, t0, t1) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("i, v, t0, t1", [
    (np.full(T_POWER.size, -10e-3), 0.7, 1 * NS, 9 * NS),
    (np.full(T_POWER.size, 10e-3), 0.7, 9 * NS, 1 * NS),
    (np.full(T_POWER.size, 10e-3), 0.7, -1 * NS, 9 * NS),
    (np.full(T_POWER.size, 10e-3), 0.7, 1 * NS, 11 * NS),
    (np.full(T_POWER.size, 10e-3), np.full(5, 0.7), 1 * NS, 9 * NS),
    (np.full(T_POWER.size, 10e-3), None, 1 * NS, 9 * NS),
    (np.full(T_POWER.size - 1, 10e-3), 0.7, 1 * NS, 9 * NS),
    (np.full(T_POWER.size, np.nan), 0.7, 1 * NS, 9 * NS),
])
def test_average_power_bad_input(i, v, t0, t1):
    with pytest.raises(MeasureError):
        measure.average_power(T_POWER, i, v, t0, t1)
