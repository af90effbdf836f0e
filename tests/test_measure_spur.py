import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
N = 16


def modulated_edges(beta, f_mod, cycles=8, f_ring=N * F_REF, start=1.3e-9, angle=0.7):
    """Rising edges of a ring whose phase carries beta * sin(2 pi f_mod t + angle)."""
    k = np.arange(round(cycles * f_ring / F_REF) + 1)
    t = start + k / f_ring
    for _ in range(30):
        t = start + (k - beta * np.sin(2 * np.pi * f_mod * t + angle) / (2 * np.pi)) / f_ring
    return t


def dbc(beta):
    return 20 * np.log10(beta / 2)


# phase_spur

@pytest.mark.parametrize("beta", [0.02, 0.005])
def test_spur_of_known_modulation(beta):
    result = measure.phase_spur(modulated_edges(beta, F_REF), T_REF, 8)
    assert result["spur_dbc"] == pytest.approx(dbc(beta), abs=0.3)
    assert result["ring_per_cycle"] == N
    assert result["phase_rad"][0] == pytest.approx(beta, rel=0.03)


def test_spur_with_ring_off_frequency():
    # ring 500 ppm fast, reference following it as in a calibrated run
    f_ring = N * F_REF * 1.0005
    edges = modulated_edges(0.02, f_ring / N, f_ring=f_ring)
    result = measure.phase_spur(edges, N / f_ring, 8)
    assert result["spur_dbc"] == pytest.approx(-40.0, abs=0.3)


def test_spur_with_steady_drift_removed():
    # 100 ppm of frequency error on top of the modulation, reference at the nominal period
    f_ring = N * F_REF * 1.0001
    edges = modulated_edges(0.01, F_REF, f_ring=f_ring)
    assert measure.phase_spur(edges, T_REF, 8)["spur_dbc"] == pytest.approx(-46.0, abs=0.3)


def test_no_modulation_reads_far_below():
    result = measure.phase_spur(modulated_edges(0.0, F_REF), T_REF, 8)
    assert result["spur_dbc"] < -150


@pytest.mark.parametrize("f_mod", [F_REF / 4, F_REF / 2, 1.5 * F_REF, 2 * F_REF, 3.5 * F_REF])
def test_other_frequency_does_not_count(f_mod):
    # a -40 dBc modulation elsewhere; the trend fit lets a little of it through
    result = measure.phase_spur(modulated_edges(0.02, f_mod), T_REF, 8)
    assert result["spur_dbc"] < -60


def test_second_harmonic_lands_in_its_own_bin():
    result = measure.phase_spur(modulated_edges(0.02, 2 * F_REF), T_REF, 8, harmonics=3)
    assert result["harmonics_dbc"][1] == pytest.approx(-40.0, abs=0.3)
    assert result["harmonics_dbc"][0] < -100
    assert result["harmonics_dbc"][2] < -100


@pytest.mark.parametrize("cycles, trend", [(2, 1), (3, 2), (4, 3), (6, 3)])
def test_spur_on_short_windows(cycles, trend):
    result = measure.phase_spur(modulated_edges(0.02, F_REF, cycles=cycles), T_REF, cycles, trend=trend)
    assert result["spur_dbc"] == pytest.approx(-40.0, abs=0.3)


def lock_transient_edges(beta, cycles=4, swing_ps=5.0, tau=10e-9):
    """Modulated edges that also swing out and back by about swing_ps / e, as a settling loop does."""
    edges = modulated_edges(beta, F_REF, cycles=cycles)
    x = (edges - edges[0]) / tau
    return edges + swing_ps * 1e-12 * x * np.exp(-x)


def test_lock_transient_is_taken_out():
    edges = lock_transient_edges(0.005)
    assert measure.phase_spur(edges, T_REF, 4)["spur_dbc"] == pytest.approx(dbc(0.005), abs=0.15)
    # with the mean period alone the swing pulls the figure up by about 0.6 dB
    assert measure.phase_spur(edges, T_REF, 4, trend=0)["spur_dbc"] > dbc(0.005) + 0.4


def test_lock_transient_alone_reads_far_below():
    assert measure.phase_spur(lock_transient_edges(0.0), T_REF, 4)["spur_dbc"] < -75


@pytest.mark.parametrize("edges, t_ref, cycles, harmonics", [
    (None, T_REF, 8, 1),
    ([], T_REF, 8, 1),
    ("edges", T_REF, 8, 1),
    (np.linspace(0, 8 * T_REF, 8 * N + 1)[::-1], T_REF, 8, 1),
    (np.append(np.linspace(0, 8 * T_REF, 8 * N), np.nan), T_REF, 8, 1),
    (np.linspace(0, 8 * T_REF, 8 * N + 1), None, 8, 1),
    (np.linspace(0, 8 * T_REF, 8 * N + 1), -T_REF, 8, 1),
    (np.linspace(0, 8 * T_REF, 8 * N + 1), T_REF, 1, 1),
    (np.linspace(0, 8 * T_REF, 8 * N + 1), T_REF, 8.0, 1),
    (np.linspace(0, 8 * T_REF, 8 * N + 1), T_REF, 8, 0),
    (np.linspace(0, 8 * T_REF, 8 * N + 1), T_REF, 8, 8),
    (np.linspace(0, 8 * T_REF, 8 * 3 + 1), T_REF, 8, 1),
    (np.linspace(0, 8 * T_REF, 8 * N), T_REF, 8, 1),
    (np.linspace(0, 3 * T_REF, 3 * N + 1), T_REF, 3, 1),
])
def test_spur_bad_input(edges, t_ref, cycles, harmonics):
    with pytest.raises(MeasureError):
        measure.phase_spur(edges, t_ref, cycles, harmonics)


@pytest.mark.parametrize("trend", [-1, 8, 3.0, None])
def test_spur_bad_trend(trend):
    with pytest.raises(MeasureError):
        measure.phase_spur(np.linspace(0, 8 * T_REF, 8 * N + 1), T_REF, 8, trend=trend)


# tone_amplitudes

def ripple(amplitude, f, t0=0.5e-9, cycles=8, step=3e-12, drift=0.0):
    t = np.arange(0, t0 + cycles * T_REF + 1e-9, step)
    v = 0.3 + drift * t + amplitude * np.sin(2 * np.pi * f * t + 0.4)
    return t, v


def test_tone_of_known_ripple():
    t, v = ripple(1.5e-3, F_REF, drift=2e4)
    amplitudes = measure.tone_amplitudes(t, v, 0.5e-9, T_REF, 8, harmonics=2)
    assert amplitudes[0] == pytest.approx(1.5e-3, rel=0.01)
    assert amplitudes[1] < 1e-6


def test_tone_under_a_settling_vctrl():
    t, v = ripple(0.05e-3, F_REF)
    x = t / 20e-9
    v = v + 5e-3 * x * np.exp(-x)
    assert measure.tone_amplitudes(t, v, 0.5e-9, T_REF, 8)[0] == pytest.approx(0.05e-3, rel=0.03)
    # a 50 uV ripple under a 1.8 mV swing: the mean slope alone reads it about 12 % low
    assert measure.tone_amplitudes(t, v, 0.5e-9, T_REF, 8, trend=0)[0] < 0.046e-3


def test_tone_ignores_other_frequency():
    t, v = ripple(1.5e-3, 2 * F_REF)
    first, second = measure.tone_amplitudes(t, v, 0.5e-9, T_REF, 8, harmonics=2)
    assert first < 1e-6
    assert second == pytest.approx(1.5e-3, rel=0.01)


def test_tone_on_uneven_samples():
    t, v = ripple(1e-3, F_REF, step=1e-12)
    rng = np.random.default_rng(5)
    keep = np.sort(rng.choice(t.size, t.size // 4, replace=False))
    assert measure.tone_amplitudes(t[keep], v[keep], 0.5e-9, T_REF, 8)[0] == pytest.approx(1e-3, rel=0.01)


@pytest.mark.parametrize("change", ["outside", "sparse", "nan", "order", "cycles", "lengths"])
def test_tone_bad_input(change):
    t, v = ripple(1e-3, F_REF)
    t0, cycles = 0.5e-9, 8
    if change == "outside":
        t0 = t[-1] - T_REF
    elif change == "sparse":
        t, v = t[::200], v[::200]
    elif change == "nan":
        v = v.copy()
        v[100] = np.nan
    elif change == "order":
        t = t[::-1]
    elif change == "cycles":
        cycles = 1
    elif change == "lengths":
        v = v[:-1]
    with pytest.raises(MeasureError):
        measure.tone_amplitudes(t, v, t0, T_REF, cycles)
