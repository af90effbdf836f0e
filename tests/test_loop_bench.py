"""Loop bench analysis on synthetic waveforms with known answers."""

import sys
from types import SimpleNamespace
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


def step_waves(tau=19 * NS, after=None, drift_ppm=0.0, held=0.0, **options):
    """A 15 ps reference step at edge PRE_CYCLES, answered by an exponential recovery.

    held: the ring's offset from LOCK_DELAY that the loop holds before the step.
    """
    placed = loop.ref_edges_for(T_FIRST, loop.PRE_CYCLES + loop.POST_CYCLES,
                                loop.PRE_CYCLES, loop.PHASE_STEP)
    t_step = placed[loop.PRE_CYCLES]

    def retard(t):
        since = np.clip(t - t_step, 0, None)
        recovery = after(since) if after else -loop.PHASE_STEP * (1 - np.exp(-since / tau))
        return np.where(t > t_step, recovery, 0.0) + drift_ppm * 1e-6 * since - held

    wave, _ = waves(retard, placed[-1] + loop.T_RING, placed=placed, **options)
    return wave, placed


def analyse_step(wave, placed):
    return loop.analyse_step(VDD, wave, placed, loop.PRE_CYCLES, LOCK_DELAY)


def test_step_settles_and_locks_with_known_figures():
    result = analyse_step(*step_waves())
    assert result["step_ps"] == pytest.approx(15, abs=0.1)
    # 15 ps exp(-t / 19 ns) falls under 2 ps at 38.3 ns, next reference edge 40 ns
    assert result["settle_ns"] == pytest.approx(40, abs=0.01)
    assert result["settled"] == 1
    assert result["locked"] == 1
    assert abs(result["lock_error_ps"]) < 0.01
    assert abs(result["pre_step_move_ps"]) < 0.01
    # the lock window still holds 0.2 ps of the 19 ns tail, falling
    assert 0 < result["final_from_lock_ps"] < 0.3
    assert -0.3 < result["drift_ps"] < 0
    assert abs(result["freq_error_ppm"]) < 5
    assert result["trajectory_ps"][0] == pytest.approx(15, abs=0.1)
    assert len(result["trajectory_ps"]) == loop.POST_CYCLES


def test_step_settles_against_the_lock_held_before_it():
    # a loop held 1.5 ps early: the step and the settling are read from there
    result = analyse_step(*step_waves(held=1.5 * PS))
    assert result["lock_error_ps"] == pytest.approx(-1.5, abs=0.01)
    assert result["step_ps"] == pytest.approx(15, abs=0.1)
    assert result["settle_ns"] == pytest.approx(40, abs=0.01)


def test_step_tail_is_not_read_as_settled():
    # 12 ps fall fast and 3 ps with a 200 ns tail: against the lock the error is within 2 ps only
    # once 3 exp(-t / 200 ns) < 2, at 81.1 ns, edge 84 ns; the last 20 cycles' mean, 1.5 ps
    # from the lock, would read the run settled from 8 ns
    def after(since):
        return -12 * PS * (1 - np.exp(-since / (2 * NS))) - 3 * PS * (1 - np.exp(-since / (200 * NS)))
    result = analyse_step(*step_waves(after=after))
    assert result["settle_ns"] == pytest.approx(84, abs=0.01)
    assert result["final_from_lock_ps"] == pytest.approx(1.6, abs=0.15)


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

def check_waves(vctrl_slope=-5.0, offset=10 * PS, ring_per_div=16, pulse_mv=-1.0, drift=5.0,
                held=0.0):
    """The loop held at held from LOCK_DELAY for CHECK_PRE cycles, then a step that leaves the
    ring offset late, taken back with a 30 ns time constant; each pulse after the step steps
    C2 by pulse_mv on a drift in mV/us."""
    placed = loop.ref_edges_for(T_FIRST, loop.CHECK_PRE + loop.CHECK_CYCLES + 1, loop.CHECK_PRE, offset)
    t_step = placed[loop.CHECK_PRE]

    def retard(t):
        since = np.clip(t - t_step, 0, None)
        return -held - np.where(t > t_step, offset * (1 - np.exp(-since / (30 * NS))), 0.0)

    def vctrl(t):
        return 0.3 + vctrl_slope * np.clip(t - t_step, 0, None) * 1e3

    def c2(t):
        pulses = np.sum([(t > edge + 40 * PS) for edge in placed[loop.CHECK_PRE:]], axis=0)
        return 0.3 + drift * t * 1e3 + pulse_mv * 1e-3 * pulses

    wave, _ = waves(retard, placed[-1] + loop.T_RING, placed=placed, ring_per_div=ring_per_div,
                    vctrl=vctrl, c2=c2)
    return wave, placed


def analyse_check(wave, placed, kvco=-2e9):
    return loop.analyse_check(VDD, wave, placed, kvco, LOCK_DELAY, loop.CHECK_PRE)


def test_check_counts_and_sign():
    result = analyse_check(*check_waves(held=0.7 * PS))
    assert result["lock_error_ps"] == pytest.approx(-0.7, abs=0.01)
    assert abs(result["pre_step_move_ps"]) < 0.01
    assert result["div_edges"] == 10
    assert result["ring_per_div"] == pytest.approx(16)
    assert result["count_ok"] == 1
    assert result["offset_first_ps"] == pytest.approx(10, abs=0.05)
    assert result["offset_last_ps"] == pytest.approx(10 * np.exp(-40 / 30), abs=0.05)
    # -5 mV/us over 40 ns
    assert result["vctrl_move_mv"] == pytest.approx(-0.2, abs=1e-3)
    # the drift of 5 mV/us is taken off each step
    assert result["pulse_step_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert result["correction_ps"] == pytest.approx(10 * (1 - np.exp(-40 / 30)), abs=0.05)
    assert result["sign_ok"] == 1


def test_check_takes_the_held_trend_out_of_the_correction():
    # a loop that was still moving 0.1 ps a cycle before the step: that motion is not the
    # step's correction
    wave, placed = check_waves()
    t_step = placed[loop.CHECK_PRE]
    base = analyse_check(wave, placed)
    def retard(t):
        since = np.clip(t - t_step, 0, None)
        return (-0.1 * PS * (t - T_FIRST) / loop.T_REF
                - np.where(t > t_step, 10 * PS * (1 - np.exp(-since / (30 * NS))), 0.0))
    moving, _ = waves(retard, placed[-1] + loop.T_RING, placed=placed)
    moving["v(xtop.vctrl)"], moving["v(xtop.xfilter.c2)"] = wave["v(xtop.vctrl)"], wave["v(xtop.xfilter.c2)"]
    result = analyse_check(moving, placed)
    assert result["pre_step_trend_ps"] == pytest.approx(-0.1, abs=0.005)
    assert result["correction_ps"] == pytest.approx(base["correction_ps"], abs=0.05)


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
    p = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            p.update({k: float(x) for k, x in (word.split("=") for word in line.split()[1:])})
    u = min(max(v, p["vmin"]), p["vmax"]) - p["vref"]
    period = (p["p0"] + u * (p["p1"] + u * (p["p2"] + u * p["p3"]))
              + (v - p["vref"] - u) * (p["p1"] + u * (2 * p["p2"] + u * 3 * p["p3"]))
              + p["q0"] + p["q1"] * min(max(v - p["vq"], -p["wq"]), p["wq"]))
    return 1e9 / period


def case_fit():
    import json
    return json.loads((Path(__file__).resolve().parent / "cases/fit_tt.json").read_text())


@pytest.mark.parametrize("vctrl", [0.2721, 0.25, 0.30, 0.15, 0.50])
def test_ring_subckt_runs_the_model_ring(vctrl):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
    import behavioural
    import tuning
    fit = case_fit()
    text = loop.ring_subckt(fit)
    anchored, _ = behavioural.anchored_tuning(fit)
    assert ring_frequency_of(text, vctrl) == pytest.approx(
        tuning.frequency_hz(anchored, fit["band_4g"], vctrl), rel=1e-7)


def test_ring_subckt_lies_on_the_bands_own_points():
    # the global form misses the band's points by a few tenths of a percent; the stand-in
    # must pass the measured point nearest vctrl_4g much closer than that
    fit = case_fit()
    text = loop.ring_subckt(fit)
    v, f = min(fit["bands"][str(fit["band_4g"])], key=lambda point: abs(point[0] - fit["vctrl_4g"]))
    assert ring_frequency_of(text, v) == pytest.approx(f, rel=5e-4)
    local = (ring_frequency_of(text, 0.2771) - ring_frequency_of(text, 0.2671)) / 0.01
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
    import tuning
    f_local, slope = tuning.local_point(fit["bands"][str(fit["band_4g"])], fit["vctrl_4g"])
    assert local == pytest.approx(slope, rel=0.02)


def test_ring_subckt_needs_a_tuning_and_the_bands_points():
    with pytest.raises(loop.MissingPiece):
        loop.ring_subckt({"band_4g": 9, "tuning": {"a": "garbled"}})
    fit = case_fit()
    del fit["bands"][str(fit["band_4g"])]
    with pytest.raises(loop.MissingPiece, match="measured points"):
        loop.ring_subckt(fit)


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


def test_calibration_keeps_its_offsets_once_the_kick_is_small(monkeypatch):
    # a kick of 0.8 mV is within tolerance, and every 0.1 mV of start offset moves the ring
    # 40 ppm the other way from vctrl, as the transistor ring did at ss
    calls = []

    def simulate(corner, top, setup, name, steps=loop.MAX_STEPS):
        offset = setup["ic_offsets"]["xtop.vtune"]
        calls.append(offset)
        f = 4e9 * (1 - 0.4 * (setup["vctrl"] - 0.2277) - 4.0 * offset)
        t = np.arange(0, setup["t_stop"], 1e-12)
        vtune = np.full_like(t, setup["vctrl"] + 0.8e-3 + 0.5 * offset)
        return {"time": t, "v(xtop.vtune)": vtune, "ring_edges": np.arange(1, 200000) / f,
                "max_step": steps[0], "cpu_s": 1.0}

    monkeypatch.setattr(loop, "simulate", simulate)
    fit = {"vctrl_4g": 0.2276, "kvco_4g": -1.6e9, "lock_delay_s": 57e-12}
    cal = loop.calibrate(None, None, {"band": 7}, fit, loop.CAL_TOL, "x")
    assert abs(cal["error_ppm"]) < 10
    assert set(calls) == {0.0}
    assert cal["vctrl"] == pytest.approx(0.2277, abs=1e-5)


def test_calibration_ignores_a_secant_of_the_wrong_sign(monkeypatch):
    # the first run reads 30 ppm fast and the second, 20 uV higher, 50 ppm fast
    readings = iter([4e9 * (1 + 30e-6), 4e9 * (1 + 50e-6)])
    tried = []

    def simulate(corner, top, setup, name, steps=loop.MAX_STEPS):
        tried.append(setup["vctrl"])
        f = next(readings, 4e9 * (1 - 0.4 * (setup["vctrl"] - 0.2277)))
        t = np.arange(0, setup["t_stop"], 1e-12)
        return {"time": t, "v(xtop.vtune)": np.full_like(t, setup["vctrl"]),
                "ring_edges": np.arange(1, 200000) / f, "max_step": steps[0], "cpu_s": 1.0}

    monkeypatch.setattr(loop, "simulate", simulate)
    fit = {"vctrl_4g": 0.2276, "kvco_4g": -1.6e9, "lock_delay_s": 57e-12}
    loop.calibrate(None, None, {"band": 7}, fit, loop.CAL_TOL, "x")
    # the ring reads fast, so the third run must start higher than the second
    assert tried[2] > tried[1]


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
        loop.calibrate(None, None, {"band": 2}, POINT, loop.COARSE_CAL_TOL, "x", start)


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


# lock point from the pulse steps

def test_pulse_steps_take_off_ripple_and_drift():
    t = np.arange(0, 20e-9, 0.5e-12)
    edges = np.array([5e-9, 9e-9, 13e-9])
    steps = np.array([-0.4e-3, 0.1e-3, 0.3e-3])
    c2 = 0.3 + 2e3 * t + 5e-6 * np.sin(2 * np.pi * loop.F_TARGET * t)
    for edge, step in zip(edges, steps):
        c2 = c2 + step * (t > edge + 40e-12)
    assert loop.pulse_steps(t, c2, edges) == pytest.approx(steps, abs=1e-8)


def test_pulse_steps_need_the_waveform_around_each_pulse():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        loop.pulse_steps(t, 0.3 + 0 * t, np.array([5e-9, 9.9e-9]))
    with pytest.raises(measure.MeasureError):
        loop.pulse_steps(t, np.where(t > 5e-9, np.nan, 0.3), np.array([5e-9]))


@pytest.mark.parametrize("zero", [-7 * PS, 0.0, 3.3 * PS])
def test_zero_from_steps_finds_a_known_zero(zero):
    offsets = loop.ZERO_LEVELS + 0.2 * PS
    steps = -30e6 * (offsets - zero)
    found = loop.zero_from_steps(offsets, steps, -2e9)
    assert found["zero_s"] == pytest.approx(zero, abs=1e-15)
    assert found["slope_per_s"] == pytest.approx(-30e6)
    assert found["residual_s"] < 1e-15


def test_cycle_charges_follow_the_filter_sum():
    # 1 pF on c1, 0.1 pF on c2, 0.01 pF on c3; charge moving from c2 into c1 leaves no trace
    t = np.arange(0, 20e-9, 1e-12)
    edges = np.array([5e-9, 9e-9, 13e-9, 17e-9])
    caps = {"c1": 1e-12, "c2": 0.1e-12, "c3": 0.01e-12}
    moved = 1e-3 * np.clip((t - 6e-9) / 4e-9, 0, 1)
    wave = {"time": t, "v(xtop.xfilter.c1)": 0.3 + moved * 0.1 + 2e-3 * (t > 14e-9),
            "v(xtop.xfilter.c2)": 0.3 - moved + 1e-3 * (t > 9.02e-9),
            "v(xtop.vctrl)": 0.3 + 0 * t}
    charges = loop.cycle_charges(wave, edges, caps)
    assert charges == pytest.approx([0.0, 0.1e-15, 2e-15], abs=1e-21)
    with pytest.raises(measure.MeasureError):
        loop.cycle_charges(wave, np.array([5e-9, 25e-9]), caps)
    with pytest.raises(KeyError):
        loop.cycle_charges({k: v for k, v in wave.items() if k != "v(xtop.xfilter.c1)"}, edges, caps)
    with pytest.raises(measure.MeasureError):
        loop.cycle_charges(wave, edges, dict(caps, c1=-1e-12))


def test_zero_from_steps_between_the_readings_that_bracket_it():
    # a charge curve that levels off early of 3 ps: the line through all four puts the zero
    # at 5.2 ps, the bracketing pair at the true 6 ps
    offsets = 1e-12 * np.array([-6.7, -1.1, 4.2, 8.5])
    steps = -35e6 * np.maximum(offsets - 6 * PS, -3 * PS)
    found = loop.zero_from_steps(offsets, steps, -2e9)
    assert found["zero_s"] == pytest.approx(6 * PS, abs=0.01 * PS)
    assert found["slope_per_s"] == pytest.approx(-35e6)
    assert found["line_zero_s"] == pytest.approx(5.18 * PS, abs=0.01 * PS)
    # the order of the readings does not matter
    assert loop.zero_from_steps(offsets[::-1], steps[::-1], -2e9)["zero_s"] == pytest.approx(found["zero_s"])
    # without a bracket the two readings nearest zero are carried on
    late = loop.zero_from_steps(offsets, steps + 200e-18, -2e9)
    assert late["zero_s"] == pytest.approx(6 * PS + 200e-18 / 35e6, abs=0.01 * PS)


def test_zero_from_steps_rejects_the_wrong_sense_and_too_little():
    offsets = loop.ZERO_LEVELS
    with pytest.raises(measure.MeasureError, match="wrong sense"):
        loop.zero_from_steps(offsets, 30e6 * offsets, -2e9)
    assert loop.zero_from_steps(offsets, 30e6 * (offsets - 1 * PS), 2e9)["zero_s"] == pytest.approx(1 * PS)
    with pytest.raises(measure.MeasureError):
        loop.zero_from_steps(offsets[:2], offsets[:2], -2e9)
    with pytest.raises(measure.MeasureError, match="span"):
        loop.zero_from_steps(np.full(4, 1 * PS), np.arange(4.0), -2e9)
    with pytest.raises(measure.MeasureError):
        loop.zero_from_steps(offsets, np.array([0.0, np.nan, 1.0, 2.0]), -2e9)


def test_post_cycles_follow_the_model():
    assert loop.post_cycles_for(None) == loop.POST_CYCLES
    assert loop.post_cycles_for(40e-9) == loop.POST_CYCLES
    # 48 ns stretched by the slack is 15 cycles, and with the lock window and the margin 39
    assert loop.post_cycles_for(48e-9) == loop.POST_CYCLES
    # 53.3 ns stretched is exactly 16 cycles, the last that fits in 40
    assert loop.post_cycles_for(16 * loop.T_REF / loop.MODEL_SLACK) == loop.POST_CYCLES
    assert loop.post_cycles_for(56e-9) == loop.POST_CYCLES_LONG
    assert loop.post_cycles_for(64e-9) == loop.POST_CYCLES_LONG
    assert loop.post_cycles_for(196e-9) == loop.POST_CYCLES_LONG
    assert loop.post_cycles_for(1e-6) == loop.POST_CYCLES_LONG


# model against transistors

def test_trajectory_rms_in_percent_of_the_step():
    model = 15 * PS * np.exp(-np.arange(40) / 5.0)
    assert loop.trajectory_rms_pct(model, model) == 0
    shifted = model + 1.5 * PS
    assert loop.trajectory_rms_pct(model, shifted) == pytest.approx(10)
    assert loop.trajectory_rms_pct(shifted, model) == pytest.approx(10)
    # a run twice as long is compared over the cycles both hold
    longer = np.concatenate((shifted, np.full(40, 30 * PS)))
    assert loop.trajectory_rms_pct(model, longer) == pytest.approx(10)
    with pytest.raises(measure.MeasureError):
        loop.trajectory_rms_pct(model[:5], model[:5])
    with pytest.raises(measure.MeasureError):
        loop.trajectory_rms_pct(model, np.where(model > 1 * PS, np.nan, model))


def test_correction_ratio_both_ways():
    assert loop.correction_ratio(6 * PS, 3 * PS) == pytest.approx(2)
    assert loop.correction_ratio(3 * PS, 6 * PS) == pytest.approx(0.5)
    # a transistor loop that moved the ring away from lock gives a negative ratio
    assert loop.correction_ratio(-1 * PS, 4 * PS) == pytest.approx(-0.25)
    with pytest.raises(measure.MeasureError):
        loop.correction_ratio(3 * PS, -1 * PS)
    with pytest.raises(measure.MeasureError):
        loop.correction_ratio(None, 3 * PS)


def test_run_from_zero_calibrates_again_at_the_shorter_step(monkeypatch):
    calls = []

    def zero_calibrated(corner, top, setup, cal, fit, label, shift):
        calls.append(("zero", cal["steps"], shift))
        return cal, {"lock_delay_s": 48e-12 + shift, "cpu_s": 2.0, "cal_runs": 0}

    def calibrate(corner, top, setup, fit, tol, label, start):
        calls.append(("cal", start["steps"]))
        return dict(start, cpu_s=5.0, runs=2)

    def run(cal, delay):
        calls.append(("run", cal["steps"], delay))
        return [], {"max_step": 3e-12 if cal["steps"][0] == 4e-12 else cal["steps"][0], "cpu_s": 10.0}

    monkeypatch.setattr(loop, "zero_calibrated", zero_calibrated)
    monkeypatch.setattr(loop, "calibrate", calibrate)
    cal, zero, edges, wave, cpu, runs = loop.run_from_zero(None, None, {}, {"steps": (4e-12, 3e-12)},
                                                           {"lock_delay_s": 40e-12}, "x", run, 2e-12)
    assert [c[0] for c in calls] == ["zero", "run", "cal", "zero", "run"]
    # the first sweep about the shift it was given, the second about the zero the first found
    # (50 ps, 10 ps after the fit's 40 ps)
    assert calls[0][2] == pytest.approx(2e-12) and calls[3][2] == pytest.approx(10e-12)
    assert calls[1][2] == pytest.approx(50e-12)
    assert cal["steps"] == (3e-12,) and wave["max_step"] == 3e-12
    # two lock-point searches, two runs and the calibration between them
    assert cpu == pytest.approx(2 * 2.0 + 2 * 10.0 + 5.0)
    assert runs == 2


def test_settling_runs_sweep_each_later_code_about_the_last_zero(monkeypatch):
    """The first code sweeps about its fit; the next about the first code's zero, each against
    its own fitted lock delay, so that unequal fitted delays are not mixed up."""
    shifts = []
    monkeypatch.setattr(loop, "stand_in_library", lambda *a: "")
    monkeypatch.setattr(loop, "top_netlist", lambda *a: "top")
    monkeypatch.setattr(loop, "coarse_start", lambda *a: {"cpu_s": 1.0})
    monkeypatch.setattr(loop, "calibrate", lambda *a: {"cpu_s": 1.0, "runs": 1, "error_ppm": 0.0,
                                                        "vctrl": 0.3})
    found = {3: 51e-12, 4: 47e-12}

    def run_from_zero(corner, top, setup, cal, fit, label, run, shift):
        shifts.append((fit["gm_code"], shift))
        zero = {"lock_delay_s": found[fit["gm_code"]], "slope_c_per_s": 1.0, "sweeps": 1}
        return cal, zero, [], {"max_step": 4e-12, "cpu_s": 1.0}, 1.0, 0

    monkeypatch.setattr(loop, "run_from_zero", run_from_zero)
    monkeypatch.setattr(loop, "analyse_step", lambda *a: {"locked": 1})
    fits = [{"gm_code": 3, "band_4g": 13, "lock_delay_s": 42e-12},
            {"gm_code": 4, "band_4g": 13, "lock_delay_s": 40e-12}]
    results, _ = loop.settling_runs(SimpleNamespace(vdd=VDD), [], fits, "s")
    assert shifts[0] == (3, 0.0)
    assert shifts[1][0] == 4 and shifts[1][1] == pytest.approx(9e-12)
    assert results[3]["zero_shift_ps"] == pytest.approx(9.0)
    assert results[4]["zero_shift_ps"] == pytest.approx(7.0)


# lock of the transistor check (design review K1)

@pytest.mark.parametrize("slide_ps, span_ps", [(0.0, 0.0), (1.0, 3.0), (-1.0, 3.0), (0.5, 1.5)])
def test_check_hold_span_reads_a_ring_moving_while_held(slide_ps, span_ps):
    # a ring sliding a fixed amount each cycle spans three slides over the last four held cycles
    wave, placed = check_waves()
    t_step = placed[loop.CHECK_PRE]
    def retard(t):
        since = np.clip(t - t_step, 0, None)
        return (-slide_ps * PS * (np.minimum(t, t_step) - T_FIRST) / loop.T_REF
                - np.where(t > t_step, 10 * PS * (1 - np.exp(-since / (30 * NS))), 0.0))
    moving, _ = waves(retard, placed[-1] + loop.T_RING, placed=placed)
    moving["v(xtop.vctrl)"], moving["v(xtop.xfilter.c2)"] = wave["v(xtop.vctrl)"], wave["v(xtop.xfilter.c2)"]
    result = analyse_check(moving, placed)
    assert result["hold_span_ps"] == pytest.approx(span_ps, abs=0.05)
    assert result["hold_span_ps"] >= 0


def test_check_ratio_limits_come_from_the_own_row(tmp_path):
    assert loop.check_ratio_limits() == (0.7, 1.3)
    good = tmp_path / "good.toml"
    good.write_text('[[spec]]\nname = "other"\nmin = 0\nmax = 9\n\n'
                    '[[spec]]\nname = "loop_check_ratio"\nmin = 0.8\nmax = 1.1\n')
    assert loop.check_ratio_limits(good) == (0.8, 1.1)


@pytest.mark.parametrize("text", ["", '[[spec]]\nname = "loop_check_ratio"\nmin = 0.7\n',
                                  '[[spec]]\nname = "loop_check_ratio"\nmin = 1.3\nmax = 0.7\n',
                                  "[[spec]\nname = broken"])
def test_check_ratio_limits_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(loop.MissingPiece):
        loop.check_ratio_limits(path)
    with pytest.raises(loop.MissingPiece):
        loop.check_ratio_limits(tmp_path / "absent.toml")


# the ring's state handed from one run to the next

def test_ring_snapshot_reads_every_node_at_the_last_edge_before_the_end():
    t = np.arange(0, 14e-9, 1e-12)
    edges = np.arange(1, 56) * 0.25e-9
    wave = {"time": t, "ring_edges": edges, "v(a)": 0.1 + 1e7 * t, "v(b)": np.full_like(t, 0.3)}
    state = loop.ring_snapshot(wave, ["a", "b"])
    # the last edge at least SNAPSHOT_BEFORE before 14 ns is at 13.25 ns
    assert state["a"] == pytest.approx(0.1 + 1e7 * 13.25e-9)
    assert state["b"] == pytest.approx(0.3)


def test_ring_snapshot_of_a_short_run_is_none_and_a_missing_node_fails():
    t = np.arange(0, 0.3e-9, 1e-12)
    assert loop.ring_snapshot({"time": t, "ring_edges": np.array([0.1e-9]), "v(a)": t}, ["a"]) is None
    t = np.arange(0, 14e-9, 1e-12)
    with pytest.raises(loop.spice.SimError, match="no c"):
        loop.ring_snapshot({"time": t, "ring_edges": np.array([10e-9]), "v(a)": t}, ["a", "c"])


def test_inner_nets_leave_out_ports_and_ground():
    text = """* cells
.subckt other a b
R1 a x 1k
.ends
.subckt ringload vdd vss en ph0
Nci0p cm0 ph0 vdd vdd pmos_lvt nfin=24 l=21n m=1
Csc1 ph0 sc1 {6f*cscale} m=1
Rsf1 sc1 sm1 {200k*rscale} m=1
Nsf1 sf1 en 0 vss nmos_lvt nfin=64 l=21n m=1
.ends
"""
    assert loop.inner_nets(text, "ringload") == ["cm0", "sc1", "sm1", "sf1"]
    with pytest.raises(loop.MissingPiece):
        loop.inner_nets(text, "ring")


def test_calibration_hands_each_run_the_state_of_the_one_before(monkeypatch):
    starts = []

    def simulate(corner, top, setup, name, steps=loop.MAX_STEPS):
        starts.append(setup["ring_state"])
        f = 4e9 * (1 - 0.4 * (setup["vctrl"] - 0.2277))
        t = np.arange(0, setup["t_stop"], 1e-12)
        return {"time": t, "v(xtop.vtune)": np.full_like(t, setup["vctrl"]),
                "ring_edges": np.arange(1, 200000) / f, "max_step": steps[0], "cpu_s": 1.0,
                "ring_state": {"n": float(len(starts))}}

    monkeypatch.setattr(loop, "simulate", simulate)
    fit = {"vctrl_4g": 0.2270, "kvco_4g": -1.6e9, "lock_delay_s": 57e-12}
    start = {"vctrl": 0.2270, "steps": loop.MAX_STEPS, "t_first": loop.RING_SETTLE,
             "ic_offsets": {"xtop.vtune": 0.0, "xtop.vctrl": 0.0}, "ring_state": {"n": 0.0}}
    cal = loop.calibrate(None, None, {"band": 7}, fit, loop.CAL_TOL, "x", start)
    assert starts == [{"n": 0.0}] + [{"n": float(k)} for k in range(1, len(starts))]
    # the closed runs start as the accepted run started
    assert cal["ring_state"] == starts[-1]


# helper run

def ring_edges_of(f_before, f_cycles, release, ref_edges, t_stop):
    """Rising ring edges at f_before until the release, then at f_cycles[k] in reference cycle k."""
    bounds = [release] + list(ref_edges[2:2 + len(f_cycles) - 1]) + [t_stop]
    edges, t, k = [], 0.1e-9, -1
    while t < t_stop:
        edges.append(t)
        while k + 1 < len(bounds) and t >= bounds[k + 1]:
            k += 1
        t += 1 / (f_before if k < 0 else f_cycles[k])
    return np.array(edges)


HELPER_REFS = loop.ref_edges_for(2e-9, 5)
HELPER_RELEASE = HELPER_REFS[1] - 50 * PS


def test_helper_pull_of_a_slow_ring_pulled_in():
    f = loop.F_TARGET
    cycles = [f * (1 - 0.014), f * (1 - 0.012), f * (1 - 0.010)]
    edges = ring_edges_of(f * (1 - 0.015), cycles, HELPER_RELEASE, HELPER_REFS, HELPER_REFS[-1])
    found = loop.helper_pull(edges, HELPER_REFS, HELPER_RELEASE, f, 0.5e-9)
    assert found["release_error_ppm"] == pytest.approx(-15000, abs=60)
    assert found["start_error_ppm"] == pytest.approx(-14000, abs=60)
    assert found["end_error_ppm"] == pytest.approx(-10000, abs=60)
    assert found["pull_ppm"] == pytest.approx(4000, abs=100)
    assert len(found["cycle_error_ppm"]) == 3


def test_helper_pull_is_negative_for_a_ring_pushed_away():
    f = loop.F_TARGET
    cycles = [f * (1 - 0.016), f * (1 - 0.018), f * (1 - 0.020)]
    edges = ring_edges_of(f * (1 - 0.015), cycles, HELPER_RELEASE, HELPER_REFS, HELPER_REFS[-1])
    found = loop.helper_pull(edges, HELPER_REFS, HELPER_RELEASE, f, 0.5e-9)
    assert found["pull_ppm"] == pytest.approx(-4000, abs=100)


def test_helper_pull_starts_after_the_release():
    # a ring that steps slower when the divider starts and then does not move
    f = loop.F_TARGET
    cycles = [f * (1 - 0.017)] * 3
    edges = ring_edges_of(f * (1 - 0.015), cycles, HELPER_RELEASE, HELPER_REFS, HELPER_REFS[-1])
    found = loop.helper_pull(edges, HELPER_REFS, HELPER_RELEASE, f, 0.5e-9)
    assert found["pull_ppm"] == pytest.approx(0, abs=100)


def test_helper_pull_counts_an_overshoot_by_its_size():
    f = loop.F_TARGET
    for end, pull in ((0.005, 10000), (-0.005, 10000), (0.020, -5000)):
        cycles = [f * (1 - 0.015), f * (1 - 0.000), f * (1 + end)]
        edges = ring_edges_of(f * (1 - 0.015), cycles, HELPER_RELEASE, HELPER_REFS, HELPER_REFS[-1])
        found = loop.helper_pull(edges, HELPER_REFS, HELPER_RELEASE, f, 0.5e-9)
        assert found["pull_ppm"] == pytest.approx(pull, abs=100)


def test_helper_pull_fails_on_garbled_input():
    f = loop.F_TARGET
    edges = ring_edges_of(f, [f, f, f], HELPER_RELEASE, HELPER_REFS, HELPER_REFS[-1])
    with pytest.raises(measure.MeasureError):
        loop.helper_pull(edges, HELPER_REFS, HELPER_REFS[2], f, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        loop.helper_pull(edges[edges > HELPER_RELEASE], HELPER_REFS, HELPER_RELEASE, f, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        loop.helper_pull(edges[edges < HELPER_REFS[3]], HELPER_REFS, HELPER_RELEASE, f, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        loop.helper_pull([], HELPER_REFS, HELPER_RELEASE, f, 0.5e-9)


def test_deck_releases_a_pin_and_sets_a_control(tmp_path):
    corner = SimpleNamespace(vdd=0.7, folder=tmp_path)
    setup = {"band": 9, "gm_on": False, "gm_code": 4, "stand_ins": ["ring"], "vctrl": 0.3,
             "ref_edges": HELPER_REFS, "t_stop": 20e-9, "controls": {"cp_en": 1},
             "releases": {"rstb": 5.95e-9}}
    text = loop.deck(corner, tmp_path / "top.sp", setup, "helper", 4e-12)
    lines = text.splitlines()
    assert "vcp_en cp_en vdd 0" in lines
    rstb = [line for line in lines if line.startswith("vrstb ")]
    assert len(rstb) == 1
    words = rstb[0].replace("pwl(", "").replace(")", "").split()[3:]
    assert [float(w) for w in words] == pytest.approx([0, 0, 5.94e-9, 0, 5.96e-9, 0.7])
    with pytest.raises(Exception, match="mystery"):
        loop.deck(corner, tmp_path / "top.sp", dict(setup, releases={"mystery": 1e-9}), "helper", 4e-12)
