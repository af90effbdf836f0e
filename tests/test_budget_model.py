import math
import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parents[1] / "model"
sys.path.insert(0, str(MODEL))
import budget  # noqa: E402
from budget import BudgetError  # noqa: E402
from loop import Filter  # noqa: E402

F0 = 4.0e9
KPD = 0.5e-6
KVCO = -2e9
TREF = 4e-9


# integration of a known phase noise

def test_flat_phase_noise_gives_known_jitter():
    f = budget.offset_grid()
    level = 10 ** (-110 / 10)
    rj = budget.rms_jitter(f, np.full(f.size, level), F0)
    # sqrt(2 * 1e-11 * 99e6) / (2 pi 4e9) = 1.770 ps
    assert rj == pytest.approx(math.sqrt(2 * level * 99e6) / (2 * math.pi * F0), rel=1e-4)
    assert rj == pytest.approx(1.770e-12, rel=2e-3)


def test_twice_the_density_is_root_two_in_jitter():
    f = budget.offset_grid()
    density = 1e-11 * (1e6 / f) ** 2
    one = budget.rms_jitter(f, density, F0)
    two = budget.rms_jitter(f, 2 * density, F0)
    assert two / one == pytest.approx(math.sqrt(2), rel=1e-6)


def test_falling_density_integrates_as_a_power_law():
    # L = A (1 MHz / f)^2 integrates to A * 1 MHz * (1 - 1/100) over 1 to 100 MHz
    f = np.geomspace(1e6, 100e6, 9)
    area = budget.integrate(f, 1e-9 * (1e6 / f) ** 2)
    assert area == pytest.approx(1e-9 * 1e6 * 0.99, rel=1e-3)


def test_band_outside_the_spectrum_fails():
    f = np.geomspace(2e6, 100e6, 20)
    with pytest.raises(BudgetError, match="not the band"):
        budget.rms_jitter(f, np.full(f.size, 1e-11), F0)


@pytest.mark.parametrize("f, density", [
    (None, [1e-11, 1e-11]),
    ([1e6, 1e8], None),
    ([1e8, 1e6], [1e-11, 1e-11]),
    ([1e6, 1e8], [1e-11, float("nan")]),
    ([1e6, 1e8], [1e-11, -1e-11]),
    ([1e6, 1e8], [1e-11]),
    (["one", "two"], [1e-11, 1e-11]),
])
def test_garbled_spectrum_fails(f, density):
    with pytest.raises(BudgetError):
        budget.rms_jitter(f, density, F0)


# impulse sensitivity

def test_sine_isf_returns_its_rms_and_no_mean():
    phases = np.arange(32) / 32
    isf = 3e12 * np.sin(2 * np.pi * phases)
    assert budget.isf_rms(phases, isf) == pytest.approx(3e12 / math.sqrt(2), rel=1e-9)
    assert abs(budget.isf_mean(phases, isf)) < 1e-3
    assert budget.isf_mean(phases, isf + 1e12) == pytest.approx(1e12, rel=1e-9)


def test_isf_is_shift_over_charge_with_sign():
    h = budget.isf_from_kicks([0.02, -0.01], [1e-15, 0.5e-15])
    assert h.tolist() == pytest.approx([2e13, -2e13])


def test_uneven_phases_weigh_by_their_share_of_the_cycle():
    # a value held over half the cycle by one point and a quarter each by two others
    phases = [0.0, 0.5, 0.75]
    weights = budget.cycle_weights(phases)
    assert weights.tolist() == pytest.approx([0.375, 0.375, 0.25])
    assert budget.cycle_weights(phases[::-1]).tolist() == pytest.approx([0.25, 0.375, 0.375])


@pytest.mark.parametrize("phases", [[0.0, 0.5, 1.0], [0.0, 0.5, 0.5], [0.1, 0.2], None])
def test_bad_phases_fail(phases):
    with pytest.raises(BudgetError):
        budget.cycle_weights(phases)


def test_kick_without_charge_fails():
    with pytest.raises(BudgetError):
        budget.isf_from_kicks([0.01, 0.02], [1e-15, 0.0])


# ring phase noise from the ISF

def test_white_node_noise_follows_the_isf_rms():
    phases = np.arange(24) / 24
    isf = 2e13 * np.cos(2 * np.pi * phases)
    white = np.full(24, 1e-23)
    f = np.array([1e6, 1e7])
    s_phi = budget.ring_phase_noise(f, phases, isf, white, nodes=8)
    expected = 8 * (2e13 ** 2 / 2) * 1e-23 / (2 * np.pi * f) ** 2
    assert s_phi == pytest.approx(expected, rel=1e-9)


def test_noise_only_where_the_isf_is_zero_gives_no_phase_noise():
    phases = np.arange(24) / 24
    isf = np.where(phases < 0.5, 1e13, 0.0)
    white = np.where(phases < 0.5, 0.0, 1e-22)
    assert np.all(budget.ring_phase_noise([1e6], phases, isf, white) == 0)


def test_slow_noise_sees_the_isf_mean():
    phases = np.arange(16) / 16
    f = np.array([1e6, 4e6])
    slow = np.tile(1e-22 * 1e6 / f, (16, 1))
    zero = np.zeros(16)
    # a sine has no mean, so slow noise does not reach the phase; an offset does
    sine = 1e13 * np.sin(2 * np.pi * phases)
    assert budget.ring_phase_noise(f, phases, sine, zero, slow, nodes=1) == pytest.approx([0, 0], abs=1e-30)
    offset = budget.ring_phase_noise(f, phases, sine + 4e12, zero, slow, nodes=1)
    assert offset == pytest.approx((4e12) ** 2 * 1e-22 * 1e6 / f / (2 * np.pi * f) ** 2, rel=1e-9)


def test_control_noise_through_kvco():
    s_phi = budget.vctrl_phase_noise([1e6, 1e7], KVCO, 1e-16)
    assert s_phi == pytest.approx([(2e9 / 1e6) ** 2 * 1e-16, (2e9 / 1e7) ** 2 * 1e-16])


def test_sampled_and_current_noise_referred_to_phase():
    assert budget.sampled_phase_noise(1e-3, 250e6) == pytest.approx(2 * 1e-6 / 250e6)
    assert budget.current_phase_noise(1e-24, KPD) == pytest.approx(1e-24 / KPD ** 2)


@pytest.mark.parametrize("call", [
    lambda: budget.ring_phase_noise([1e6], [0.0, 0.5, 0.7], [1.0, 1.0], [1e-23] * 3),
    lambda: budget.ring_phase_noise([1e6], [0.0, 0.5, 0.7], [1.0] * 3, [1e-23, -1e-23, 1e-23]),
    lambda: budget.ring_phase_noise([1e6], [0.0, 0.5, 0.7], [1.0] * 3, [1e-23] * 3, nodes=0),
    lambda: budget.vctrl_phase_noise([1e6], 0.0, 1e-16),
    lambda: budget.sampled_phase_noise(None, 250e6),
    lambda: budget.current_phase_noise(1e-24, 0.0),
])
def test_bad_noise_input_fails(call):
    with pytest.raises(BudgetError):
        call()


# shaping by the loop

def test_high_pass_removes_ring_noise_inside_the_loop():
    f = np.array([1e3, 1e9])
    low_pass, high_pass = budget.loop_transfers(f, KPD, KVCO, Filter(), TREF)
    assert abs(low_pass[0]) == pytest.approx(1, abs=1e-6)
    assert abs(high_pass[0]) < 1e-6
    assert abs(high_pass[1]) == pytest.approx(1, abs=0.01)
    assert abs(low_pass[1]) < 0.01
    ring = np.array([1e-6, 1e-12])
    out = budget.shaped(f, KPD, KVCO, Filter(), TREF, ring=ring)
    assert out[0] < 1e-12 * ring[0]
    assert out[1] == pytest.approx(ring[1], rel=0.02)


def test_shaping_keeps_ring_and_detector_apart():
    f = np.geomspace(1e6, 1e8, 5)
    both = budget.shaped(f, KPD, KVCO, Filter(), TREF, ring=1e-12, detector=1e-14)
    ring = budget.shaped(f, KPD, KVCO, Filter(), TREF, ring=1e-12)
    detector = budget.shaped(f, KPD, KVCO, Filter(), TREF, detector=1e-14)
    assert both == pytest.approx(ring + detector)


def test_sources_add_in_power():
    f = budget.offset_grid()
    one = np.full(f.size, 2e-11)
    other = np.full(f.size, 6e-11)
    result = budget.jitter_by_source(f, {"ring": one, "detector": other}, F0)
    assert result["total"] == pytest.approx(math.hypot(result["ring"], result["detector"]), rel=1e-9)
    assert result["detector"] / result["ring"] == pytest.approx(math.sqrt(3), rel=1e-6)


def test_no_sources_fails():
    with pytest.raises(BudgetError):
        budget.jitter_by_source(budget.offset_grid(), {}, F0)


def test_wrong_loop_sign_fails():
    with pytest.raises(BudgetError, match="loop"):
        budget.loop_transfers([1e6], KPD, -KVCO, Filter(), TREF)


# 1/f corners

SWEEP = np.logspace(2, 10, 41)
FLOOR = 8e-23


@pytest.mark.parametrize("corner", [1e6, 2e6, 3.3e4])
def test_flicker_corner_of_known_density(corner):
    density = FLOOR * (1 + corner / SWEEP)
    assert budget.flicker_corner(SWEEP, density, 1e9) == pytest.approx(corner, rel=0.03)


def test_flicker_corner_does_not_depend_on_the_floor():
    density = 1e-3 * (1 + 1e6 / SWEEP)
    assert budget.flicker_corner(SWEEP, density, 1e9) == pytest.approx(1e6, rel=0.03)


def test_flicker3_corner_of_known_phase_noise():
    s_phi = 1e-3 * (1 + 3e4 / SWEEP) / SWEEP ** 2
    assert budget.phase_noise_flicker3_corner(SWEEP, s_phi, 1e9) == pytest.approx(3e4, rel=0.03)
    # without the f^2 a phase noise has no white floor
    with pytest.raises(BudgetError, match="white floor"):
        budget.flicker_corner(SWEEP, s_phi, 1e9)


def test_highest_crossing_counts():
    # a bump near 10 MHz over a 1/f corner at 10 kHz
    density = FLOOR * (1 + 1e4 / SWEEP + 3 / (1 + ((SWEEP - 1e7) / 3e6) ** 2))
    found = budget.flicker_corner(SWEEP, density, 1e9)
    assert 1e7 < found < 2e7


def test_swapped_spectrum_fails():
    density = FLOOR * (1 + 1e6 / SWEEP)
    with pytest.raises(BudgetError):
        budget.flicker_corner(density, SWEEP, 1e9)


def test_corner_below_the_sweep_fails():
    with pytest.raises(BudgetError, match="below the sweep"):
        budget.flicker_corner(SWEEP, FLOOR * (1 + 10 / SWEEP), 1e9)


@pytest.mark.parametrize("f, density, white", [
    (SWEEP, FLOOR * 1e6 / SWEEP, 1e9),
    (SWEEP, FLOOR * (1 + 1e6 / SWEEP), 1e11),
    (SWEEP, FLOOR * (1 + 1e6 / SWEEP), 500.0),
    (SWEEP, np.zeros(SWEEP.size), 1e9),
    (SWEEP[:-1], FLOOR * (1 + 1e6 / SWEEP), 1e9),
    (SWEEP, np.where(SWEEP > 1e5, np.nan, FLOOR), 1e9),
    (None, FLOOR * (1 + 1e6 / SWEEP), 1e9),
    (SWEEP, ["x"] * SWEEP.size, 1e9),
    (SWEEP, FLOOR * (1 + 1e6 / SWEEP), None),
])
def test_garbled_corner_input_fails(f, density, white):
    with pytest.raises(BudgetError):
        budget.flicker_corner(f, density, white)


def test_swapped_phase_noise_fails():
    s_phi = 1e-3 * (1 + 3e4 / SWEEP) / SWEEP ** 2
    with pytest.raises(BudgetError):
        budget.phase_noise_flicker3_corner(s_phi, SWEEP, 1e9)
