"""Measurement and fit code of the behavioural model, on signals with known answers."""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import behavioural  # noqa: E402
import tuning  # noqa: E402
from behavioural import ModelError  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
CASE = ROOT / "tests/cases/fit_tt.json"


def case_fit():
    return json.loads(CASE.read_text())


# period model

def known_model():
    """A period model with a non-binary bank, in the fit's own form."""
    code = [0.0] + [k + 0.3 * math.sin(k) for k in range(1, 32)]
    return {"vref": 0.3, "vmin": 0.15, "vmax": 0.45,
            "a": [150e-12, 80e-12, 300e-12, 0.0], "b": [12e-12, 9e-12, 30e-12, 0.0], "code": code}


def table_of(model, vctrl=(0.15, 0.25, 0.35, 0.45)):
    return {str(band): [[v, tuning.frequency_hz(model, band, v)] for v in vctrl]
            for band in range(32)}


def test_period_by_hand():
    model = known_model()
    # band 3 at 0.35 V: dv = 0.05
    a = 150e-12 + 0.05 * 80e-12 + 0.05 ** 2 * 300e-12
    b = 12e-12 + 0.05 * 9e-12 + 0.05 ** 2 * 30e-12
    assert tuning.period_s(model, 3, 0.35) == pytest.approx(a + b * model["code"][3], rel=1e-12)


def test_period_runs_on_along_end_slope():
    model = known_model()
    slope = 80e-12 + 2 * 0.15 * 300e-12
    inside = tuning.period_s(model, 0, 0.45)
    assert tuning.period_s(model, 0, 0.55) == pytest.approx(inside + 0.1 * slope, rel=1e-9)


def test_fit_recovers_known_model():
    model = known_model()
    fitted = tuning.fit(table_of(model), order=2)
    assert fitted["worst_error_pct"] < 1e-4
    assert fitted["code"][31] == pytest.approx(31)
    for band, v in ((0, 0.2), (9, 0.27), (31, 0.4)):
        assert tuning.frequency_hz(fitted, band, v) == pytest.approx(
            tuning.frequency_hz(model, band, v), rel=1e-6)



def segmented_model():
    """Four segments of eight bands whose unit grows with the segment, as the ring's bank."""
    code = []
    for segment, (base, unit) in enumerate(((0.0, 0.6), (6.0, 0.9), (14.0, 1.1), (23.0, 1.3))):
        code += [base + unit * k for k in range(8)]
    return {"vref": 0.3, "vmin": 0.15, "vmax": 0.45,
            "a": [150e-12, 80e-12, 300e-12, 0.0], "b": [12e-12, 9e-12, 30e-12, 0.0], "code": code}


def test_fit_takes_bands_seen_once_into_the_code_table():
    model = segmented_model()
    table = table_of(model, vctrl=(0.28,))
    for band in (0, 31, 2, 5, 9, 14, 20, 26):
        table[str(band)] = [[v, tuning.frequency_hz(model, band, v)] for v in (0.15, 0.30, 0.45)]
    fitted = tuning.fit(table, order=2)
    assert fitted["worst_error_pct"] < 1e-4
    # the kink between bands 7 and 8 is kept, which a smooth code in the band would round off
    for band, v in ((7, 0.41), (8, 0.41), (17, 0.2), (30, 0.33)):
        assert tuning.frequency_hz(fitted, band, v) == pytest.approx(
            tuning.frequency_hz(model, band, v), rel=1e-6)


def test_fit_refuses_a_table_with_one_band_over_vctrl():
    model = segmented_model()
    table = table_of(model, vctrl=(0.28,))
    table["0"] = [[v, tuning.frequency_hz(model, 0, v)] for v in (0.15, 0.30, 0.45)]
    with pytest.raises(tuning.TuningError, match="two bands"):
        tuning.fit(table, order=2)


def test_fit_of_measured_tt_table():
    fit = case_fit()
    fitted = tuning.fit(fit["bands"])
    assert fitted["worst_error_pct"] < 1.5
    # the measured slope at 4.0 GHz in band 9 is -1.84 GHz/V
    assert tuning.kvco_hz_per_v(fitted, 9, 0.2721) == pytest.approx(-1.84e9, rel=0.06)


def test_vctrl_for_inverts_frequency():
    model = known_model()
    v = tuning.vctrl_for(model, 10, tuning.frequency_hz(model, 10, 0.31))
    assert v == pytest.approx(0.31, abs=1e-9)
    with pytest.raises(tuning.TuningError):
        tuning.vctrl_for(model, 31, 10e9)


def test_fit_refuses_missing_or_garbled_bands():
    table = table_of(known_model())
    short = dict(table)
    del short["7"]
    with pytest.raises(tuning.TuningError, match="all 32 bands"):
        tuning.fit(short)
    garbled = dict(table)
    garbled["3"] = [[0.15, "fast"], [0.45, 2e9]]
    with pytest.raises(tuning.TuningError):
        tuning.fit(garbled)
    negative = dict(table)
    negative["4"] = [[0.15, -3e9], [0.45, 2e9]]
    with pytest.raises(tuning.TuningError):
        tuning.fit(negative)
    with pytest.raises(tuning.TuningError):
        tuning.fit({})


def test_local_point_of_a_known_quadratic():
    v = np.array([0.20, 0.22, 0.24, 0.26, 0.28, 0.40])
    f = 4e9 - 2e9 * (v - 0.25) - 5e9 * (v - 0.25) ** 2
    f_local, slope = tuning.local_point(np.stack([v, f], 1), 0.25)
    assert f_local == pytest.approx(4e9, rel=1e-9)
    assert slope == pytest.approx(-2e9, rel=1e-6)
    # at 0.27 V the slope has steepened by 2 x 5e9 x 0.02
    assert tuning.local_point(np.stack([v, f], 1), 0.27)[1] == pytest.approx(-2.2e9, rel=1e-6)
    with pytest.raises(tuning.TuningError):
        tuning.local_point(np.stack([v, f], 1), 0.40)
    with pytest.raises(tuning.TuningError):
        tuning.local_point([[0.2, "x"]], 0.2)


def test_anchor_puts_one_band_on_a_point_and_slope():
    model = known_model()
    anchored = tuning.anchored(model, 9, 0.27, 4.0e9, -1.8e9, half_width=0.04)
    assert tuning.frequency_hz(anchored, 9, 0.27) == pytest.approx(4.0e9, rel=1e-9)
    assert tuning.kvco_hz_per_v(anchored, 9, 0.27) == pytest.approx(-1.8e9, rel=1e-4)
    # other bands keep their curves
    assert tuning.period_s(anchored, 8, 0.27) == tuning.period_s(model, 8, 0.27)
    # the correction stops growing 40 mV away
    far = [tuning.period_s(anchored, 9, v) - tuning.period_s(model, 9, v) for v in (0.31, 0.35, 0.45)]
    assert far[0] == pytest.approx(far[1], rel=1e-9) and far[1] == pytest.approx(far[2], rel=1e-9)
    with pytest.raises(tuning.TuningError):
        tuning.anchored(model, 9, 0.27, 4.0e9, +1.8e9)
    text = tuning.spice_params(anchored)
    assert "tune_anchor_band=9" in text


def test_spice_params_carry_every_coefficient():
    text = tuning.spice_params(known_model())
    names = dict(item.split("=") for line in text.splitlines() for item in line.split()[1:])
    assert float(names["tune_a2"]) == pytest.approx(300e-12)
    assert float(names["tune_c31"]) == pytest.approx(31 + 0.3 * math.sin(31))
    assert len([name for name in names if name.startswith("tune_c")]) == 31
    broken = known_model()
    broken["code"] = broken["code"][:20]
    with pytest.raises(tuning.TuningError):
        tuning.spice_params(broken)


# phase error from the ring's states

F_RING = 4e9
LOCK_DELAY = 40 * PS


def ring_wave(offset_of, t_stop=200e-9, step=0.5 * PS, f_ring=F_RING):
    """cos and sin of a ring whose crossing lags its lock time by offset_of(t)."""
    t = np.arange(0, t_stop, step)
    phase = 2 * np.pi * f_ring * (t - LOCK_DELAY - offset_of(t)) - np.pi / 2
    return t, np.cos(phase), np.sin(phase)


def ref_edges(count=40, first=1e-9):
    return first + 4e-9 * np.arange(count)


@pytest.mark.parametrize("offset", [7 * PS, -11 * PS])
def test_ring_errors_read_a_known_offset_with_its_sign(offset):
    t, x, y = ring_wave(lambda t: np.full_like(t, offset))
    errors = behavioural.ring_errors(t, x, y, ref_edges(), LOCK_DELAY, F_RING)
    np.testing.assert_allclose(errors, offset, atol=0.01 * PS)


def test_ring_errors_follow_a_ramp_and_wrap_at_half_a_period():
    t, x, y = ring_wave(lambda t: 1e-3 * t)
    edges = ref_edges()
    errors = behavioural.ring_errors(t, x, y, edges, LOCK_DELAY, F_RING)
    expected = behavioural.wrap(1e-3 * (edges + LOCK_DELAY), 1 / F_RING)
    np.testing.assert_allclose(errors, expected, atol=0.05 * PS)


def test_ring_errors_refuse_bad_input():
    t, x, y = ring_wave(lambda t: np.zeros_like(t))
    with pytest.raises(MeasureError):
        behavioural.ring_errors(t, x, y[:-5], ref_edges(), LOCK_DELAY, F_RING)
    with pytest.raises(MeasureError):
        behavioural.ring_errors(t, x, y, ref_edges(count=60), LOCK_DELAY, F_RING)
    stopped = np.where(t > 100e-9, 0.0, 1.0)
    with pytest.raises(MeasureError, match="collapsed"):
        behavioural.ring_errors(t, x * stopped, y * stopped, ref_edges(), LOCK_DELAY, F_RING)
    with pytest.raises(MeasureError):
        behavioural.ring_errors(t, x, None, ref_edges(), LOCK_DELAY, F_RING)


# settling and lock

def test_settle_after_known_exponential():
    edges = 4e-9 * np.arange(80)
    step = edges[5]
    errors = np.where(edges >= step, 15 * PS * np.exp(-(edges - step) / 20e-9), 0.0)
    settle, final = behavioural.settle_after(edges, errors, step)
    # 15 exp(-t/20 ns) falls under 2 ps at 40.3 ns; the next edge is at 44 ns
    assert settle == pytest.approx(44e-9, abs=1e-12)
    assert final == pytest.approx(0, abs=1e-15)
    late = np.where(edges >= step, 15 * PS * np.exp(-(edges - step) / 40e-9), 0.0)
    assert behavioural.settle_after(edges, late, step)[0] == pytest.approx(84e-9, abs=1e-12)


def test_settle_after_reads_against_the_lock_point():
    # a fast 12 ps and a slow 3 ps part: only the lock point sees the slow tail
    edges = 4e-9 * np.arange(60)
    step = edges[4]
    since = np.clip(edges - step, 0, None)
    errors = np.where(edges >= step, 12 * PS * np.exp(-since / 2e-9)
                      + 3 * PS * np.exp(-since / 200e-9), 0.0)
    settle, reference = behavioural.settle_after(edges, errors, step, lock=0.0)
    # 3 exp(-t / 200 ns) falls under 2 ps at 81.1 ns, edge 84 ns
    assert settle == pytest.approx(84e-9, abs=1e-12)
    assert reference == 0.0
    assert behavioural.settle_after(edges, errors, step)[0] < 20e-9
    with pytest.raises(MeasureError):
        behavioural.settle_after(edges, errors, step, lock=float("nan"))


def test_settle_after_fails_when_still_moving():
    edges = 4e-9 * np.arange(80)
    errors = 1 * PS * np.sin(2 * np.pi * edges / 40e-9) * 5
    with pytest.raises(MeasureError):
        behavioural.settle_after(edges, errors, edges[2])
    with pytest.raises(MeasureError):
        behavioural.settle_after(edges[:10], errors[:10], edges[2])


def test_lock_test_tells_drift_from_hold():
    steady = 0.3 * PS * np.sin(np.arange(40))
    assert behavioural.lock_test(steady)["locked"]
    drifting = steady + 0.1 * PS * np.arange(40)
    result = behavioural.lock_test(drifting)
    assert not result["locked"]
    assert result["drift"] == pytest.approx(2.0 * PS, rel=0.1)
    with pytest.raises(MeasureError):
        behavioural.lock_test(steady[:5])


# Kvco count from the divided ring

def divided_wave(vdd, t, faster, slower):
    """div at 252 MHz in faster, 247 MHz in slower and 250 MHz elsewhere."""
    f = np.where(faster, 252e6, np.where(slower, 247e6, 250e6))
    return vdd * (np.sin(2 * np.pi * np.cumsum(f) * 0.05e-9) > 0)


def test_kvco_count_from_vmid_up():
    vdd = 0.7
    t = np.arange(0, 3e-6, 0.05e-9)
    # vmid, then vhi from 1.3 us
    lower = (t > 0.2e-6) & (t < 1.3e-6)
    high = (t >= 1.3e-6) & (t < 2.6e-6)
    data = {"time": t, "v(div)": divided_wave(vdd, t, lower, high), "v(vsel0)": 0 * t,
            "v(vsel1)": vdd * high}
    # a window of 256 cycles is 1.024 us: 258.0 against 252.9 periods, counted on both edges
    assert behavioural.kvco_count(data, vdd, 256, 16) in (10, 11)
    data["v(div)"] = divided_wave(vdd, t, high, lower)
    assert behavioural.kvco_count(data, vdd, 256, 16) in (-11, -10)


def test_kvco_count_up_to_vmid():
    vdd = 0.7
    t = np.arange(0, 3e-6, 0.05e-9)
    # vlo until 1.3 us, then vmid; the window at vmid begins 16 cycles (64 ns) later
    low = (t > 0.2e-6) & (t < 1.3e-6)
    upper = (t >= 1.36e-6) & (t < 2.4e-6)
    data = {"time": t, "v(div)": divided_wave(vdd, t, low, upper), "v(vsel0)": vdd * low,
            "v(vsel1)": 0 * t}
    assert behavioural.kvco_count(data, vdd, 256, 16) in (10, 11)
    data["v(div)"] = divided_wave(vdd, t, upper, low)
    assert behavioural.kvco_count(data, vdd, 256, 16) in (-11, -10)
    # the window at vmid would run past the end of the run
    with pytest.raises(ModelError):
        behavioural.kvco_count(data, vdd, 256, 300)


def test_kvco_count_from_vlo_to_vhi_in_half_the_window():
    vdd = 0.7
    t = np.arange(0, 3e-6, 0.05e-9)
    # vlo until 1.3 us, then straight to vhi until 2.4 us; each window is 128 cycles (0.512 us)
    low = (t > 0.2e-6) & (t < 1.3e-6)
    high = (t >= 1.3e-6) & (t < 2.4e-6)
    data = {"time": t, "v(div)": divided_wave(vdd, t, low, high), "v(vsel0)": vdd * low,
            "v(vsel1)": vdd * high}
    # 129.0 against 126.5 periods in half of 256 cycles, on both edges
    assert behavioural.kvco_count(data, vdd, 256, 16) in (5, 6)
    data["v(div)"] = divided_wave(vdd, t, high, low)
    assert behavioural.kvco_count(data, vdd, 256, 16) in (-6, -5)
    # the same levels with vmid between them is the count from vmid up, in the whole window
    data["v(div)"] = divided_wave(vdd, t, (t > 0.3e-6) & (t < 1.3e-6), high)
    data["v(vsel0)"] = vdd * (t < 0.25e-6)
    assert behavioural.kvco_count(data, vdd, 256, 16) in (10, 11)


def test_kvco_count_needs_a_level_off_vmid():
    vdd = 0.7
    t = np.arange(0, 3e-6, 0.05e-9)
    data = {"time": t, "v(div)": divided_wave(vdd, t, t < 0, t < 0), "v(vsel0)": 0 * t,
            "v(vsel1)": 0 * t}
    with pytest.raises(ModelError):
        behavioural.kvco_count(data, vdd, 256, 16)


def test_calibrated_gm_is_read_before_acquire():
    vdd = 0.7
    t = np.arange(0, 2e-6, 1e-9)
    preset = vdd * ((t > 0.1e-6) & (t < 1.2e-6))

    def gm_data(before, after):
        code = np.where(t < 1.2e-6 + 4e-9, before, after)
        return {"time": t, "v(preset)": preset,
                **{"v(gm%d)" % k: vdd * ((code >> k) & 1) for k in range(3)}}

    assert behavioural.calibrated_gm(gm_data(3, 7), vdd) == 3
    assert behavioural.calibrated_gm(gm_data(6, 1), vdd) == 6
    with pytest.raises(ModelError):
        behavioural.calibrated_gm(dict(gm_data(3, 7), **{"v(preset)": 0 * t}), vdd)


# fit checks and derived values

def test_check_fit_scales_unmeasured_codes():
    model = behavioural.check_fit(case_fit())
    assert model["kpd"][4] == pytest.approx(0.607e-6)
    assert model["kpd"][2] == pytest.approx(0.3035e-6)
    assert model["kpd"][7] == pytest.approx(0.607e-6 * 7 / 4)
    assert model["kpd_scaled_codes"] == [1, 2, 3, 5, 6, 7]


def test_settling_fit_needs_no_wake_error():
    fit = case_fit()
    fit.pop("wake_error_s")
    fit.pop("wake_vtune_v")
    model = behavioural.check_fit(fit, wake=False)
    assert "wake_error_s" not in model and "wake_vtune_v" not in model
    with pytest.raises(ModelError, match="wake_error_s, wake_vtune_v"):
        behavioural.check_fit(fit)
    fit["wake_error_s"] = "late"
    fit["wake_vtune_v"] = -0.86e-3
    with pytest.raises(ModelError):
        behavioural.check_fit(fit)
    fit["wake_error_s"] = 30e-12
    fit["wake_vtune_v"] = float("nan")
    with pytest.raises(ModelError, match="wake_vtune_v"):
        behavioural.check_fit(fit)
    assert behavioural.check_fit(dict(fit, wake_vtune_v=-0.86e-3))["wake_vtune_v"] == -0.86e-3


def test_helper_sense_comes_from_the_fit():
    fit = case_fit()
    assert behavioural.check_fit(fit)["up_sign"] == fit["helper"]["up_sign"]
    assert behavioural.check_fit(dict(fit, helper={"up_sign": 1}))["up_sign"] == 1
    fit.pop("helper")
    with pytest.raises(ModelError, match="up_sign"):
        behavioural.check_fit(fit)
    assert behavioural.check_fit(fit, wake=False)["up_sign"] == 0
    for bad in (0, 2, True, "down", None):
        with pytest.raises(ModelError, match="up_sign"):
            behavioural.check_fit(dict(fit, helper={"up_sign": bad}))
    with pytest.raises(ModelError, match="helper"):
        behavioural.check_fit(dict(fit, helper=[-1]))


def test_helper_deck_line_carries_the_sense():
    model = behavioural.check_fit(dict(case_fit(), helper={"up_sign": 1}))
    lines = behavioural.common_lines(model, None, 0.7)
    helper = [line for line in lines if line.startswith("xhelper ")]
    assert len(helper) == 1 and helper[0].endswith(" upsign=1")


def test_tail_current_gives_kpd():
    model = {"kpd": {4: 0.5e-6}}
    # Kpd = 2 itail / (w Tref) at N = 16: itail = Kpd 16 pi
    assert behavioural.tail_currents(model)[4] == pytest.approx(0.5e-6 * 16 * math.pi)


@pytest.mark.parametrize("change", [
    lambda fit: fit.pop("tuning"),
    lambda fit: fit.update(band_4g=40),
    lambda fit: fit.update(kpd={"9": 1e-6}),
    lambda fit: fit.update(kpd={"4": -1e-6}),
    lambda fit: fit.update(lock_delay_s=3e-9),
    lambda fit: fit["filter"].pop("c1"),
    lambda fit: fit.update(droop_v_per_s="small"),
    lambda fit: fit["tuning"].update(a=[]),
])
def test_check_fit_refuses_bad_fits(change):
    fit = copy.deepcopy(case_fit())
    change(fit)
    with pytest.raises(ModelError):
        behavioural.check_fit(fit)


def test_rtl_constants_are_read_from_the_logic(tmp_path):
    assert behavioural.rtl_constant("KVCO_WINDOW") == 512
    assert behavioural.rtl_constant("GM_TARGET") == 51
    source = tmp_path / "ctrl.sv"
    source.write_text("localparam int OTHER = 3;\n")
    with pytest.raises(ModelError):
        behavioural.rtl_constant("KVCO_WINDOW", source)
    with pytest.raises(ModelError):
        behavioural.rtl_constant("KVCO_WINDOW", tmp_path / "none.sv")


def test_gm_code_matches_the_logic_rule():
    fit = case_fit()
    model = behavioural.check_fit(fit)
    code, edges = behavioural.gm_code_for(model, 16, 0.3)
    # The anchored tt model runs band 9 at 4.038, 3.943 and 3.807 GHz at 0.25, 0.30 and 0.35 V.
    # Slow at vmid for N = 16, it is counted from 0.25 to 0.30 V: 1033 less 1009 edges in 512
    # cycles, 24. The lower window is 9 edges above the target, so the lock lies in the lower
    # part of the span, D = 12 bends to 12 + (4.5 - 6) / 2 = 11.25, and 51 / 11.25 rounds to 5
    # where the chord alone gives 4.
    assert edges == 24
    assert code == 5
    # Far off target the lock lies well outside the span: fast for N = 12, counted above vmid
    # (46 edges), with the lock far above vhi, code 1; slow for N = 18 (21 edges), with the
    # lock far below vlo, code 7
    assert behavioural.gm_code_for(model, 12, 0.3) == (1, 46)
    assert behavioural.gm_code_for(model, 18, 0.3) == (7, 21)


# deck sources

def pwl_points(line):
    values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_window_is_centred_on_the_lock_time():
    model = {"window_s": 40 * PS, "lock_delay_s": LOCK_DELAY}
    edges = 1e-9 + 4e-9 * np.arange(5)
    ref_line, win_line = behavioural.timing_sources(model, edges, 0.7)
    t, v = pwl_points(win_line)
    fine = np.arange(0, edges[-1] + 1e-9, 0.01 * PS)
    level = np.interp(fine, t, v)
    for edge in edges:
        inside = (fine > edge) & (fine < edge + 1e-9)
        centre = np.sum(fine[inside] * level[inside]) / np.sum(level[inside])
        width = np.sum(level[inside]) * 0.01 * PS / 0.7
        assert centre == pytest.approx(edge + LOCK_DELAY, abs=0.02 * PS)
        assert width == pytest.approx(40 * PS, rel=0.01)
    t, v = pwl_points(ref_line)
    # each reference edge ramps over REF_EDGE and is centred on its edge time
    tops = t[1:][np.diff(v) > 0]
    np.testing.assert_allclose(tops, edges + behavioural.REF_EDGE / 2, atol=1e-15)


def test_register_writes_cover_their_own_edge_only(tmp_path):
    edges = 1e-9 + 4e-9 * np.arange(12)
    path = behavioural.register_source(tmp_path, "case", [(5, 2, 9), (6, 3, 4)], edges)
    rows = [line.split() for line in path.read_text().splitlines()]
    times = np.array([float(row[0]) for row in rows])
    assert np.all(np.diff(times) > 0)

    def level(pin, t):
        k = behavioural.LOGIC_INPUTS[5:].index(pin) + 1
        return [row[k] for row, start in zip(rows, times) if start <= t][-1]

    for k in range(12):
        expected = "1s" if k in (5, 6) else "0s"
        assert level("reg_we", edges[k]) == expected
    # BAND = 9 at edge 5, GM = 4 at edge 6
    assert [level(pin, edges[5]) for pin in ("a2", "a1", "a0", "w3", "w2", "w1", "w0")] == \
        ["0s", "1s", "0s", "1s", "0s", "0s", "1s"]
    assert [level(pin, edges[6]) for pin in ("a2", "a1", "a0", "w3", "w2", "w1", "w0")] == \
        ["0s", "1s", "1s", "0s", "1s", "0s", "0s"]
    with pytest.raises(ModelError):
        behavioural.register_source(tmp_path, "late", [(12, 0, 1)], edges)


def test_search_path_of_the_tt_case():
    model = behavioural.check_fit(case_fit())
    # band 8 runs at 4.13 GHz and band 9 at 3.94 GHz at vmid: 16 slow, 8 fast, 12 slow,
    # 10 slow, 9 slow, result 8 with its neighbours 7 and 9
    visited = behavioural.sar_bands(model, 16, 0.30)
    assert {16, 8, 12, 10, 9} <= set(visited)
    assert max(visited) == 16 and min(visited) >= 7
    # at N = 12 (3.0 GHz) band 14 runs at 3.11 GHz and band 15 at 2.99 GHz at vmid
    assert behavioural.sar_bands(model, 12, 0.30) == [8, 12, 13, 14, 15, 16]


def test_check_fit_anchors_the_lock_band():
    fit = case_fit()
    model = behavioural.check_fit(fit)
    # the tt points of band 9 around 0.2721 V bend from -1.84 to -2.30 GHz/V per chord
    assert -1.9e9 < model["anchor"]["kvco_hz_per_v"] < -1.8e9
    assert tuning.kvco_hz_per_v(model["tuning"], 9, 0.2721) == pytest.approx(
        model["anchor"]["kvco_hz_per_v"], rel=1e-4)
    assert tuning.frequency_hz(model["tuning"], 9, 0.2721) == pytest.approx(4.0e9, rel=5e-4)
    fit["bands"]["9"] = [point for point in fit["bands"]["9"] if abs(point[0] - 0.2721) > 0.05]
    with pytest.raises(ModelError):
        behavioural.check_fit(fit)


def test_window_from_the_measured_plateau():
    fit = case_fit()
    assert behavioural.check_fit(fit)["window_s"] == pytest.approx(40 * PS)
    # 0.8 fC at code 4 with Kpd 0.607 uA/rad (a tail of 30.5 uA) needs a 26.2 ps window
    fit["detector"] = {"linear_s": 6.5 * PS, "qsat_c": 0.8e-15}
    window = behavioural.check_fit(fit)["window_s"]
    assert window == pytest.approx(0.8e-15 / (0.607e-6 * 16 * math.pi), rel=1e-9)
    assert window == pytest.approx(26.2 * PS, rel=0.01)
    fit["detector"]["qsat_c"] = -1e-15
    with pytest.raises(ModelError):
        behavioural.check_fit(fit)


@pytest.mark.parametrize("charge", [-0.9e-15, 0.4e-15])
def test_wake_step_charges_c2_on_the_wake_release_only(tmp_path, charge):
    # run rises at 1 ns before wake is asked for, falls at 3 ns and rises again at 5 ns
    deck = ["* wake step", "vrun run 0 pwl(0 0 1n 0 1.02n 0.7 3n 0.7 3.02n 0 5n 0 5.02n 0.7)",
            "vwake wake_req 0 pwl(0 0 4n 0 4.02n 0.7)", "cc2 c2 0 1p", "rc2 c2 0 1e12",
            behavioural.wake_step_line(0.7, charge),
            ".control", "tran 1p 8n 0 5p", "wrdata step.txt v(c2)", ".endc", ".end", ""]
    behavioural.ngspice(tmp_path, "step", "\n".join(deck))
    t, v = np.loadtxt(tmp_path / "step.txt", unpack=True)
    assert abs(np.interp(4.5e-9, t, v)) < 1e-7
    assert np.interp(8e-9, t, v) == pytest.approx(charge / 1e-12, rel=0.01)


@pytest.mark.parametrize("sign", [-1, 1])
def test_model_helper_puts_its_sense_into_out_when_div_is_late(tmp_path, sign):
    # refb every 4 ns from 1 ns, div 700 ps after it: up is 700 ps wide, less the 300 ps
    # dead zone gives 400 ps of 5 uA, 2 fC a cycle, over two cycles
    deck = ["* helper sense", ".param vdd=0.7", ".include %s" % (behavioural.MODEL / "tether_b.sp"),
            "vref ref 0 pulse(0 0.7 1n 10p 10p 2n 4n)",
            "vdiv div 0 pulse(0 0.7 1.7n 10p 10p 2n 4n)",
            "aref [ref div] [d_refb d_div] to_digital",
            "arstb d_rstb pull", "aen d_en pull", ".model pull d_pullup",
            "vout out 0 0.3",
            "xhelper 0 d_refb d_div d_rstb d_en out helper_m icp=5u tdead=300p upsign=%d" % sign,
            ".control", "tran 1p 8.9n 0 2p", "wrdata charge.txt i(vout)", ".endc", ".end", ""]
    behavioural.ngspice(tmp_path, "charge", "\n".join(deck))
    t, i = np.loadtxt(tmp_path / "charge.txt", unpack=True)
    # current into out flows into vout
    charge = np.trapezoid(i, t)
    assert charge == pytest.approx(sign * 2 * 5e-6 * 400 * PS, rel=0.05)
