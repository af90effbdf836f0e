import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import slipmargin  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

PS = 1e-12
PERIOD = 222 * PS


def sampled(shifts, aperture, period=PERIOD, setup=10 * PS, hold=5 * PS):
    """quad of an ideal flip-flop sampling ph2 at aperture (s after the ph0 crossing).

    ph2 is low from -T/4 to +T/4 around the crossing, moved by each shift; the flip-flop
    keeps the low value while no ph2 edge falls within setup before or hold after it.
    """
    out = []
    for s in shifts:
        fall = -period / 4 + s
        rise = period / 4 + s
        # the flip-flop reads low only while the low phase covers its whole aperture
        start, end = aperture - setup, aperture + hold
        offset = np.floor((start - fall) / period) * period
        low = fall + offset <= start and end <= rise + offset
        out.append(0 if low else 1)
    return np.array(out)


def coarse(period=PERIOD, steps=16):
    return (np.arange(steps) - steps // 2) * period / steps


# margins

def test_margins_known_answer():
    shifts = np.arange(-110, 111, 1) * PS
    setup, hold, early, late = slipmargin.margins(shifts, sampled(shifts, 0.0), PERIOD)
    # setup: the falling edge may move late until it reaches 10 ps before the clock
    assert setup == pytest.approx(PERIOD / 4 - 10 * PS, abs=0.6 * PS)
    assert hold == pytest.approx(PERIOD / 4 - 5 * PS, abs=0.6 * PS)
    assert late[0] < late[1] and early[0] > early[1]


def test_margins_follow_a_late_clock():
    shifts = np.arange(-110, 111, 1) * PS
    setup, hold, _, _ = slipmargin.margins(shifts, sampled(shifts, 20 * PS), PERIOD)
    # a clock 20 ps late gains setup and loses hold
    assert setup == pytest.approx(PERIOD / 4 + 10 * PS, abs=0.6 * PS)
    assert hold == pytest.approx(PERIOD / 4 - 25 * PS, abs=0.6 * PS)


def test_margins_go_negative_when_the_clock_sits_inside_the_edge():
    shifts = np.arange(-110, 111, 1) * PS
    outputs = sampled(shifts, -70 * PS)
    assert outputs[np.argmin(np.abs(shifts))] == 1
    setup, hold, _, _ = slipmargin.margins(shifts, outputs, PERIOD)
    assert setup == pytest.approx(PERIOD / 4 - 80 * PS, abs=0.6 * PS)
    assert setup < 0
    assert hold == pytest.approx(PERIOD / 4 + 65 * PS, abs=0.6 * PS)


def test_margins_wrap_around_the_swept_period():
    shifts = coarse()
    setup, hold, early, late = slipmargin.margins(shifts, sampled(shifts, -100 * PS), PERIOD)
    # the good run starts at the first shift and continues from the last one, a period back
    assert early[1] < shifts[0]
    fine = np.concatenate([slipmargin.fine_shifts(early), slipmargin.fine_shifts(late)])
    folded = slipmargin.fold(fine, shifts[0], PERIOD)
    assert np.all((folded >= shifts[0]) & (folded < shifts[0] + PERIOD))
    both = np.concatenate((shifts, folded))
    setup, hold, _, _ = slipmargin.margins(both, sampled(both, -100 * PS), PERIOD)
    assert setup == pytest.approx(PERIOD / 4 - 110 * PS, abs=2 * PS)
    assert hold == pytest.approx(PERIOD / 4 + 95 * PS, abs=2 * PS)


def test_margins_do_not_depend_on_the_order_of_points():
    shifts = np.arange(-110, 111, 2) * PS
    outputs = sampled(shifts, 7 * PS)
    forward = slipmargin.margins(shifts, outputs, PERIOD)[:2]
    backward = slipmargin.margins(shifts[::-1], outputs[::-1], PERIOD)[:2]
    assert forward == pytest.approx(backward)


def test_margins_swap_with_the_sign_of_the_shift():
    shifts = np.arange(-110, 111, 1) * PS
    outputs = sampled(shifts, 0.0, setup=20 * PS, hold=2 * PS)
    setup, hold, _, _ = slipmargin.margins(shifts, outputs, PERIOD)
    assert setup < hold
    mirrored, _, _, _ = slipmargin.margins(-shifts, outputs, PERIOD)
    assert mirrored == pytest.approx(hold)


def test_coarse_then_fine_resolves_to_a_fine_step():
    shifts = coarse()
    _, _, early, late = slipmargin.margins(shifts, sampled(shifts, 3 * PS), PERIOD)
    fine = np.concatenate([slipmargin.fine_shifts(early), slipmargin.fine_shifts(late)])
    both = np.concatenate((shifts, slipmargin.fold(fine, shifts[0], PERIOD)))
    setup, hold, _, _ = slipmargin.margins(both, sampled(both, 3 * PS), PERIOD)
    step = PERIOD / 16 / slipmargin.FINE_STEPS
    assert setup == pytest.approx(PERIOD / 4 - 7 * PS, abs=step)
    assert hold == pytest.approx(PERIOD / 4 - 8 * PS, abs=step)


def test_margins_reject_garbled_input():
    shifts = coarse()
    with pytest.raises(MeasureError):
        slipmargin.margins(shifts, np.zeros(16), PERIOD)
    with pytest.raises(MeasureError):
        slipmargin.margins(shifts, np.ones(16), PERIOD)
    with pytest.raises(MeasureError):
        slipmargin.margins(shifts, np.full(16, 0.5), PERIOD)
    with pytest.raises(MeasureError):
        slipmargin.margins(shifts[:5], np.zeros(4), PERIOD)
    with pytest.raises(MeasureError):
        slipmargin.margins(np.linspace(-PERIOD, PERIOD, 16), sampled(coarse(), 0.0), PERIOD)
    with pytest.raises(MeasureError):
        slipmargin.margins(None, np.zeros(16), PERIOD)


def test_fine_shifts_lie_strictly_inside():
    fine = slipmargin.fine_shifts((40 * PS, 56 * PS), 8)
    assert fine == pytest.approx((40 + 2 * np.arange(1, 8)) * PS)
    assert slipmargin.fine_shifts((-40 * PS, -56 * PS), 8)[0] == pytest.approx(-42 * PS)
    with pytest.raises(MeasureError):
        slipmargin.fine_shifts((1 * PS, 1 * PS))


# reading quad

def test_read_outputs_known_answer():
    edges = np.arange(1, 5) * 1e-9
    t = np.linspace(0, 5e-9, 5001)
    v = np.where((t > 2.1e-9) & (t < 3.1e-9), 0.7, 0.0)
    assert list(slipmargin.read_outputs(t, v, edges, 0.7)) == [0, 1, 0]


def test_read_outputs_fail_between_the_rails():
    edges = np.arange(1, 4) * 1e-9
    t = np.linspace(0, 4e-9, 4001)
    with pytest.raises(MeasureError):
        slipmargin.read_outputs(t, np.full(t.size, 0.35), edges, 0.7)


def test_read_outputs_fail_beyond_the_run():
    t = np.linspace(0, 2e-9, 201)
    with pytest.raises(MeasureError):
        slipmargin.read_outputs(t, np.zeros(t.size), [1e-9, 3e-9], 0.7)


# stimulus

def test_clean_events_drop_repeats_and_runts():
    events = [(1.0, 1, 0.1), (2.0, 0, 0.1), (2.05, 1, 0.1), (3.0, 1, 0.1), (4.0, 0, 0.1)]
    assert slipmargin.clean_events(events) == [(1.0, 1, 0.1), (4.0, 0, 0.1)]
    events = [(1.0, 1, 0.1), (1.5, 1, 0.1), (2.0, 0, 0.1)]
    assert slipmargin.clean_events(events) == [(1.0, 1, 0.1), (2.0, 0, 0.1)]


def test_clean_events_keep_a_regular_clock():
    period = 1 / 250e6 / 18
    ramp = slipmargin.RAMP_SHARE * period
    events = [(1e-9 + k * period / 2, 0.6 * (k % 2 == 0), ramp) for k in range(40)]
    assert slipmargin.clean_events(events) == events


def edge_times(events, high):
    rises = [t for t, level, _ in events if level == high]
    falls = [t for t, level, _ in events if level != high]
    return rises, falls


def test_ring_node_crosses_at_the_lock_instant_plus_shift():
    period = 333 * PS
    cycles = [(1e-9, period, 0.0), (2e-9, period, 10 * PS), (3e-9, period, -20 * PS)]
    rises, falls = edge_times(slipmargin.ring_node(cycles, 0.25, 0.6), 0.6)
    for instant, _, shift in cycles:
        nearest = min(rises, key=lambda r: abs(r - instant))
        assert nearest == pytest.approx(instant + period / 4 + shift)
        before = max(f for f in falls if f < instant)
        assert before == pytest.approx(instant - period / 4 + shift)


def test_ring_node_edges_follow_the_ring_period():
    _, cycles, _ = slipmargin.plan(70 * PS, [(12, [0.0]), (18, [0.0])])
    events = slipmargin.ring_node(cycles, 0.0, 0.6)
    ramps = {round(ramp / PS, 3) for _, _, ramp in events}
    assert ramps == {round(1 / 250e6 / n * slipmargin.RAMP_SHARE / PS, 3) for n in (12, 18)}


def test_ring_node_waveform_alternates():
    _, cycles, _ = slipmargin.plan(70 * PS, [(18, [0.0, 50 * PS, -100 * PS, 100 * PS])])
    events = slipmargin.ring_node(cycles, 0.25, 0.6)
    times, values = zip(*slipmargin.buffer.edges_pwl(events))
    t = np.arange(0, times[-1], 0.5 * PS)
    v = np.interp(t, times, values)
    up = crossings(t, v, 0.3, "rise")
    down = crossings(t, v, 0.3, "fall")
    assert abs(up.size - down.size) <= 1
    # five cycles of 0.667 ns at 4.5 GHz hold 3 ring periods each, less the edges dropped
    # where the shift changes
    assert up.size >= 5 * 3 - 4
    ramp = slipmargin.RAMP_SHARE / 250e6 / 18
    assert np.min(np.diff(np.sort(np.concatenate((up, down))))) >= 2 * ramp - 1e-15


def test_plan_places_each_cycle():
    edges, cycles, labels = slipmargin.plan(70 * PS, [(12, [0.0, 5 * PS]), (18, [1 * PS])])
    assert len(edges) == len(cycles) + 1
    assert [label for label in labels] == [(12, None), (12, 0.0), (12, 5 * PS), (18, None), (18, 1 * PS)]
    assert cycles[0][0] == pytest.approx(edges[0] + 70 * PS)
    assert cycles[3][1] == pytest.approx(1 / 250e6 / 18)
    assert edges[1] - edges[0] == pytest.approx(slipmargin.sweep_period(12))


def test_plan_rejects_a_bad_n():
    with pytest.raises(ValueError):
        slipmargin.plan(70 * PS, [(11, [0.0])])
    with pytest.raises(ValueError):
        slipmargin.plan(70 * PS, [(12, [])])


def test_sweep_period_holds_whole_ring_periods():
    for n in (12, 18):
        ring = 1 / 250e6 / n
        count = slipmargin.sweep_period(n) / ring
        assert count == pytest.approx(round(count))
        assert slipmargin.sweep_period(n) >= slipmargin.SWEEP_REF - 1e-15


def test_reference_pwl_rises_at_each_edge():
    edges = np.array([1e-9, 1.6e-9, 2.2e-9])
    times, values = zip(*slipmargin.reference_pwl(edges, 0.7))
    t = np.arange(0, 3e-9, 0.5 * PS)
    v = np.interp(t, times, values)
    assert crossings(t, v, 0.35, "rise") == pytest.approx(edges, abs=0.1 * PS)
    assert crossings(t, v, 0.35, "fall") == pytest.approx(edges + 0.3e-9, abs=0.1 * PS)
