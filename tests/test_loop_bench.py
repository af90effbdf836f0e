"""Loop bench analysis on synthetic waveforms with known answers."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import whole_loop as loop  # noqa: E402
import measure  # noqa: E402

VDD = 0.7
T_FIRST = 10e-9
LOCK_DELAY = 20e-12


def synthetic(start_error=15e-12, tau=20e-9, drift_ppm=0.0, quad_skew_deg=0.0, current=5e-3):
    t = np.arange(0, T_FIRST + loop.SETTLE_RUN + 1e-12, 0.5e-12)
    since = np.clip(t - T_FIRST, 0, None)
    delay = LOCK_DELAY + start_error * np.exp(-since / tau) + drift_ppm * 1e-6 * since
    ring_phase = 2 * np.pi * loop.F_TARGET * (t - delay)
    ref_phase = 2 * np.pi * loop.F_REF * (t - T_FIRST)
    ref = np.where(t >= T_FIRST - 1e-12, VDD / 2 * (1 + np.tanh(20 * np.sin(ref_phase))), 0.0)
    skew = np.radians(quad_skew_deg)
    clock = lambda shift: VDD / 2 * (1 + np.tanh(20 * np.sin(ring_phase - shift)))
    wave = {
        "time": t,
        "v(ref)": ref,
        "ck_i": clock(0), "ck_q": clock(np.pi / 2 + skew),
        "ck_ib": clock(np.pi), "ck_qb": clock(3 * np.pi / 2),
        "i(vsupply)": np.full_like(t, -current),
        "v(quad)": np.full_like(t, VDD),
    }
    wave = {("v(%s)" % k if k.startswith("ck_") else k): v for k, v in wave.items()}
    wave["ring_edges"] = measure.crossings(t, np.sin(ring_phase), 0.0, "rise")
    return wave


def analyse(wave):
    return loop.analyse(SimpleNamespace(vdd=VDD), wave, T_FIRST, T_FIRST + loop.SETTLE_RUN)


def test_settling_loop_is_locked_with_known_start_and_settle():
    result = analyse(synthetic())
    assert result["locked"] == 1
    assert result["start_error_ps"] == pytest.approx(15, abs=0.5)
    # 15 ps * exp(-t/20 ns) falls under 2 ps at 40.3 ns, next reference edge 44 ns
    assert result["settle_ns"] == pytest.approx(44, abs=0.1)
    assert result["settled"] == 1
    assert result["hold_error_ps"] < 0.1
    assert abs(result["freq_error_ppm"]) < 5


def test_early_start_has_negative_start_error():
    result = analyse(synthetic(start_error=-12e-12))
    assert result["start_error_ps"] == pytest.approx(-12, abs=0.5)


def test_drifting_ring_is_not_locked():
    # 500 ppm slow ring: 40 ps of drift over the last 20 reference cycles
    result = analyse(synthetic(drift_ppm=500))
    assert result["locked"] == 0
    assert result["settled"] == 0
    assert result["freq_error_ppm"] == pytest.approx(-500, rel=0.05)


def test_power_and_quadrature():
    result = analyse(synthetic(current=5e-3, quad_skew_deg=3.0))
    assert result["power_mw"] == pytest.approx(3.5, rel=1e-3)
    assert result["quad_error_deg"] == pytest.approx(3.0, abs=0.1)
    assert result["quad_steady"] == 1


def test_toggling_quad_flag_is_reported():
    wave = synthetic()
    wave["v(quad)"] = np.where(np.sin(2 * np.pi * 1e8 * wave["time"]) > 0, VDD, 0.0)
    assert analyse(wave)["quad_steady"] == 0


def test_missing_waveform_fails():
    wave = synthetic()
    del wave["v(ref)"]
    with pytest.raises(KeyError):
        analyse(wave)


def test_garbled_waveform_fails():
    wave = synthetic()
    wave["i(vsupply)"][100] = np.nan
    with pytest.raises(measure.MeasureError):
        analyse(wave)


def test_band_code_bits():
    assert loop.bits(16, 5) == [0, 0, 0, 0, 1]
    assert loop.bits(6, 3) == [0, 1, 1]
