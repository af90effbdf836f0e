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


# sense of the pump

def test_sense_of_a_pump_that_takes_charge_out_when_div_is_late():
    found = helper.pump_sense(-3e-15, 3e-15)
    assert found["up_sign"] == -1
    assert found["pull_c"] == pytest.approx(3e-15, rel=1e-9)


def test_sense_of_a_pump_that_pushes_the_ring_away():
    found = helper.pump_sense(3.1e-15, -3.0e-15)
    assert found["up_sign"] == 1
    assert found["pull_c"] == pytest.approx(-3.1e-15, rel=1e-9)


def test_pull_is_the_lesser_side_in_either_order():
    assert helper.pump_sense(-2e-15, 3e-15)["pull_c"] == pytest.approx(2e-15, rel=1e-9)
    assert helper.pump_sense(-3e-15, 2e-15)["pull_c"] == pytest.approx(2e-15, rel=1e-9)


def test_sense_needs_charge_of_both_signs():
    with pytest.raises(MeasureError, match="one sign"):
        helper.pump_sense(-3e-15, -3e-15)
    with pytest.raises(MeasureError, match="no sense"):
        helper.pump_sense(-3e-15, 0.05e-15)
    with pytest.raises(MeasureError):
        helper.pump_sense(float("nan"), 3e-15)
    with pytest.raises(MeasureError):
        helper.pump_sense(None, 3e-15)


def test_sense_reads_the_sweep_events_at_the_sense_offset():
    events = helper.schedule(helper.SENSE_SWEEP_PS, ranges=False)
    charges = np.zeros(len(events))
    offsets = np.array([e[0] for e in events])
    kinds = [e[4] for e in events]
    for k, (offset, kind) in enumerate(zip(offsets, kinds)):
        if kind == "sweep":
            charges[k] = -2.5e-15 if offset > 0 else 2.8e-15
    found = helper.sense_of(events, charges)
    assert found["up_sign"] == -1
    assert found["charge_late_c"] == pytest.approx(-2.5e-15)
    assert found["pull_c"] == pytest.approx(2.5e-15)


def test_sense_fails_without_its_events():
    events = helper.schedule((0, 400), ranges=False)
    with pytest.raises(helper.BenchError):
        helper.sense_of(events, np.zeros(len(events)))


# the top's wiring

TOP = """* test top
.subckt tether vdd vss refb div rstb cp_en ibcp iin
xpfd vdd vss refb div rstb up dn pfd
xcp vdd vss dn up cp_en ibcp iin cp
xother vdd vss iin other
.ends tether
"""


def test_top_helper_keeps_the_top_wiring():
    found = helper.top_helper(TOP)
    assert found["lines"] == ["xpfd vdd 0 ref div rstb up dn pfd", "xcp vdd 0 dn up en ibias out cp"]
    assert (found["pfd"], found["up"], found["dn"]) == ("xpfd", "up", "dn")


def test_top_helper_follows_the_pfd_outputs_by_pin():
    found = helper.top_helper(TOP.replace("rstb up dn pfd", "rstb slow fast pfd")
                              .replace("xcp vdd vss dn up", "xcp vdd vss fast slow"))
    assert found["lines"][1] == "xcp vdd 0 fast slow en ibias out cp"
    assert (found["up"], found["dn"]) == ("slow", "fast")


@pytest.mark.parametrize("text, message", [
    (TOP.replace("xcp vdd vss dn up cp_en ibcp iin cp\n", ""), "0 cp cells"),
    (TOP.replace("cp_en ibcp iin cp", "cp_en ibcp mystery cp"), "mystery"),
    (TOP.replace("rstb up dn pfd", "rstb up pfd"), "nets"),
])
def test_top_helper_fails_on_a_top_it_cannot_drive(text, message):
    with pytest.raises(helper.BenchError, match=message):
        helper.top_helper(text)


def test_deck_runs_past_its_last_charge_window(tmp_path):
    from types import SimpleNamespace
    events = helper.schedule(helper.SENSE_SWEEP_PS, ranges=False)
    text = helper.deck(SimpleNamespace(vdd=0.7), events, tmp_path, helper.top_helper(TOP), "sense")
    stop = float([line for line in text.splitlines() if line.startswith("tran ")][0].split()[2])
    last_window_end = helper.ref_time(len(events) - 1) - helper.LEAD + helper.REF_PERIOD
    assert stop > last_window_end
    assert "xcp vdd 0 dn up en ibias out cp" in text.splitlines()
    assert "v(up) v(dn) v(xpfd.resetn) i(vout)" in text
