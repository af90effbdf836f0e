"""Spur bench analysis on synthetic loop waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spur  # noqa: E402
import whole_loop as loop  # noqa: E402

VDD = 0.665
PS = 1e-12
LOCK_DELAY = 60 * PS
T_FIRST = 6e-9


def loop_waves(beta, ripple, cycles=9, f_mod=loop.F_REF, t_ref=loop.T_REF):
    """A locked ring whose phase carries beta * sin(2 pi f_mod t) and a vctrl with a ripple."""
    placed = loop.ref_edges_for(T_FIRST, cycles + 1, t_ref=t_ref)
    t = np.arange(0, placed[-1] + 2 * loop.T_RING, 1 * PS)
    f_ring = loop.N_LOOP / t_ref
    phase = 2 * np.pi * f_ring * (t - T_FIRST - LOCK_DELAY) + beta * np.sin(2 * np.pi * f_mod * t)
    ref = np.zeros_like(t)
    for edge in placed:
        ref += VDD / 2 * (np.tanh((t - edge) / (5 * PS)) - np.tanh((t - edge - t_ref / 2) / (5 * PS)))
    vctrl = 0.32 + ripple * np.sin(2 * np.pi * t / t_ref + 1.0) + 1e4 * t
    wave = {"time": t, "v(ref)": ref, "v(xtop.vctrl)": vctrl, "v(xtop.vtune)": vctrl - 1e-3,
            "ring_edges": measure.crossings(t, np.sin(phase), 0.0, "rise")}
    return wave, placed


@pytest.mark.parametrize("beta, ripple", [(0.02, 1.5e-3), (0.005, 0.4e-3)])
def test_spur_and_ripple_of_a_known_run(beta, ripple):
    wave, placed = loop_waves(beta, ripple)
    result = spur.analyse(VDD, wave, placed, loop.T_REF, skip=3, cycles=6)
    assert result["spur"]["spur_dbc"] == pytest.approx(20 * np.log10(beta / 2), abs=0.3)
    assert result["ripple_v"] == pytest.approx(ripple, rel=0.02)
    assert result["vtune_ripple_v"] == pytest.approx(ripple, rel=0.02)
    assert result["edges"].size == 6 * loop.N_LOOP + 1
    assert result["halves_dbc"] == pytest.approx([20 * np.log10(beta / 2)] * 2, abs=0.3)


def test_clean_run_reads_far_below():
    wave, placed = loop_waves(0.0, 0.0)
    assert spur.analyse(VDD, wave, placed, loop.T_REF, skip=3, cycles=6)["spur"]["spur_dbc"] < -100


def test_modulation_at_half_the_reference_does_not_count():
    wave, placed = loop_waves(0.02, 0.0, f_mod=loop.F_REF / 2)
    assert spur.analyse(VDD, wave, placed, loop.T_REF, skip=3, cycles=6)["spur"]["spur_dbc"] < -70


def test_run_too_short_for_its_window_fails():
    wave, placed = loop_waves(0.02, 1e-3, cycles=6)
    with pytest.raises(measure.MeasureError):
        spur.analyse(VDD, wave, placed, loop.T_REF, skip=3, cycles=6)


def test_window_edges_need_the_closing_edge():
    edges = np.arange(40) * loop.T_RING
    assert spur.window_edges(edges, 0.5 * loop.T_RING, 2).size == 33
    with pytest.raises(measure.MeasureError):
        spur.window_edges(edges, 8.5 * loop.T_RING, 2)


def test_budget_ripple_gives_the_budget_spur():
    # 1.5 mV at 2 GHz/V: 3 MHz of deviation at 250 MHz, beta 0.012 rad
    assert spur.predicted_dbc(1.5e-3, 2e9) == pytest.approx(-44.4, abs=0.1)
    assert spur.predicted_dbc(3e-3, -2e9) == pytest.approx(-38.4, abs=0.1)


@pytest.mark.parametrize("ripple, kvco", [(None, 2e9), (1e-3, "fast"), (float("nan"), 2e9)])
def test_predicted_spur_bad_input(ripple, kvco):
    with pytest.raises(measure.MeasureError):
        spur.predicted_dbc(ripple, kvco)


@pytest.mark.parametrize("code", [1, 4, 7])
def test_gm_code_reaches_the_top_pins(code):
    levels = loop.control_levels(loop.top_ports(), 2, True, code)
    assert [levels["gm%d" % k] for k in range(3)] == [(code >> k) & 1 for k in range(3)]
    assert loop.control_levels(loop.top_ports(), 2, True, 4)["gm2"] == 1
