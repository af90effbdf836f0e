"""Loop bench analysis on synthetic waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import whole_loop as loop  # noqa: E402
import measure  # noqa: E402

VDD = 0.7
T_FIRST = 6e-9
LOCK_DELAY = 40e-12
PS = 1e-12
NS = 1e-9


def waves(retard, t_stop, quad_skew_deg=0.0, current=5e-3, ring_per_div=16, vctrl=None, c2=None,
          placed=None):
    """Waveforms of a loop whose ring runs retard(t) behind a 4.0 GHz grid locked to the reference."""
    t = np.arange(0, t_stop + 1e-12, 1e-12)
    ring_phase = 2 * np.pi * loop.F_TARGET * (t - LOCK_DELAY - retard(t))
    if placed is None:
        placed = loop.ref_edges_for(T_FIRST, int((t_stop - T_FIRST) / loop.T_REF) + 1)
    ref = np.zeros_like(t)
    for edge in placed:
        ref += VDD / 2 * (np.tanh((t - edge) / (5 * PS)) - np.tanh((t - edge - loop.T_REF / 2) / (5 * PS)))
    clock = lambda shift: VDD / 2 * (1 + np.tanh(20 * np.sin(ring_phase - shift)))
    skew = np.radians(quad_skew_deg)
    div_phase = ring_phase / ring_per_div + 0.3
    wave = {
        "time": t,
        "v(ref)": ref,
        "v(ck_i)": clock(0), "v(ck_q)": clock(np.pi / 2 + skew),
        "v(ck_ib)": clock(np.pi), "v(ck_qb)": clock(3 * np.pi / 2),
        "i(vsupply)": np.full_like(t, -current),
        "v(quad)": np.full_like(t, VDD),
        "v(div)": VDD / 2 * (1 + np.tanh(20 * np.sin(div_phase))),
        "v(xtop.vctrl)": np.full_like(t, 0.3) if vctrl is None else vctrl(t),
        "v(xtop.xfilter.c2)": np.full_like(t, 0.3) if c2 is None else c2(t),
    }
    wave["ring_edges"] = measure.crossings(t, np.sin(ring_phase), 0.0, "rise")
    return wave, placed


def step_waves(tau=19 * NS, after=None, drift_ppm=0.0, **options):
    """A 15 ps reference step at edge PRE_CYCLES, answered by an exponential recovery."""
    placed = loop.ref_edges_for(T_FIRST, loop.PRE_CYCLES + loop.POST_CYCLES,
                                loop.PRE_CYCLES, loop.PHASE_STEP)
    t_step = placed[loop.PRE_CYCLES]

    def retard(t):
        since = np.clip(t - t_step, 0, None)
        recovery = after(since) if after else -loop.PHASE_STEP * (1 - np.exp(-since / tau))
        return np.where(t > t_step, recovery, 0.0) + drift_ppm * 1e-6 * since

    wave, _ = waves(retard, placed[-1] + loop.T_RING, placed=placed, **options)
    return wave, placed


def analyse_step(wave, placed):
    return loop.analyse_step(VDD, wave, placed, loop.PRE_CYCLES)


def test_step_settles_and_locks_with_known_figures():
    result = analyse_step(*step_waves())
    assert result["step_ps"] == pytest.approx(15, abs=0.1)
    # 15 ps exp(-t / 19 ns) falls under 2 ps at 38.3 ns, next reference edge 40 ns
    assert result["settle_ns"] == pytest.approx(40, abs=0.01)
    assert result["settled"] == 1
    assert result["locked"] == 1
    # the lock window still holds 0.2 ps of the 19 ns tail, falling
    assert abs(result["pre_step_error_ps"]) < 0.3
    assert -0.3 < result["drift_ps"] < 0
    assert abs(result["freq_error_ppm"]) < 5


def test_step_settling_scales_with_the_time_constant():
    result = analyse_step(*step_waves(tau=11 * NS))
    # 22.2 ns, next edge 24 ns
    assert result["settle_ns"] == pytest.approx(24, abs=0.01)


def test_step_answered_the_wrong_way_never_settles():
    wave, placed = step_waves(after=lambda since: loop.PHASE_STEP * since / (50 * NS))
    result = analyse_step(wave, placed)
    assert result["settled"] == 0
    assert result["locked"] == 0


def test_slow_drift_after_settling_is_not_locked():
    # -41 ppm over the lock window: 3.3 ps of drift with every error within 2 ps of the mean
    wave, placed = step_waves(tau=5 * NS, drift_ppm=41)
    result = analyse_step(wave, placed)
    assert result["hold_error_ps"] < 2
    assert result["drift_ps"] == pytest.approx(3.28, abs=0.1)
    assert result["locked"] == 0


def test_power_and_quadrature():
    result = analyse_step(*step_waves(current=5e-3, quad_skew_deg=3.0))
    assert result["power_mw"] == pytest.approx(3.5, rel=1e-3)
    assert result["quad_error_deg"] == pytest.approx(3.0, abs=0.1)
    assert result["quad_steady"] == 1


def test_toggling_quad_flag_is_reported():
    wave, placed = step_waves()
    wave["v(quad)"] = np.where(np.sin(2 * np.pi * 1e8 * wave["time"]) > 0, VDD, 0.0)
    assert analyse_step(wave, placed)["quad_steady"] == 0


def test_missing_waveform_fails():
    wave, placed = step_waves()
    del wave["i(vsupply)"]
    with pytest.raises(KeyError):
        analyse_step(wave, placed)


def test_garbled_waveform_fails():
    wave, placed = step_waves()
    wave["i(vsupply)"][100] = np.nan
    with pytest.raises(measure.MeasureError):
        analyse_step(wave, placed)


def test_reference_that_misses_its_edges_fails():
    wave, placed = step_waves()
    with pytest.raises(measure.MeasureError):
        analyse_step(wave, placed + 50 * PS)


# transistor check

def check_waves(vctrl_slope=-5.0, offset=10 * PS, ring_per_div=16, pulse_mv=-1.0, drift=5.0):
    """Ten cycles with the ring offset late; each pulse steps C2 by pulse_mv on a drift in mV/us."""
    placed = loop.ref_edges_for(T_FIRST, loop.CHECK_CYCLES + 1)

    def retard(t):
        since = np.clip(t - T_FIRST, 0, None)
        return offset * np.exp(-since / (30 * NS))

    def vctrl(t):
        return 0.3 + vctrl_slope * np.clip(t - T_FIRST, 0, None) * 1e3

    def c2(t):
        pulses = np.sum([(t > edge + 40 * PS) for edge in placed], axis=0)
        return 0.3 + drift * t * 1e3 + pulse_mv * 1e-3 * pulses

    wave, _ = waves(retard, placed[-1] + loop.T_RING, placed=placed, ring_per_div=ring_per_div,
                    vctrl=vctrl, c2=c2)
    return wave, placed


def analyse_check(wave, placed, kvco=-2e9):
    return loop.analyse_check(VDD, wave, placed, kvco, LOCK_DELAY)


def test_check_counts_and_sign():
    result = analyse_check(*check_waves())
    assert result["div_edges"] == 10
    assert result["ring_per_div"] == pytest.approx(16)
    assert result["count_ok"] == 1
    assert result["offset_first_ps"] == pytest.approx(10, abs=0.05)
    assert result["offset_last_ps"] == pytest.approx(10 * np.exp(-40 / 30), abs=0.05)
    # -5 mV/us over 40 ns
    assert result["vctrl_move_mv"] == pytest.approx(-0.2, abs=1e-3)
    # a -1 mV step on a drift of 5 mV/us over the 300 ps around each pulse
    assert result["pulse_step_mv"] == pytest.approx(-1.0 + 0.0015, abs=1e-4)
    assert result["sign_ok"] == 1


@pytest.mark.parametrize("pulse, offset, kvco, ok", [
    (-1.0, 10 * PS, -2e9, 1),
    (1.0, 10 * PS, -2e9, 0),
    (1.0, -10 * PS, -2e9, 1),
    (-1.0, -10 * PS, -2e9, 0),
    (1.0, 10 * PS, 2e9, 1),
])
def test_check_sign_follows_offset_and_kvco(pulse, offset, kvco, ok):
    result = analyse_check(*check_waves(pulse_mv=pulse, offset=offset), kvco=kvco)
    assert result["sign_ok"] == ok


def test_check_sign_ignores_a_slow_drift_against_the_pulses():
    # the filter drifting down at 500 mV/us does not hide pulses that push it up
    result = analyse_check(*check_waves(pulse_mv=0.5, drift=-500.0, vctrl_slope=-500.0))
    assert result["vctrl_move_mv"] < 0
    assert result["sign_ok"] == 0


def test_check_wrong_division_is_caught():
    result = analyse_check(*check_waves(ring_per_div=15))
    assert result["ring_per_div"] == pytest.approx(15)
    assert result["count_ok"] == 0


def test_check_missing_divider_fails():
    wave, placed = check_waves()
    wave["v(div)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        analyse_check(wave, placed)


def test_check_garbled_vctrl_fails():
    wave, placed = check_waves()
    del wave["v(xtop.vctrl)"]
    with pytest.raises(KeyError):
        analyse_check(wave, placed)


# pieces

def test_settling_difference_in_percent_of_the_transistor_figure():
    assert loop.settling_diff_pct(60e-9, 50e-9) == pytest.approx(20)
    assert loop.settling_diff_pct(40e-9, 50e-9) == pytest.approx(20)
    assert loop.settling_diff_pct(50e-9, 40e-9) == pytest.approx(25)


@pytest.mark.parametrize("model, transistors", [(None, 50e-9), (50e-9, 0.0), ("x", 50e-9),
                                                (np.nan, 50e-9)])
def test_settling_difference_bad_input(model, transistors):
    with pytest.raises(measure.MeasureError):
        loop.settling_diff_pct(model, transistors)


def test_phase_step_moves_the_later_edges_earlier():
    edges = loop.ref_edges_for(1e-9, 6, 3, 15 * PS)
    assert np.allclose(np.diff(edges), [4 * NS, 4 * NS, 4 * NS - 15 * PS, 4 * NS, 4 * NS])


def test_reference_pwl_levels():
    words = loop.reference_pwl([1e-9], 0.7, 10e-9).split()
    times = [float(x) for x in words[0::2]]
    levels = [float(x) for x in words[1::2]]
    assert times == pytest.approx([0, 0.99e-9, 1.01e-9, 2.99e-9, 3.01e-9])
    assert levels == [0, 0, 0.7, 0.7, 0]


def test_control_levels_and_ports():
    ports = loop.top_ports()
    assert ports[:3] == ["vdd", "vss", "ref"]
    levels = loop.control_levels(ports, 9, False, 4)
    assert levels["hold"] == 0 and levels["cp_en"] == 0 and levels["gm_en"] == 0
    assert [levels["band%d" % k] for k in range(5)] == [1, 0, 0, 1, 0]
    assert [levels["n%d" % k] for k in range(5)] == [0, 0, 0, 0, 1]
    assert [levels["gm%d" % k] for k in range(3)] == [0, 0, 1]
    with pytest.raises(Exception):
        loop.control_levels(ports + ["mystery"], 9, True, 4)


def test_fit_check_rejects_bad_values():
    good = {"band_4g": 9, "vctrl_4g": 0.27, "kvco_4g": -1.8e9, "lock_delay_s": 42e-12}
    loop.check_fit(dict(good))
    for key, value in (("band_4g", 32), ("kvco_4g", 1.8e9), ("lock_delay_s", 3e-9)):
        with pytest.raises(ValueError):
            loop.check_fit(dict(good, **{key: value}))
    with pytest.raises(loop.MissingPiece):
        loop.check_fit({k: v for k, v in good.items() if k != "vctrl_4g"})


def ring_frequency_of(text, v):
    """Evaluate the generated ring's frequency node the way its B sources do."""
    line = next(l for l in text.splitlines() if l.startswith(".param p0"))
    p = {k: float(x) for k, x in (word.split("=") for word in line.split()[1:])}
    u = min(max(v, p["vmin"]), p["vmax"]) - p["vref"]
    period = (p["p0"] + u * (p["p1"] + u * (p["p2"] + u * p["p3"]))
              + (v - p["vref"] - u) * (p["p1"] + u * (2 * p["p2"] + u * 3 * p["p3"])))
    return 1e9 / period


@pytest.mark.parametrize("band, vctrl", [(9, 0.2721), (9, 0.15), (3, 0.40), (20, 0.50)])
def test_ring_subckt_follows_the_period_model(band, vctrl):
    import json
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
    import tuning
    fit = json.loads((Path(__file__).resolve().parent / "cases/fit_tt.json").read_text())
    fit["band_4g"] = band
    text = loop.ring_subckt(fit)
    assert ring_frequency_of(text, vctrl) == pytest.approx(
        tuning.frequency_hz(fit["tuning"], band, vctrl), rel=1e-7)


def test_ring_subckt_needs_a_tuning():
    with pytest.raises(loop.MissingPiece):
        loop.ring_subckt({"band_4g": 9, "tuning": {"a": "garbled"}})


def fake_runs(monkeypatch, fail=lambda calls: False, flat=False):
    """simulate stand-in: a ring whose frequency falls with vctrl and runs 0.2 % fast at 3 ps."""
    calls = []

    def simulate(corner, top, setup, name, steps=loop.MAX_STEPS):
        max_step = steps[-1] if fail(calls) else steps[0]
        calls.append((name, steps, max_step))
        f = 4e9 * (1 - 0.6 * (setup["vctrl"] - 0.29)) * (1.002 if max_step < 4e-12 else 1.0)
        f *= 1 + 3 * (setup["vctrl"] - 0.29) ** 2
        if flat:
            f = 4.1e9
        t = np.arange(0, setup["t_stop"], 1e-12)
        vtune = np.full_like(t, setup["vctrl"] + setup["ic_offsets"]["xtop.vtune"] + 0.05)
        return {"time": t, "v(xtop.vtune)": vtune, "ring_edges": np.arange(1, 200000) / f,
                "max_step": max_step, "cpu_s": 1.0}

    monkeypatch.setattr(loop, "simulate", simulate)
    return calls


FIT = {"vctrl_4g": 0.30, "kvco_4g": -2e9, "lock_delay_s": 40e-12}


def test_calibration_after_one_fallback_is_accepted_at_4_ps(monkeypatch):
    calls = fake_runs(monkeypatch, fail=lambda calls: len(calls) == 1)
    cal = loop.calibrate(None, None, {"band": 9}, FIT, loop.CAL_TOL, "x")
    assert abs(cal["error_ppm"]) < 10
    assert cal["wave"]["max_step"] == 4e-12 and cal["steps"] == loop.MAX_STEPS
    assert calls[1][2] == 3e-12
    # the secant never joins the 3 ps run to a 4 ps run
    assert all(step == 4e-12 for _, _, step in cal["points"])
    # the kick of 50 mV is taken out by the offset before the run is accepted
    assert cal["ic_offsets"]["xtop.vtune"] == pytest.approx(-0.05, abs=1e-3)


def test_calibration_that_falls_back_for_good_is_accepted_at_3_ps(monkeypatch):
    fake_runs(monkeypatch, fail=lambda calls: len(calls) >= 1)
    cal = loop.calibrate(None, None, {"band": 9}, FIT, loop.CAL_TOL, "x")
    assert abs(cal["error_ppm"]) < 10
    assert cal["steps"] == (3e-12,)


def test_recalibration_keeps_its_step(monkeypatch):
    calls = fake_runs(monkeypatch)
    first = loop.calibrate(None, None, {"band": 9}, FIT, loop.CAL_TOL, "x")
    again = loop.calibrate(None, None, {"band": 9}, FIT, loop.CAL_TOL, "x",
                           dict(first, steps=(3e-12,)))
    assert again["steps"] == (3e-12,)
    assert all(max_step == 3e-12 for _, _, max_step in calls[len(calls) - again["runs"]:])
    # the 3 ps ring runs 0.2 % fast, so the recalibrated vctrl is higher
    assert again["vctrl"] > first["vctrl"] + 0.5e-3


def test_calibration_of_a_ring_that_does_not_tune_fails(monkeypatch):
    fake_runs(monkeypatch, flat=True)
    with pytest.raises(loop.spice.SimError):
        loop.calibrate(None, None, {"band": 9}, FIT, loop.CAL_TOL, "x")


# coarse start and kick offsets, on a stand-in for the simulator

def fake_ring(monkeypatch, bias=0.02, flat=False):
    """A ring 2 % fast against the point it was given, with a start kick that falls with vctrl."""
    calls = []

    def simulate(corner, top, setup, name, steps=loop.MAX_STEPS):
        calls.append(name)
        v = setup["vctrl"]
        f = 4.1e9 if flat else 4e9 * (1 + bias) * (1 - 0.6 * (v - 0.30) + 2 * (v - 0.30) ** 2)
        t = np.arange(0, setup["t_stop"], 1e-12)
        kick = 0.04 - 0.12 * (v - 0.33) + 0.2 * setup["ic_offsets"]["xtop.vtune"]
        vtune = np.full_like(t, v + setup["ic_offsets"]["xtop.vtune"] + kick)
        return {"time": t, "v(xtop.vtune)": vtune, "ring_edges": np.arange(1, 100000) / f,
                "max_step": steps[0], "cpu_s": 1.0}

    monkeypatch.setattr(loop, "simulate", simulate)
    return calls


POINT = {"vctrl_4g": 0.30, "kvco_4g": -2.4e9, "band_4g": 2, "lock_delay_s": 60e-12}


def test_kick_offsets_cancel_the_kick(monkeypatch):
    fake_ring(monkeypatch)
    offsets = loop.kick_offsets(None, None, {}, 0.30, "x")
    kick = 0.04 - 0.12 * (0.30 - 0.33) + 1.2 * offsets["xtop.vtune"]
    assert abs(kick) < loop.KICK_TOL
    assert offsets["xtop.vctrl"] == offsets["xtop.vtune"]


def test_coarse_start_lands_near_target(monkeypatch):
    calls = fake_ring(monkeypatch)
    start = loop.coarse_start(None, None, {"band": 2}, POINT, "spur")
    f = 4e9 * 1.02 * (1 - 0.6 * (start["vctrl"] - 0.30) + 2 * (start["vctrl"] - 0.30) ** 2)
    assert abs(f / 4e9 - 1) < loop.COARSE_TOL
    # the ring is fast and Kvco negative, so vctrl must rise
    assert start["vctrl"] > POINT["vctrl_4g"] + 0.02
    kick = 0.04 - 0.12 * (start["vctrl"] - 0.33) + 1.2 * start["ic_offsets"]["xtop.vtune"]
    assert abs(kick) < loop.KICK_TOL
    assert sum(name.startswith("spur_coarse") for name in calls) <= loop.COARSE_RUNS


def test_coarse_start_then_calibration_of_a_flat_ring_fails(monkeypatch):
    fake_ring(monkeypatch, flat=True)
    with pytest.raises(loop.spice.SimError):
        start = loop.coarse_start(None, None, {"band": 2}, POINT, "spur")
        loop.calibrate(None, None, {"band": 2}, POINT, loop.CHECK_CAL_TOL, "x", start)


def test_kick_that_never_settles_fails(monkeypatch):
    def simulate(corner, top, setup, name, steps=loop.MAX_STEPS):
        t = np.arange(0, setup["t_stop"], 1e-12)
        return {"time": t, "v(xtop.vtune)": np.full_like(t, setup["vctrl"] + 0.05),
                "ring_edges": np.array([]), "max_step": steps[0], "cpu_s": 1.0}

    monkeypatch.setattr(loop, "simulate", simulate)
    with pytest.raises(loop.spice.SimError):
        loop.kick_offsets(None, None, {}, 0.30, "x")


def test_offset_step_follows_the_secant_of_the_kicks():
    # a first try steps by the whole kick; then the kick that falls 0.6 per volt of offset
    assert loop.offset_step([(0.0, 0.05)]) == pytest.approx(-0.05)
    assert loop.offset_step([(0.0, 0.05), (-0.05, 0.02)]) == pytest.approx(-0.02 / 0.6)
    assert loop.offset_step([(0.0, -0.05), (0.05, -0.02)]) == pytest.approx(0.02 / 0.6)
    # a gain under 0.3, or two tries at one offset, do not blow the step up
    assert loop.offset_step([(0.0, 0.05), (-0.05, 0.049)]) == pytest.approx(-0.049 / 0.3)
    assert loop.offset_step([(0.0, 0.05), (0.0, 0.04)]) == pytest.approx(-0.04)
