import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import helper  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
UA = 1e-6


def pulses(t, starts, widths, high=0.7, edge=10 * PS):
    v = np.zeros_like(t)
    for start, width in zip(starts, widths):
        rise = np.clip((t - start) / edge + 0.5, 0, 1)
        fall = np.clip((t - start - width) / edge + 0.5, 0, 1)
        v += high * (rise - fall)
    return v


def gated(widths, current, zone):
    return current * np.maximum(np.asarray(widths) - zone, 0.0)


WIDTHS = np.arange(100, 901, 25) * PS


# pulse widths

def test_widths_in_windows():
    t = np.arange(0, 12e-9, 1 * PS)
    v = pulses(t, [1e-9, 5e-9], [150 * PS, 420 * PS])
    widths = helper.pulse_widths(t, v, 0.35, [(0, 4e-9), (4e-9, 8e-9), (8e-9, 12e-9)])
    np.testing.assert_allclose(widths, [150 * PS, 420 * PS, 0], atol=0.5 * PS)


def test_width_must_end_in_its_window():
    t = np.arange(0, 8e-9, 1 * PS)
    v = pulses(t, [3.8e-9], [500 * PS])
    with pytest.raises(MeasureError):
        helper.pulse_widths(t, v, 0.35, [(0, 4e-9), (4e-9, 8e-9)])


# pump current and dead zone

def test_pump_current_is_the_slope():
    charges = gated(WIDTHS, 5 * UA, 300 * PS)
    assert helper.pump_current(WIDTHS, charges, 450 * PS) == pytest.approx(5 * UA, rel=1e-6)


def test_pump_current_needs_three_pulses():
    with pytest.raises(MeasureError):
        helper.pump_current(WIDTHS, gated(WIDTHS, 5 * UA, 300 * PS), 880 * PS)


def test_pump_current_rejects_mismatched_inputs():
    with pytest.raises(MeasureError):
        helper.pump_current(WIDTHS, WIDTHS[:-1], 0)


def test_dead_zone_at_a_tenth_of_full_charge():
    # charge reaches a tenth of current times width where w - zone = w / 10
    zone = helper.dead_zone(WIDTHS, gated(WIDTHS, 5 * UA, 270 * PS), 5 * UA)
    assert zone == pytest.approx(300 * PS, abs=1 * PS)


def test_dead_zone_does_not_depend_on_order():
    charges = gated(WIDTHS, 5 * UA, 180 * PS)
    order = np.random.default_rng(7).permutation(WIDTHS.size)
    zone = helper.dead_zone(WIDTHS[order], charges[order], 5 * UA)
    assert zone == pytest.approx(200 * PS, abs=1 * PS)


def test_dead_zone_sees_a_wrong_sign():
    with pytest.raises(MeasureError):
        helper.dead_zone(WIDTHS, -gated(WIDTHS, 5 * UA, 270 * PS), 5 * UA)


def test_dead_zone_must_be_bounded_below():
    with pytest.raises(MeasureError):
        helper.dead_zone(WIDTHS, gated(WIDTHS, 5 * UA, 0.0), 5 * UA)


def test_dead_zone_rejects_missing_and_garbled_input():
    with pytest.raises(MeasureError):
        helper.dead_zone([], [], 5 * UA)
    with pytest.raises(MeasureError):
        helper.dead_zone(WIDTHS, np.full(WIDTHS.size, np.nan), 5 * UA)
    with pytest.raises(MeasureError):
        helper.dead_zone(WIDTHS, gated(WIDTHS, 5 * UA, 270 * PS), -5 * UA)


def test_zone_figures_pick_the_narrower_side_either_way():
    wide = gated(WIDTHS, 5 * UA, 360 * PS)
    narrow = gated(WIDTHS, 4 * UA, 270 * PS)
    first = helper.zone_figures(WIDTHS, wide, WIDTHS, narrow)
    second = helper.zone_figures(WIDTHS, narrow, WIDTHS, wide)
    assert first["zone"] == pytest.approx(300 * PS, abs=1 * PS)
    assert second["zone"] == pytest.approx(300 * PS, abs=1 * PS)
    assert first["zone_up"] == pytest.approx(400 * PS, abs=1 * PS)
    assert second["zone_dn"] == pytest.approx(400 * PS, abs=1 * PS)
    assert first["icp_up"] == pytest.approx(5 * UA, rel=1e-6)
    assert first["icp_dn"] == pytest.approx(4 * UA, rel=1e-6)


# reset path

def test_reset_delay_from_the_later_input():
    t = np.arange(0, 8e-9, 1 * PS)
    up = pulses(t, [1.0e-9, 5.3e-9], [300 * PS, 200 * PS])
    dn = pulses(t, [1.2e-9, 5.0e-9], [100 * PS, 500 * PS])
    resetn = 0.7 - pulses(t, [1.245e-9, 5.34e-9], [100 * PS, 100 * PS])
    delays = helper.reset_delays(t, up, dn, resetn, 0.35, [(0.5e-9, 4e-9), (4.5e-9, 8e-9)])
    np.testing.assert_allclose(delays, [45 * PS, 40 * PS], atol=0.5 * PS)


def test_reset_delay_needs_both_pulses():
    t = np.arange(0, 4e-9, 1 * PS)
    up = pulses(t, [1.0e-9], [300 * PS])
    resetn = 0.7 - pulses(t, [1.3e-9], [100 * PS])
    with pytest.raises(MeasureError):
        helper.reset_delays(t, up, np.zeros_like(t), resetn, 0.35, [(0.5e-9, 4e-9)])


# schedule

def test_schedule_settles_after_every_change():
    events = helper.schedule()
    for before, after in zip(events, events[1:]):
        if before[1:4] != after[1:4]:
            assert after[4] == "settle"
    offsets = [e[0] for e in events if e[4] == "sweep"]
    assert min(offsets) == -max(offsets)
