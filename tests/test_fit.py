"""Fit of the block measurements: tuning model, gm code, Kpd table, filter, loop rows, wake."""

import json
import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests/cases"

# a ring whose period grows about 9 ps a band code and bends up towards band 0
BEND = (0.018, -0.0003)


def shape(band):
    return band + BEND[0] * band ** 2 + BEND[1] * band ** 3


TRUTH = {"vref": 0.30, "vmin": 0.15, "vmax": 0.45,
         "a": [150e-12, 0.3e-9, 1.0e-9, 0.0],
         "b": [9e-12 * shape(31) / 31, 40e-12, 120e-12, 0.0],
         "code": [shape(band) * 31 / shape(31) for band in range(32)]}


def model_bands(codes=fit.FIT_BANDS, vctrls=fit.FIT_VCTRL):
    return {code: [[v, fit.frequency(TRUTH, code, v)] for v in vctrls] for code in codes}


def same_periods(tuning, other):
    for band in range(32):
        for v in (0.15, 0.22, 0.30, 0.41, 0.45):
            assert fit.period(tuning, band, v) == pytest.approx(fit.period(other, band, v), rel=1e-6)


# tuning model

def test_fit_tuning_recovers_the_model():
    tuning = fit.fit_tuning(model_bands())
    same_periods(tuning, TRUTH)
    assert tuning["worst_error_pct"] < 1e-4
    assert tuning["code"][0] == 0 and tuning["code"][31] == pytest.approx(31)


def test_fit_tuning_order_of_bands_and_points_does_not_matter():
    bands = model_bands()
    backwards = {code: points[::-1] for code, points in reversed(list(bands.items()))}
    same_periods(fit.fit_tuning(backwards), fit.fit_tuning(bands))


def test_fit_tuning_reports_a_bent_band():
    bands = model_bands()
    bands[14][1][1] *= 1.05
    assert fit.fit_tuning(bands)["worst_error_pct"] > 2


@pytest.mark.parametrize("spoil", ["missing point", "negative", "nan", "three bands", "band 32",
                                   "bool band", "text", "not a dict"])
def test_fit_tuning_rejects_garbled_bands(spoil):
    bands = model_bands()
    if spoil == "missing point":
        bands[5] = bands[5][:2]
    elif spoil == "negative":
        bands[5][0][1] = -4e9
    elif spoil == "nan":
        bands[5][0][1] = math.nan
    elif spoil == "three bands":
        bands = {code: bands[code] for code in (0, 14, 31)}
    elif spoil == "band 32":
        bands[32] = bands.pop(31)
    elif spoil == "bool band":
        bands[True] = bands.pop(31)
    elif spoil == "text":
        bands[5][0] = "0.15 V"
    else:
        bands = list(bands.values())
    with pytest.raises(fit.FitError):
        fit.fit_tuning(bands)


def test_fit_tuning_shows_two_swapped_bands():
    bands = model_bands()
    bands[26], bands[31] = bands[31], bands[26]
    assert fit.fit_tuning(bands)["worst_error_pct"] > 100 * fit.TUNING_TOL


def test_kvco_is_the_slope_of_the_model():
    step = 1e-6
    numeric = (fit.frequency(TRUTH, 9, 0.3 + step) - fit.frequency(TRUTH, 9, 0.3 - step)) / (2 * step)
    assert fit.kvco(TRUTH, 9, 0.3) == pytest.approx(numeric, rel=1e-4)
    assert fit.kvco(TRUTH, 9, 0.3) < 0


def test_vctrl_for_and_band_for():
    f = fit.frequency(TRUTH, 9, 0.27)
    assert fit.vctrl_for(TRUTH, 9, f) == pytest.approx(0.27, abs=1e-6)
    # the band whose frequency at vmid lies nearest
    assert fit.band_for(TRUTH, f, 0.27) == 9
    with pytest.raises(fit.FitError):
        fit.vctrl_for(TRUTH, 9, 2 * f)
    with pytest.raises(fit.FitError):
        fit.band_for(TRUTH, 50e9, 0.3)


def test_bad_coefficients_fail():
    with pytest.raises(fit.FitError):
        fit.frequency({**TRUTH, "code": TRUTH["code"][:31]}, 3, 0.3)
    with pytest.raises(fit.FitError):
        fit.frequency({key: value for key, value in TRUTH.items() if key != "b"}, 3, 0.3)


# gm code as the logic sets it

def test_rtl_constants_from_the_parameter_lines():
    assert fit.rtl_constants(CASES / "tether_ctrl_params.sv") == (512, 51)


def test_rtl_constants_missing_or_doubled(tmp_path):
    with pytest.raises(fit.FitError):
        fit.rtl_constants(tmp_path / "none.sv")
    doubled = tmp_path / "doubled.sv"
    doubled.write_text("localparam KVCO_WINDOW = 256;\nlocalparam KVCO_WINDOW = 64;\n"
                       "localparam GM_TARGET = 819;\n")
    with pytest.raises(fit.FitError):
        fit.rtl_constants(doubled)
    hexadecimal = tmp_path / "hex.sv"
    hexadecimal.write_text("localparam KVCO_WINDOW = 'h100;\nlocalparam GM_TARGET = 819;\n")
    with pytest.raises(fit.FitError):
        fit.rtl_constants(hexadecimal)


def test_gm_code():
    # code 4 at a count of 12.8, the count at N = 16 and 2 GHz/V
    assert fit.gm_code(12.8, 51) == 4
    assert fit.gm_code(6.4, 51) == 7
    assert fit.gm_code(25.6, 51) == 2
    # halves round up, as (2k - 1) E <= 4 GM_TARGET does in the logic
    assert fit.gm_code(51 / 2.5, 51) == 3
    assert fit.gm_code(51 / 3.5, 51) == 4
    assert fit.gm_code(51 / 3.5 + 0.01, 51) == 3
    assert fit.gm_code(1.0, 51) == 7
    assert fit.gm_code(500.0, 51) == 1
    with pytest.raises(fit.FitError):
        fit.gm_code(0.0, 51)
    with pytest.raises(fit.FitError):
        fit.gm_code(-3.0, 51)


PRESET_LEVELS = {"vmid": 0.30, "vlo": 0.25, "vhi": 0.35}


@pytest.mark.parametrize("f_vmid, n, levels", [(4.1e9, 16, (0.30, 0.35, 512)),
                                               (3.9e9, 16, (0.25, 0.30, 512)),
                                               (4.0e9, 16, (0.25, 0.35, 256)),
                                               (3.1e9, 12, (0.30, 0.35, 512)),
                                               (4.4e9, 18, (0.25, 0.30, 512))])
def test_count_levels_on_the_side_of_the_lock(f_vmid, n, levels):
    # a band above N x 250 MHz at vmid locks above vmid, because Kvco is negative; one exactly
    # on target is counted over the whole span in half the window
    assert fit.count_levels(f_vmid, n, PRESET_LEVELS, 512, 64) == pytest.approx(levels)


@pytest.mark.parametrize("read, case", [(64, (0.25, 0.35, 256)), (65, (0.30, 0.35, 512)),
                                        (63, (0.25, 0.30, 512)), (80, (0.30, 0.35, 512)),
                                        (0, (0.25, 0.30, 512))])
def test_count_case_of_each_read(read, case):
    assert fit.count_case(read, PRESET_LEVELS, 512, 64) == case


@pytest.mark.parametrize("read, window, search_window", [(64.0, 512, 64), ("64", 512, 64),
                                                         (True, 512, 64), (None, 512, 64),
                                                         (64, 511, 64), (64, 0, 64),
                                                         (64, 512.0, 64), (64, 512, 0),
                                                         (64, 512, None)])
def test_count_case_of_a_garbled_read_fails(read, window, search_window):
    with pytest.raises(fit.FitError):
        fit.count_case(read, PRESET_LEVELS, window, search_window)


@pytest.mark.parametrize("true_count, sides", [
    (64.0, [(0.25, 0.35, 256)]),
    (65.0, [(0.30, 0.35, 512)]),
    (63.0, [(0.25, 0.30, 512)]),
    (63.5, [(0.25, 0.35, 256), (0.25, 0.30, 512)]),
    (63.3, [(0.25, 0.30, 512), (0.25, 0.35, 256)]),
    (63.7, [(0.25, 0.35, 256), (0.25, 0.30, 512)]),
    (64.5, [(0.30, 0.35, 512), (0.25, 0.35, 256)]),
    (64.2, [(0.25, 0.35, 256), (0.30, 0.35, 512)]),
    (66.5, [(0.30, 0.35, 512)]),
    (61.5, [(0.25, 0.30, 512)]),
])
def test_count_sides_of_each_read_the_search_can_make(true_count, sides):
    # the true count of rising div edges over 64 cycles reads rounded down or up, likelier first
    f_vmid = true_count * 16 / (64 * 4e-9)
    assert fit.count_sides(f_vmid, 16, PRESET_LEVELS, 512, 64) == sides


def test_a_linear_ring_gives_one_count_in_every_case(monkeypatch):
    # 2 GHz/V: 12.8 divided periods over 50 mV in 512 cycles and over 100 mV in 256
    for f_vmid in (4.02e9, 4.0e9, 3.98e9, 4.1e9, 3.9e9):
        monkeypatch.setattr(fit, "frequency", lambda tuning, band, v: f_vmid - 2e9 * (v - 0.30))
        counts = fit.kvco_counts({}, 0, 16, PRESET_LEVELS, 512, 64)
        assert counts == pytest.approx([12.8] * len(counts), rel=1e-9)
        assert len(counts) == (1 if f_vmid in (4.0e9, 4.1e9, 3.9e9) else 2)


@pytest.mark.parametrize("preset", [{"vmid": 0.30, "vlo": 0.35, "vhi": 0.25},
                                    {"vmid": 0.36, "vlo": 0.25, "vhi": 0.35},
                                    {"vmid": 0.30, "vlo": 0.25},
                                    {"vmid": 0.30, "vlo": float("nan"), "vhi": 0.35},
                                    {"vmid": "0.30", "vlo": 0.25, "vhi": 0.35},
                                    {"vmid": True, "vlo": 0.25, "vhi": 0.35},
                                    [0.30, 0.25, 0.35], None])
def test_count_levels_of_a_garbled_preset_fail(preset):
    with pytest.raises(fit.FitError):
        fit.count_levels(4.1e9, 16, preset, 512, 64)


@pytest.mark.parametrize("f_vmid, n", [(0.0, 16), (float("inf"), 16), ("fast", 16), (None, 16),
                                       (4e9, 11), (4e9, 19), (4e9, True)])
def test_count_levels_of_a_garbled_band_fail(f_vmid, n):
    with pytest.raises(fit.FitError):
        fit.count_levels(f_vmid, n, PRESET_LEVELS, 512, 64)


def test_kvco_count_of_a_linear_ring():
    # 2 GHz/V over 50 mV at N = 16 and 512 cycles: 12.8 divided periods, as 100 mV in 256 gave
    tuning = fit.fit_tuning({code: [[v, (4.6e9 - 2e9 * v) / (1 + 0.02 * code)] for v in fit.FIT_VCTRL]
                             for code in (0, 5, 20, 31)})
    count = fit.kvco_count(tuning, 0, 16, PRESET_LEVELS, 512, 64)
    assert count == pytest.approx(12.8, rel=0.01)
    # at N = 17 the same band runs slow at vmid and is counted below it
    assert fit.kvco_count(tuning, 0, 17, PRESET_LEVELS, 512, 64) == pytest.approx(12.8 * 16 / 17, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.kvco_count(tuning, 0, 16, {"vmid": 0.30, "vlo": 0.35, "vhi": 0.25}, 512, 64)


@pytest.mark.parametrize("n, steeper", [(15, "above"), (15, "below"), (16, "above"), (16, "below"),
                                        (17, "above"), (17, "below")])
def test_kvco_count_takes_the_side_of_the_lock(monkeypatch, n, steeper):
    # 3 GHz/V on one side of vmid and 1 GHz/V on the other; 4.0 GHz at vmid is fast for N = 15,
    # exactly on target for N = 16 and slow for N = 17
    slopes = {"above": 3e9, "below": 1e9} if steeper == "above" else {"above": 1e9, "below": 3e9}
    monkeypatch.setattr(fit, "frequency", lambda tuning, band, v: 4.0e9 - (v - 0.30)
                        * slopes["above" if v > 0.30 else "below"])
    count = fit.kvco_count({}, 0, n, PRESET_LEVELS, 512, 64)
    if n == 16:
        expected = 256 * 4e-9 * (slopes["above"] + slopes["below"]) * 0.05 / n
    else:
        expected = 512 * 4e-9 * slopes["above" if n == 15 else "below"] * 0.05 / n
    assert count == pytest.approx(expected)



def linear_ring_fit(slope):
    # band 0 reads the target at vmid, so it is counted over the whole span and locks mid-span,
    # where the bend leaves the count as it is
    tuning = fit.fit_tuning({code: [[v, (4.0e9 + slope * (v - 0.30)) / (1 + 0.02 * code)]
                                    for v in fit.FIT_VCTRL] for code in (0, 5, 20, 31)})
    return {"tuning": tuning, "band_4g": 0, "preset_v": [0.30, 0.25, 0.35]}


def test_lock_codes_follow_the_count_and_its_error():
    # 2 GHz/V at N = 16: a count of 12.8 less or more one divided period, codes 4 and 4
    assert list(fit.lock_codes(linear_ring_fit(-2e9))) == [4]
    # 1 GHz/V halves the count to 6.4: 51 / 7.4 rounds to 7, 51 / 5.4 to 9, clamped to 7
    assert list(fit.lock_codes(linear_ring_fit(-1e9))) == [7]
    # 2.8 GHz/V: 17.92 periods, 51 / 18.92 gives 3 and 51 / 16.92 gives 3
    assert list(fit.lock_codes(linear_ring_fit(-2.8e9))) == [3]
    # 2.3 GHz/V: 14.72 periods, 51 / 15.72 gives 3 and 51 / 13.72 gives 4
    assert list(fit.lock_codes(linear_ring_fit(-2.3e9))) == [3, 4]


def test_code_range_of_a_bent_count():
    # 13.8 and 11.8 both round 51 / D to 4
    assert fit.code_range(12.8, 16, 51) == (4, 4)
    # a bent count near or below zero is a lock far out on the flat end: code 7
    assert fit.code_range(0.5, 16, 51) == (7, 7)
    assert fit.code_range(-3.0, 16, 51) == (7, 7)
    with pytest.raises(fit.FitError):
        fit.code_range(float("nan"), 16, 51)


def test_slope_count_bends_the_chord_to_the_lock():
    # a chord of 12 bent by half of itself across the half span: 9 at the lower level, 12
    # mid-span, 15 at the upper level, flatter still beyond the lower level
    assert fit.slope_count(12.0, 0.0, False, 2) == pytest.approx(9.0)
    assert fit.slope_count(12.0, 6.0, False, 2) == pytest.approx(12.0)
    assert fit.slope_count(12.0, 12.0, False, 2) == pytest.approx(15.0)
    assert fit.slope_count(12.0, -3.0, False, 2) == pytest.approx(7.5)
    # the whole span bends twice as far
    assert fit.slope_count(12.0, 0.0, True, 2) == pytest.approx(6.0)
    assert fit.slope_count(12.0, 12.0, True, 2) == pytest.approx(18.0)
    assert fit.slope_count(12.0, 0.0, False, 0) == pytest.approx(12.0)


def test_lower_excess_counts_from_the_target():
    assert fit.lower_excess(4.0e9, 16, 512) == pytest.approx(0.0, abs=1e-9)
    # 1 % fast: 5.12 periods over 512 cycles, half that over 256, and as much below when slow
    assert fit.lower_excess(4.04e9, 16, 512) == pytest.approx(5.12)
    assert fit.lower_excess(4.04e9, 16, 256) == pytest.approx(2.56)
    assert fit.lower_excess(3.96e9, 16, 512) == pytest.approx(-5.12)


def test_rtl_bend_is_read_from_the_logic(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("module m;\n  localparam int KVCO_BEND = 3;\nendmodule\n")
    assert fit.rtl_bend(source) == 3
    with pytest.raises(fit.FitError):
        fit.rtl_bend(tmp_path / "missing.sv")
    source.write_text("module m;\n  // localparam int KVCO_BEND = 3;\nendmodule\n")
    with pytest.raises(fit.FitError):
        fit.rtl_bend(source)


def test_a_slow_band_locking_below_vlo_takes_a_higher_code():
    # 2 GHz/V at vmid, flatter below: the lock lies 10 mV below vlo, where the slope is about
    # two thirds of the chord over vlo to vmid, so the bent count sets a higher code
    curve = lambda v: 3.9088e9 - 2e9 * (v - 0.3) - 8e9 * (v - 0.3) ** 2
    points = [[v, curve(v)] for v in (0.23, 0.24, 0.25, 0.26, 0.30, 0.35)]
    point = fit.lock_point(points, 16, PRESET, 512, 64, 2)
    assert point["vctrl"] < 0.25 and point["count_from_v"] == 0.25
    assert point["rule_count"] < 0.75 * point["count"]
    assert fit.gm_code(point["rule_count"], 51) > fit.gm_code(point["count"], 51)
    local = 512 * 4e-9 * -point["kvco"] * 0.05 / 16
    assert point["rule_count"] == pytest.approx(local, rel=0.15)


def test_lock_codes_fail_without_preset_levels_or_on_a_ring_that_does_not_tune():
    broken = linear_ring_fit(-2e9)
    del broken["preset_v"]
    with pytest.raises(fit.FitError):
        fit.lock_codes(broken)
    with pytest.raises(fit.FitError):
        fit.lock_codes(linear_ring_fit(1e9))


# Kpd table

KPD_TABLE = {1: [[0.15, 0.10e-6], [0.30, 0.15e-6], [0.45, 0.14e-6]],
             4: [[0.15, 0.45e-6], [0.30, 0.60e-6], [0.45, 0.55e-6]],
             7: [[0.15, 0.80e-6], [0.30, 1.00e-6], [0.45, 0.90e-6]]}


def test_kpd_at_interpolates_output_and_scales_with_code_and_n():
    table = {"kpd_vout": KPD_TABLE, "kpd_n": 16}
    assert fit.kpd_at(table, 4, 0.30, 16) == pytest.approx(0.60e-6)
    assert fit.kpd_at(table, 4, 0.375, 16) == pytest.approx(0.575e-6)
    # codes 5 and 3 take code 4's gain per unit, code 6 code 7's, code 2 code 1's
    assert fit.kpd_at(table, 5, 0.30, 16) == pytest.approx(0.60e-6 * 5 / 4)
    assert fit.kpd_at(table, 3, 0.30, 16) == pytest.approx(0.60e-6 * 3 / 4)
    assert fit.kpd_at(table, 6, 0.30, 16) == pytest.approx(1.00e-6 * 6 / 7)
    assert fit.kpd_at(table, 2, 0.30, 16) == pytest.approx(0.15e-6 * 2)
    assert fit.kpd_at(table, 4, 0.30, 12) == pytest.approx(0.80e-6)


def test_kpd_at_reads_the_json_form():
    table = json.loads(json.dumps({"kpd_vout": KPD_TABLE, "kpd_n": 16}))
    assert fit.kpd_at(table, 7, 0.45, 18) == pytest.approx(0.90e-6 * 16 / 18)


@pytest.mark.parametrize("code, vctrl, n", [(8, 0.3, 16), (0, 0.3, 16), (4, 0.5, 16), (4, 0.1, 16),
                                            (4, 0.3, 20)])
def test_kpd_at_outside_the_table_fails(code, vctrl, n):
    with pytest.raises(fit.FitError):
        fit.kpd_at({"kpd_vout": KPD_TABLE}, code, vctrl, n)


def test_kpd_at_names_an_unmeasured_setting_only_where_it_is_needed():
    table = {"kpd_vout": {1: [[0.15, None], [0.30, 0.15e-6], [0.45, 0.14e-6]],
                          4: KPD_TABLE[4], 7: KPD_TABLE[7]},
             "kpd_unmeasured": {"1@0.15": "lock point outside the sweep"}}
    assert fit.kpd_at(table, 1, 0.40, 16) == pytest.approx(0.14e-6 + 0.01e-6 / 3)
    assert fit.kpd_at(table, 3, 0.20, 16) > 0
    with pytest.raises(fit.FitError, match="outside the sweep"):
        fit.kpd_at(table, 2, 0.20, 16)
    table["kpd_vout"][1][1][1] = -0.15e-6
    with pytest.raises(fit.FitError):
        fit.kpd_at(table, 1, 0.40, 16)


def test_kpd_at_without_a_table_fails():
    with pytest.raises(fit.FitError):
        fit.kpd_at({"kpd": {4: 0.6e-6}}, 4, 0.3, 16)


def test_kpd_at_of_an_unmeasured_code_fails_where_only_measured_codes_may_be_read():
    table = {"kpd_vout": KPD_TABLE, "kpd_n": 16}
    assert fit.kpd_at(table, 4, 0.30, 16, measured_only=True) == pytest.approx(0.60e-6)
    with pytest.raises(fit.FitError, match="gm code 3 is needed but was not measured"):
        fit.kpd_at(table, 3, 0.30, 16, measured_only=True)


# Kpd of every code from gain blocks, checked against the wide sweep at code 4

def blocks_stand_in(monkeypatch, gain, missed=()):
    """gain_blocks_following stand-in: Kpd gain(code, v_out), and no gain for the settings in
    missed. Returns the list of the settings that each call ran."""
    calls = []

    def run(corner, centre_delay, blocks, half_span, name, settle=1, max_step=None, dwell=None):
        calls.append([(code, v_out) for code, v_out, _ in blocks])
        results = []
        for code, v_out, _ in blocks:
            if (code, v_out) in missed:
                results.append({"code": code, "v_out": v_out, "kpd_a_per_rad": None,
                                "lead_lock_s": None, "error": "lock point outside the sweep"})
            else:
                results.append({"code": code, "v_out": v_out, "kpd_a_per_rad": gain(code, v_out),
                                "lead_lock_s": 22e-12})
        return results

    monkeypatch.setattr(fit.detector, "gain_blocks_following", run)
    return calls


def swept_fit(wide=0.30e-6):
    return {"sweep_lock": {"lead_lock_s": 21e-12, "centre_delay_s": 56e-12}, "kpd_wide": {4: wide}}


def test_kpd_table_carries_code_4_from_its_gain_block(monkeypatch):
    calls = blocks_stand_in(monkeypatch, lambda code, v_out: 0.15e-6 * code)
    # the wide sweep reads half of what the gain block reads
    data = swept_fit(0.30e-6)
    data.update(fit.measure_kpd(None, data, {3: (0.30, 0.45), 5: (0.15, 0.30)}))
    assert calls == [[(3, 0.30), (3, 0.45), (4, 0.30), (5, 0.15), (5, 0.30)]]
    assert data["kpd"] == pytest.approx({3: 0.45e-6, 4: 0.60e-6, 5: 0.75e-6})
    assert data["kpd_vout"][4] == [[0.30, pytest.approx(0.60e-6)]]
    assert fit.kpd_figures(data)["kpd_check_ratio"] == pytest.approx(2.0)
    assert data["kpd_lock_s"]["4@0.30"] == pytest.approx(22e-12)
    # a setting already in the table is not run again
    assert fit.measure_kpd(None, data, {3: (0.30,)})["kpd"][4] == pytest.approx(0.60e-6)
    assert len(calls) == 1


def test_a_missing_code_4_block_fails_and_never_takes_the_wide_sweep(monkeypatch):
    blocks_stand_in(monkeypatch, lambda code, v_out: 0.15e-6 * code, missed={(4, 0.30)})
    data = swept_fit()
    data.update(fit.measure_kpd(None, data, {3: (0.30,)}))
    assert 4 not in data["kpd"]
    assert "outside the sweep" in data["kpd_unmeasured"]["4@0.30"]
    assert data["kpd_vout"][4] == [[0.30, None]]
    with pytest.raises(fit.FitError, match="gain block gave no positive Kpd of gm code 4"):
        fit.kpd_figures(data)


def test_loop_rows_fail_on_a_code_whose_gain_is_missing(monkeypatch):
    data, _ = measured_fit(monkeypatch)
    codes = {row["code"] for row in fit.loop_rows(data, (KVCO_WINDOW, GM_TARGET))["rows"]}
    del data["kpd_vout"][str(min(codes))]
    with pytest.raises(fit.FitError, match="gm code %d is needed but was not measured" % min(codes)):
        fit.loop_rows(data, (KVCO_WINDOW, GM_TARGET))


@pytest.mark.parametrize("block, wide, ratio", [(0.6e-6, 0.3e-6, 2.0), (0.3e-6, 0.6e-6, 0.5),
                                                (0.53e-6, 0.53e-6, 1.0)])
def test_check_ratio_is_block_over_wide_in_either_order(block, wide, ratio):
    check = fit.kpd_check(block, wide)
    assert check == {"block": pytest.approx(block), "wide": pytest.approx(wide),
                     "ratio": pytest.approx(ratio, rel=1e-12)}


@pytest.mark.parametrize("block, wide", [(None, 0.5e-6), (0.5e-6, None), (0.0, 0.5e-6),
                                         (0.5e-6, -0.5e-6), (float("nan"), 0.5e-6), (True, 0.5e-6)])
def test_check_of_a_missing_or_garbled_gain_fails(block, wide):
    with pytest.raises(fit.FitError):
        fit.kpd_check(block, wide)


def test_kpd_figures_name_every_code_against_code_4_and_the_check():
    data = json.loads(json.dumps({"kpd": {2: 0.31e-6, 3: 0.465e-6, 4: 0.62e-6},
                                  "kpd_wide": {4: 0.31e-6}}))
    figures = fit.kpd_figures(data)
    assert figures["kpd_gm3_ua_per_rad"] == pytest.approx(0.465)
    assert figures["kpd_gm2_to_gm4"] == pytest.approx(0.5)
    assert figures["kpd_gm3_to_gm4"] == pytest.approx(0.75)
    assert figures["kpd_gm4_block_ua_per_rad"] == pytest.approx(0.62)
    assert figures["kpd_gm4_wide_ua_per_rad"] == pytest.approx(0.31)
    assert figures["kpd_check_ratio"] == pytest.approx(2.0)
    del data["kpd_wide"]
    with pytest.raises(fit.FitError, match="wide sweep"):
        fit.kpd_figures(data)


@pytest.mark.parametrize("vctrl, outputs", [(0.15, (0.15, 0.30)), (0.25, (0.15, 0.30)),
                                            (0.30, (0.15, 0.30)), (0.31, (0.30, 0.45)),
                                            (0.45, (0.30, 0.45))])
def test_bracket_is_the_pair_that_kpd_at_interpolates(vctrl, outputs):
    assert fit.bracket(vctrl) == outputs
    table = {"kpd_vout": {4: [[v, 0.6e-6 + v * 1e-6] for v in outputs]}}
    assert fit.kpd_at(table, 4, vctrl, 16) == pytest.approx(0.6e-6 + vctrl * 1e-6)


@pytest.mark.parametrize("vctrl", [0.10, 0.50])
def test_bracket_outside_the_outputs_fails(vctrl):
    with pytest.raises(fit.FitError):
        fit.bracket(vctrl)


def test_needed_settings_hold_every_row_code_at_the_outputs_either_side(monkeypatch):
    data, _ = measured_fit(monkeypatch)
    settings = fit.needed_settings(data, (KVCO_WINDOW, GM_TARGET))
    for row in fit.loop_rows(data, (KVCO_WINDOW, GM_TARGET))["rows"]:
        assert set(fit.bracket(row["vctrl"])) <= set(settings[row["code"]])
    assert all(0.30 in outputs for outputs in settings.values())


def test_wide_sweep_gives_no_kpd_that_a_bench_reads(monkeypatch):
    lead = 1e-12 * np.arange(-20.0, 20.5, 5.0)
    extra = {"lead_lock_s": 21e-12, "centre_delay_s": 56e-12, "lock_delay_s": 35e-12,
             "qsat_c": 0.5e-15, "tau_p_s": 30e-12, "linear_s": 7e-12, "leak_a": 2e-8,
             "ibgm_a": 6e-6, "vmid_v": 0.31, "vlo_v": 0.26, "vhi_v": 0.37}
    monkeypatch.setattr(fit.detector, "charge_sweep",
                        lambda corner, code, v_out, leads, name, step: (lead, 3e-5 * lead, extra))
    data = fit.measure_detector(None)
    assert data["kpd_wide"] == {4: pytest.approx(3e-5 / fit.T_REF / fit.detector.W_RING)}
    assert "kpd" not in data and "kpd_vout" not in data


# filter values from the netlist

FILTER = """
.subckt filter vdd vss iin vctrl hold preset vsel0 vsel1 vmid vlo vhi ibhold
C2 c2 vss {0.9p*cscale} m=1
R1 c2 c1 {5k*rscale} m=1
C1 c1 vss {45p*cscale} m=1
R3 c2 vctrl {5k*rscale} m=1
C3 vctrl vss 150f
Cw1 c1 vss {0.15f*wscale} m=1
.ends
"""


def test_filter_values_at_the_corner_scales():
    values = fit.filter_values(FILTER, {"rscale": "1.2", "cscale": "0.8", "wscale": "1"})
    assert values == pytest.approx({"r1": 6e3, "c1": 36e-12, "c2": 0.72e-12, "r3": 6e3,
                                    "c3": 0.15e-12})


@pytest.mark.parametrize("text", [
    FILTER.replace("C3 vctrl vss 150f\n", ""),
    FILTER.replace("{5k*rscale}", "{5k*rtrim}", 1),
    FILTER.replace("C3 vctrl vss 150f", "C3 vctrl vss 150f\nC3 vctrl vss 1p"),
    FILTER.replace(".subckt filter", ".subckt filtre"),
])
def test_filter_values_garbled(text):
    with pytest.raises(fit.FitError):
        fit.filter_values(text, {"rscale": "1", "cscale": "1"})


def test_spice_numbers():
    assert fit.spice_number("2Meg", {}) == pytest.approx(2e6)
    assert fit.spice_number("{66k*rscale}", {"rscale": "0.8"}) == pytest.approx(52.8e3)
    assert fit.spice_number("1.5e-12", {}) == pytest.approx(1.5e-12)
    assert fit.spice_number("10m", {}) == pytest.approx(10e-3)


# loop rows

KVCO_WINDOW, GM_TARGET = 512, 51
PRESET = {"vmid": 0.30, "vlo": 0.25, "vhi": 0.35}


def linear_ring(band, v, kvco=-2e9):
    """A ring that runs 4.0 GHz at 0.30 V in band 10, with a straight tuning line in each band."""
    return (4.0e9 + kvco * (v - 0.3)) / (1 + 0.025 * (band - 10))


def fake_sweep(ring_frequency, calls):
    def sweep(corner, name, jobs):
        calls.append((name, [len(job["rows"]) for job in jobs]))
        found = {}
        for job in jobs:
            for band, v, *_ in job["rows"]:
                found[(band, v)] = ring_frequency(band, v)
        return found, None
    return sweep


def measured_fit(monkeypatch, kvco=-2e9, kpd_scale=1.0):
    """Lock points of the linear ring at every N, run through a sweep that returns the ring."""
    calls = []
    monkeypatch.setattr(fit.ring, "sweep", fake_sweep(lambda b, v: linear_ring(b, v, kvco), calls))
    estimate = {band: linear_ring(band, PRESET["vmid"], kvco) for band in range(32)}
    data = fit.measure_lock_points(None, PRESET, estimate, 64)
    data.update({"kpd_vout": {code: [[v, kpd_scale * 0.15e-6 * code] for v in (0.15, 0.30, 0.45)]
                              for code in range(1, 8)},
                 "kpd_n": 16,
                 "filter": {"r1": 5e3, "c1": 45e-12, "c2": 0.9e-12, "r3": 5e3, "c3": 0.15e-12},
                 "preset_v": [PRESET["vmid"], PRESET["vlo"], PRESET["vhi"]]})
    return json.loads(json.dumps(data)), calls


def test_lock_points_of_a_linear_ring_at_every_n(monkeypatch):
    data, calls = measured_fit(monkeypatch)
    assert [name for name, _ in calls] == ["lock_pass1", "lock_pass2"]
    # vlo, vmid and vhi of each band, then every fine point, each from its own start
    assert set(calls[0][1]) == {1} and set(calls[1][1]) == {1}
    points = fit.lock_rows(data, (KVCO_WINDOW, GM_TARGET))
    assert sorted({point["n"] for point in points}) == list(range(12, 19))
    for point in points:
        n, band = point["n"], point["band"]
        scale = 1 + 0.025 * (band - 10)
        assert point["vctrl"] == pytest.approx(0.3 + (n * 250e6 * scale - 4.0e9) / -2e9, abs=1e-6)
        assert point["kvco"] == pytest.approx(-2e9 / scale, rel=1e-6)
        assert point["chord"] == pytest.approx(-2e9 / scale, rel=1e-6)
        assert point["count"] == pytest.approx(512 * 4e-9 * 0.1e9 / scale / n, rel=1e-6)
        read = fit.search_reads(linear_ring(band, 0.30), n, 64)[0]
        assert point["count_from_v"] == (0.30 if read > 64 else 0.25)
        assert point["count_to_v"] == (0.30 if read < 64 else 0.35)
        # every pick lies within two search counts of the nearest band at vmid
        distances = [abs(linear_ring(b, 0.30) * 64 * 4e-9 / n - 64) for b in range(32)]
        assert distances[band] < min(distances) + 2


def test_every_run_of_a_band_takes_one_largest_step(monkeypatch):
    steps = {}
    def sweep(corner, name, jobs):
        found = {}
        for job in jobs:
            for band, v, *_ in job["rows"]:
                steps.setdefault(band, set()).add(job["t_max"])
                found[(band, v)] = linear_ring(band, v)
        return found, None
    monkeypatch.setattr(fit.ring, "sweep", sweep)
    # the estimate runs 10 % fast, so a step taken from the measured points would differ
    estimate = {band: 1.1 * linear_ring(band, PRESET["vmid"]) for band in range(32)}
    fit.measure_lock_points(None, PRESET, estimate, 64)
    assert steps and all(len(found) == 1 for found in steps.values())
    band = min(steps)
    assert steps[band].pop() == pytest.approx(0.9 / estimate[band] / fit.ring.STEPS_PER_PERIOD)


def test_loop_rows_at_every_n_on_a_known_ring(monkeypatch):
    data, _ = measured_fit(monkeypatch)
    rows = fit.loop_rows(data, (KVCO_WINDOW, GM_TARGET))
    assert sorted({row["n"] for row in rows["rows"]}) == list(range(12, 19))
    model = fit.load_loop_model()
    filt = model.Filter(**data["filter"])
    for row in rows["rows"]:
        error = 1.0 + (row["n"] % 2) / row["n"]
        assert min(fit.gm_code(count + error, 51) for count in row["rule_counts"]) <= row["code"] \
            <= max(fit.gm_code(count - error, 51) for count in row["rule_counts"])
        kpd = 0.15e-6 * row["code"] * 16 / row["n"]
        assert row["kpd"] == pytest.approx(kpd, rel=1e-9)
        expected = model.closed_loop_metrics(kpd, row["kvco"], filt, 4e-9)
        assert row["bandwidth_hz"] == pytest.approx(expected["bandwidth_hz"], rel=1e-9)
    bandwidths = [row["bandwidth_hz"] * 1e-6 for row in rows["rows"]]
    assert rows["bw_min_mhz"] == min(bandwidths) and rows["bw_max_mhz"] == max(bandwidths)
    assert rows["peaking_db"] == max(row["peaking_db"] for row in rows["rows"])


def test_loop_rows_follow_the_local_slope(monkeypatch):
    low, _ = measured_fit(monkeypatch, kvco=-1.5e9)
    high, _ = measured_fit(monkeypatch, kvco=-3e9)
    bandwidth = lambda data: fit.loop_rows(data, (KVCO_WINDOW, 51), (16,))["bw_min_mhz"]
    # the count halves with the slope, so the code rises; the gain still differs by far more
    # than the bench's tolerance
    assert bandwidth(low) != pytest.approx(bandwidth(high), rel=0.1)
    half, _ = measured_fit(monkeypatch, kpd_scale=0.5)
    assert bandwidth(high) > 1.5 * bandwidth(half)


def test_count_error_of_the_counter():
    assert fit.count_error(16) == 1.0
    assert fit.count_error(13) == pytest.approx(1 + 1 / 13)


def test_both_ends_of_the_count_give_both_codes(monkeypatch):
    data, _ = measured_fit(monkeypatch)
    # GM_TARGET set so that N = 16's count sits on a code boundary
    point = fit.lock_rows(data, (KVCO_WINDOW, 51), (16,))[0]
    target = int(round(3.5 * point["rule_count"]))
    row = fit.lock_rows(data, (KVCO_WINDOW, target), (16,))[0]
    assert row["band"] == point["band"]
    assert row["codes"] == (3, 4)


@pytest.mark.parametrize("f_vmid, lower, upper, chord", [(4.05e9, 0.30, 0.35, -2.4e9),
                                                          (3.95e9, 0.25, 0.30, -1.6e9)])
def test_lock_point_on_a_bent_curve(f_vmid, lower, upper, chord):
    # steeper above vmid: a fast band locks above it and takes the steeper chord
    curve = lambda v: f_vmid - 2e9 * (v - 0.3) - 8e9 * (v - 0.3) ** 2
    points = [[v, curve(v)] for v in (0.25, 0.26, 0.27, 0.28, 0.29, 0.30, 0.31, 0.32, 0.33, 0.35)]
    point = fit.lock_point(points, 16, PRESET, 512, 64, 2)
    vctrl = point["vctrl"]
    assert (vctrl > 0.30) == (lower == 0.30)
    assert curve(vctrl) == pytest.approx(4.0e9, rel=2e-4)
    assert point["kvco"] == pytest.approx(-2e9 - 16e9 * (vctrl - 0.3), rel=0.01)
    assert point["chord"] == pytest.approx(chord, rel=1e-9)
    assert point["count"] == pytest.approx(512 * 4e-9 * (curve(lower) - curve(upper)) / 16, rel=1e-9)
    assert point["count_from_v"] == lower


def test_lock_point_with_slope_of_the_wrong_sign_fails():
    points = [[v, 4.0e9 + 2e9 * (v - 0.3)] for v in (0.25, 0.29, 0.31, 0.30, 0.35)]
    with pytest.raises(fit.FitError, match="rises"):
        fit.lock_point(points, 16, PRESET, 512, 64, 2)


def test_lock_point_needs_points_near_lock_and_at_the_presets():
    line = lambda v: 4.0e9 - 2e9 * (v - 0.3)
    with pytest.raises(fit.FitError, match="within 20 mV"):
        fit.lock_point([[v, line(v)] for v in (0.25, 0.35)], 16, PRESET, 512, 64, 2)
    with pytest.raises(fit.FitError, match="0.300"):
        fit.lock_point([[v, line(v)] for v in (0.25, 0.29, 0.31, 0.35)], 16, PRESET, 512, 64, 2)
    # a band read a clear count off target needs its own preset level only: a slow band vlo,
    # a fast one vhi; one on target needs both
    slow = lambda v: line(v) - 0.07e9
    fast = lambda v: line(v) + 0.07e9
    with pytest.raises(fit.FitError, match="0.250"):
        fit.lock_point([[v, slow(v)] for v in (0.26, 0.27, 0.30, 0.31, 0.35)], 16, PRESET, 512, 64, 2)
    assert fit.lock_point([[v, fast(v)] for v in (0.30, 0.33, 0.34, 0.35)], 16, PRESET, 512, 64, 2)
    with pytest.raises(fit.FitError, match="0.350"):
        fit.lock_point([[v, fast(v)] for v in (0.25, 0.30, 0.33, 0.34)], 16, PRESET, 512, 64, 2)
    with pytest.raises(fit.FitError, match="0.250"):
        fit.lock_point([[v, line(v)] for v in (0.29, 0.30, 0.31, 0.35)], 16, PRESET, 512, 64, 2)
    with pytest.raises(fit.FitError):
        fit.lock_point([[0.29, "fast"], [0.31, 4e9]], 16, PRESET, 512, 64, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_search_picks_the_nearest_band_first(order):
    vmid = {band: 4.5e9 / (1 + 0.06 * band) for band in range(32)}
    # N = 16: band 2 counts 64.3 and band 3 60.8, so band 2 alone
    assert fit.search_picks(vmid, 16, 64) == [2]
    if order < 0:
        vmid = dict(reversed(list(vmid.items())))
    # band 3 at 63.5 can read 64 and beat band 2's 65: both, band 2 nearer and first
    vmid[3] = 4.0e9 * (1 - 0.5 / 64)
    vmid[2] = 4.0e9 * (1 + 0.3 / 64)
    assert fit.search_picks(vmid, 16, 64) == [2, 3]
    vmid[2] = 4.0e9 * (1 + 0.7 / 64)
    assert fit.search_picks(vmid, 16, 64) == [3, 2]
    # band 3 at 62.1 reads 62 or 63 and never beats band 2's 64 or 65
    vmid[2], vmid[3] = 4.0e9 * (1 + 0.3 / 64), 4.0e9 * (1 - 1.9 / 64)
    assert fit.search_picks(vmid, 16, 64) == [2]
    # an estimated band may lie the map's margin either way
    assert fit.search_picks(vmid, 16, 64, estimated={3}) == [2, 3]


def test_search_picks_a_band_read_either_side():
    # band 5 counts 64.0 exactly at N = 12, band 4 68 and band 6 60: band 5 alone
    vmid = {band: 3.0e9 * (1 - 0.0625 * (band - 5)) for band in range(32)}
    vmid.update({band: 3.0e9 / (1 + 0.07 * (band - 5)) for band in range(6, 32)})
    assert fit.search_picks(vmid, 12, 64) == [5]


def test_search_picks_need_every_band():
    vmid = {band: 4.5e9 / (1 + 0.06 * band) for band in range(31)}
    with pytest.raises(fit.FitError, match="every band"):
        fit.search_picks(vmid, 16, 64)
    vmid[31] = float("nan")
    with pytest.raises(fit.FitError):
        fit.search_picks(vmid, 16, 64)


@pytest.mark.parametrize("n", [11, 19, 16.5, True])
def test_wrong_n_fails(monkeypatch, n):
    vmid = {band: 4.5e9 / (1 + 0.03 * band) for band in range(32)}
    with pytest.raises(fit.FitError, match="N must be"):
        fit.search_picks(vmid, n, 64)
    data, _ = measured_fit(monkeypatch)
    with pytest.raises(fit.FitError, match="N must be"):
        fit.loop_rows(data, (256, 51), (n,))


def test_band_that_cannot_reach_fails():
    line = lambda v: 3.0e9 - 2e9 * (v - 0.3)
    with pytest.raises(fit.FitError, match="outside"):
        fit.fine_points([[v, line(v)] for v in (0.25, 0.30, 0.35)], 4.0e9)
    # a reachable lock gets one point on each side within the span
    assert fit.fine_points([[v, line(v)] for v in (0.25, 0.30, 0.35)], 3.04e9) == [0.27, 0.29]


@pytest.mark.parametrize("spoil", ["lock_bands", "lock_picks", "preset_v", "filter", "kpd_vout",
                                   "pick", "band"])
def test_loop_rows_with_a_missing_input_fail(monkeypatch, spoil):
    data, _ = measured_fit(monkeypatch)
    if spoil == "pick":
        del data["lock_picks"]["15"]
    elif spoil == "band":
        del data["lock_bands"][str(data["lock_picks"]["15"][0])]
    else:
        del data[spoil]
    with pytest.raises(fit.FitError):
        fit.loop_rows(data, (256, 51))


def test_loop_rows_fail_on_a_count_that_cannot_lose_one(monkeypatch):
    data, _ = measured_fit(monkeypatch)
    # a window of 16 cycles counts under one divided period at every N
    with pytest.raises(fit.FitError, match="cannot lose"):
        fit.loop_rows(data, (16, 51))


def test_map_estimate_interpolates_the_period():
    known = {0: 5e9, 31: 1e9, 10: 2.5e9}
    estimate = fit.map_estimate(known)
    assert estimate[10] == pytest.approx(2.5e9)
    assert 1 / estimate[5] == pytest.approx((1 / 5e9 + 1 / 2.5e9) / 2)
    with pytest.raises(fit.FitError):
        fit.map_estimate({0: 5e9, 20: 2e9})


# worst and wake error

@pytest.mark.parametrize("values", [[3e-12, -5e-12, 1e-12], [-5e-12, 3e-12, 1e-12]])
def test_worst_keeps_the_sign_in_either_order(values):
    assert fit.worst(values) == -5e-12


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        fit.worst([])


T_RING = 250e-12
STOP = 3.0e-9
HOLD = 4e-9


def wake_edges(error, drift=0.0, run_on=False, t_end=10e-9):
    free = np.arange(0.05e-9, t_end, T_RING)
    before = free[free < STOP]
    after = free[free > STOP] + HOLD + error
    after = after + drift * (after - after[0])
    after = after[(after > STOP + HOLD) & (after < t_end)]
    held = free[(free > STOP) & (free < STOP + HOLD)] if run_on else np.array([])
    return free, np.sort(np.concatenate((before, held, after)))


@pytest.mark.parametrize("error", [7e-12, -11e-12])
def test_wake_error_known_shift_and_sign(error):
    free, edges = wake_edges(error)
    found = fit.wake_error(free, edges, STOP, HOLD, 1e-9, 10e-9)
    assert found == pytest.approx(error, abs=0.01e-12)


@pytest.mark.parametrize("error", [6e-12, -9e-12])
def test_wake_error_follows_a_common_drift_of_both_rings(error):
    # both rings speed up by 0.5 % over the run, as a relaxing vtune would make them
    grid = np.linspace(0.0, 10e-9, 200001)
    phase = grid / T_RING + 1e15 * grid ** 2
    free = np.interp(np.arange(1, int(phase[-1])), phase, grid)
    behind = np.interp(STOP + HOLD, grid, phase) - np.interp(STOP, grid, phase)
    released = phase - behind - error / T_RING
    after = np.interp(np.arange(math.ceil(released[grid > STOP + HOLD][0]), int(released[-1])),
                      released, grid)
    edges = np.concatenate((free[free < STOP], after[after > STOP + HOLD]))
    found = fit.wake_error(free, edges, STOP, HOLD, 1e-9, 10e-9)
    assert found == pytest.approx(error, abs=0.05e-12)


def ring_phases(wave, tag, theta):
    """Eight phases of a ring whose phase in cycles is theta: ph k lags ph0 by k eighths."""
    for k in range(8):
        wave["v(%s_ph%d)" % (tag, k)] = np.sin(2 * np.pi * (theta - k / 8))


def wake_wave(error, held_mv, released_mv, restart=5e-12, state=3, rate=0.0):
    """Free ring, ring w0 stopped at STOP for HOLD, and ring s held in state until its release.

    w0 keeps the state it had entered at STOP and runs on from that entry error late; s runs
    on from the entry of its state restart late, rate faster than the free ring.
    """
    t = np.arange(0.0, 16e-9, 1e-12)
    release = STOP + HOLD
    standby = fit.WAKE_STANDBY_RELEASE
    wave = {"time": t, "v(free_vtune)": np.full(t.size, 0.3)}
    ring_phases(wave, "free", t / T_RING)
    kept = np.floor(8 * STOP / T_RING) / 8
    lost = STOP / T_RING - kept
    theta = np.where(t < STOP, t / T_RING,
                     np.where(t < release, kept + 1 / 16, kept + (t - release) / T_RING - error / T_RING + lost))
    ring_phases(wave, "w0", theta)
    wave["v(w0_vtune)"] = 0.3 + 1e-3 * np.where(t < release, held_mv, released_mv)
    ahead = (t - standby) * (1 + rate)
    theta = np.where(t < standby, state / 8 + 1 / 16, state / 8 + (ahead - restart) / T_RING)
    ring_phases(wave, "s", theta)
    wave["v(s_vtune)"] = 0.3 + 1e-3 * np.where(t < standby, held_mv, released_mv)
    return wave


def test_wake_results_give_the_error_and_both_offsets():
    found = fit.wake_results(wake_wave(8e-12, 3.0, -1.0), [STOP], HOLD)
    assert found["short_errors"][0] == pytest.approx(8e-12, abs=0.05e-12)
    assert found["held_vtune_v"][0] == pytest.approx(3e-3, abs=1e-5)
    assert found["released_vtune_v"][0] == pytest.approx(-1e-3, abs=1e-6)
    assert found["standby_vtune_v"] == pytest.approx(-1e-3, abs=1e-6)


@pytest.mark.parametrize("vector", ["v(w0_vtune)", "v(s_ph5)", "v(free_ph2)"])
def test_wake_results_name_a_missing_vector(vector):
    wave = wake_wave(8e-12, 3.0, -1.0)
    del wave[vector]
    with pytest.raises(fit.FitError, match=re.escape(vector)):
        fit.wake_results(wave, [STOP], HOLD)


@pytest.mark.parametrize("restart, state", [(5e-12, 3), (-4e-12, 6), (12e-12, 0)])
def test_wake_results_add_the_stop_position_to_the_standby_restart(restart, state):
    found = fit.wake_results(wake_wave(8e-12, 3.0, -1.0, restart, state), [STOP], HOLD)
    # 3.0 ns is 12 whole periods, so w0 stopped right at the entry of state 0
    position = (STOP / T_RING * 8 % 1) * T_RING / 8
    assert found["states"] == [0] and found["standby_state"] == state
    assert found["positions"][0] == pytest.approx(position, abs=0.05e-12)
    assert found["restart"] == pytest.approx(restart, abs=0.05e-12)
    assert found["errors"][0] == pytest.approx(position + restart, abs=0.1e-12)


def test_wake_results_read_the_standby_ring_fast_at_its_window_end():
    found = fit.wake_results(wake_wave(8e-12, 3.0, -1.0, 5e-12, 3, rate=500e-6), [STOP], HOLD)
    assert found["rate"] == pytest.approx(500e-6, rel=0.02)
    end = 16e-9 - fit.WAKE_STANDBY_RELEASE
    assert found["restart"] == pytest.approx(5e-12 - 500e-6 * end, abs=0.2e-12)


def test_wake_error_wraps_to_the_nearest_edge():
    free, edges = wake_edges(T_RING - 20e-12)
    assert fit.wake_error(free, edges, STOP, HOLD, 1e-9, 10e-9) == pytest.approx(-20e-12, abs=0.01e-12)


def test_wake_error_fails_on_a_ring_off_the_free_rate():
    free, edges = wake_edges(5e-12, drift=2e-2)
    with pytest.raises(measure.MeasureError, match="away from the free ring"):
        fit.wake_error(free, edges, STOP, HOLD, 1e-9, 10e-9)
    free, edges = wake_edges(5e-12, drift=-2e-2)
    with pytest.raises(measure.MeasureError, match="away from the free ring"):
        fit.wake_error(free, edges, STOP, HOLD, 1e-9, 10e-9)


def test_wake_error_of_a_slightly_fast_ring_is_its_error_at_the_window_end():
    free, edges = wake_edges(5e-12, drift=-5e-4)
    last = edges[-1]
    expected = 5e-12 - 5e-4 * (last - (STOP + HOLD + 5e-12 + (free[free > STOP][0] - STOP)))
    found = fit.wake_error(free, edges, STOP, HOLD, 1e-9, 10e-9)
    assert found == pytest.approx(expected, abs=0.05e-12)
    assert found < 5e-12 - 0.5e-12


def test_wake_error_fails_on_an_error_that_jumps():
    free, edges = wake_edges(5e-12)
    jumped = edges + np.where(edges > STOP + HOLD + 2e-9, 2e-12, 0.0)
    with pytest.raises(measure.MeasureError, match="strays"):
        fit.wake_error(free, jumped, STOP, HOLD, 1e-9, 10e-9)


def test_wake_error_fails_on_a_ring_that_never_stopped():
    free, edges = wake_edges(5e-12, run_on=True)
    with pytest.raises(measure.MeasureError):
        fit.wake_error(free, edges, STOP, HOLD, 1e-9, 10e-9)


def test_wake_error_fails_on_a_missing_edge_or_unlike_rings():
    free, edges = wake_edges(5e-12)
    with pytest.raises(measure.MeasureError):
        fit.wake_error(free, np.delete(edges, -3), STOP, HOLD, 1e-9, 10e-9)
    with pytest.raises(measure.MeasureError):
        fit.wake_error(free, edges + np.where(edges < STOP, 1e-12, 0.0), STOP, HOLD, 1e-9, 10e-9)
    with pytest.raises(measure.MeasureError):
        fit.wake_error(free, edges[edges < STOP + HOLD + 1.5e-9], STOP, HOLD, 1e-9, 10e-9)


# hold path of the wake runs

FILTER_TEXT = """** a filter
.subckt filter vdd vss iin vctrl vtune hold preset vsel0 vsel1
+ vmid vlo vhi ibhold
R1 c2 c1 5k
.ends
.subckt bias vdd vss en pre_en ibgm ibcp ibhold vmid vlo vhi
.ends
"""


def test_filter_ports_join_continuation_lines():
    assert fit.subckt_ports(FILTER_TEXT, "filter") == [
        "vdd", "vss", "iin", "vctrl", "vtune", "hold", "preset", "vsel0", "vsel1",
        "vmid", "vlo", "vhi", "ibhold"]
    with pytest.raises(fit.FitError, match="no subcircuit ring"):
        fit.subckt_ports(FILTER_TEXT, "ring")


def test_filter_wired_by_port_name():
    ports = fit.subckt_ports(FILTER_TEXT, "filter")
    nets = {port: "w0_" + port for port in fit.FILTER_NETS}
    line = fit.wired("xfilter_w0", "filter", ports, nets).split()
    assert line[0] == "xfilter_w0" and line[-1] == "filter"
    assert line[1:-1] == ["w0_" + port for port in ports]


def test_a_missing_filter_port_fails_clearly():
    ports = fit.subckt_ports(FILTER_TEXT.replace(" hold preset", " preset"), "filter")
    with pytest.raises(fit.FitError, match="wires hold, which the cell lacks"):
        fit.wired("xfilter_w0", "filter", ports, fit.FILTER_NETS)
    ports = fit.subckt_ports(FILTER_TEXT.replace(" ibhold\n", " ibhold spare\n"), "filter")
    with pytest.raises(fit.FitError, match="leaves spare open"):
        fit.wired("xfilter_w0", "filter", ports, fit.FILTER_NETS)


LEVELS = """lock_iin = 2.987668e-01
lock_vtune = 2.987668e-01
lock_ibhold = 1.901000e-01
xfilter_lock.c1 = 2.987668e-01
xfilter_lock.hbuf = 3.051200e-01
xbias_lock.pb = 4.120000e-01
xfilter_lock.nhan#dint = 1.0e-01
vsupply#branch = -1.200000e-05
"""


def test_lock_levels_read_and_renamed(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text(LEVELS)
    levels = fit.read_levels(path, fit.HOLD_LEVEL_TAG)
    assert levels["xfilter_lock.hbuf"] == pytest.approx(0.30512)
    assert not any("#" in name for name in levels)
    moved = fit.renamed(levels, "w2")
    assert moved["w2_vtune"] == pytest.approx(0.2987668)
    assert moved["xfilter_w2.hbuf"] == pytest.approx(0.30512)
    assert moved["xbias_w2.pb"] == pytest.approx(0.412)
    assert len(moved) == len(levels)


def test_lock_levels_missing_or_garbled_fail(tmp_path):
    with pytest.raises(fit.FitError, match="no operating point"):
        fit.read_levels(tmp_path / "absent.txt", fit.HOLD_LEVEL_TAG)
    path = tmp_path / "levels.txt"
    path.write_text(LEVELS.replace("xfilter_lock.hbuf = 3.051200e-01\n", ""))
    with pytest.raises(fit.FitError, match="hbuf"):
        fit.read_levels(path, fit.HOLD_LEVEL_TAG)
    path.write_text(LEVELS.replace("3.051200e-01", "3.05x"))
    with pytest.raises(fit.FitError, match="unreadable"):
        fit.read_levels(path, fit.HOLD_LEVEL_TAG)


def test_offset_is_level_less_reference_over_its_window():
    t = np.linspace(0.0, 4e-9, 401)
    reference = 0.30 + 1e-3 * np.sin(2 * np.pi * 4e9 * t)
    level = reference + np.where(t < 2e-9, 4e-3, -2e-3)
    assert fit.offset(t, level, reference, 0.5e-9, 1.5e-9) == pytest.approx(4e-3, abs=1e-6)
    assert fit.offset(t, level, reference, 2.5e-9, 4e-9) == pytest.approx(-2e-3, abs=1e-6)
    assert fit.offset(t, reference, level, 2.5e-9, 4e-9) == pytest.approx(2e-3, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        fit.offset(t, level[:-1], reference, 0.5e-9, 1.5e-9)
    with pytest.raises(measure.MeasureError):
        fit.offset(t, level, reference, 3e-9, 5e-9)


def test_hold_rises_as_run_falls():
    pairs = fit.run_pairs(0.7, 2e-9, 6e-9)
    assert [level for _, level in pairs] == [0.7, 0.7, 0.0, 0.0, 0.7]
    assert [level for _, level in fit.hold_pairs(0.7, pairs)] == [0.0, 0.0, 0.7, 0.7, 0.0]
    assert [time for time, _ in fit.hold_pairs(0.7, pairs)] == [time for time, _ in pairs]
    assert fit.hold_pairs(0.7, fit.run_pairs(0.7, None, None)) == [(0.0, 0.0)]


# interface

def test_check_names_what_is_missing():
    whole = {key: 0 for key in fit.INTERFACE}
    fit.check(whole)
    del whole["droop_v_per_s"]
    whole["missing"] = {"droop_v_per_s": "no standby bench"}
    with pytest.raises(fit.FitError, match="no standby bench"):
        fit.check(whole)


def test_droop_without_a_standby_bench_is_an_error(monkeypatch):
    monkeypatch.setitem(sys.modules, "standby", None)
    with pytest.raises(fit.FitError):
        fit.standby_droop(SimpleNamespace(name="tt"))


def test_wide_leads_reach_both_plateaus_of_a_wide_pulse():
    for tau_p, lock in ((73.4e-12, 31.1e-12), (60.0e-12, 40.0e-12)):
        leads = fit.wide_leads(tau_p)
        x = leads - lock
        assert np.count_nonzero(x > fit.detector.PLATEAU * tau_p) >= 3
        assert np.count_nonzero(x < -fit.detector.PLATEAU * tau_p) >= 3
        assert np.all(np.abs(leads) < 125e-12)
    # a narrow pulse keeps the standard sweep, and the fine points near lock never move
    assert np.allclose(fit.wide_leads(43.7e-12), fit.SWEEP_LEADS)
    assert np.allclose(fit.wide_leads(105.7e-12)[3:-3], fit.SWEEP_LEADS[3:-3])
    with pytest.raises(measure.MeasureError):
        fit.wide_leads(0.0)


def test_code_table_tuning_fails_as_a_fit_error():
    with pytest.raises(fit.FitError, match="period model"):
        fit.code_table_tuning({0: [[0.15, 5e9], [0.30, 4.8e9], [0.45, 4.5e9]]})


@pytest.mark.parametrize("f_vmid, sides", [
    (4.0e9, [(0.25, 0.35, 256)]),                        # on target: the whole span
    (4.02e9, [(0.25, 0.35, 256), (0.30, 0.35, 512)]),    # 64.3 counts, read 64 or 65
    (4.07e9, [(0.30, 0.35, 512)]),                       # 65.1 counts, read 65 or 66
    (3.96e9, [(0.25, 0.30, 512), (0.25, 0.35, 256)]),    # 1 % slow: 63.4 counts, read 63 or 64
    (3.92e9, [(0.25, 0.30, 512)]),                       # 2 % slow: 62.7 counts, read 62 or 63
])
def test_count_sides_follow_the_search_count_and_its_rounding(f_vmid, sides):
    assert fit.count_sides(f_vmid, 16, PRESET, 512, 64) == sides


@pytest.mark.parametrize("f_vmid", [0.0, -4e9, float("nan"), "fast", None])
def test_count_sides_of_a_garbled_frequency_fail(f_vmid):
    with pytest.raises(fit.FitError):
        fit.count_sides(f_vmid, 16, PRESET, 512, 64)


@pytest.mark.parametrize("offset, first, second", [(-0.04e9, "below", "span"),
                                                   (0.02e9, "span", "above")])
def test_a_band_read_on_either_side_gives_the_codes_of_both(offset, first, second):
    # steeper above vmid, within one count of target: the likelier read comes first
    curve = lambda v: 4.0e9 + offset - 2e9 * (v - 0.3) - 16e9 * (v - 0.3) ** 2
    points = [[v, curve(v)] for v in (0.25, 0.26, 0.27, 0.28, 0.29, 0.30, 0.31, 0.32, 0.35)]
    point = fit.lock_point(points, 16, PRESET, 512, 64, 2)
    counts = {"below": 512 * 4e-9 * (curve(0.25) - curve(0.30)) / 16,
              "above": 512 * 4e-9 * (curve(0.30) - curve(0.35)) / 16,
              "span": 256 * 4e-9 * (curve(0.25) - curve(0.35)) / 16}
    assert point["counts"] == pytest.approx([counts[first], counts[second]], rel=1e-9)
    assert point["count"] == pytest.approx(counts[first], rel=1e-12)
    assert counts["above"] > 1.3 * counts["span"] > 1.3 ** 2 * counts["below"]
    low, high = fit.code_span(point["counts"], 16, 51)
    assert (low, high) == fit.code_span([counts[second], counts[first]], 16, 51)


# latched states and where the free ring enters them

@pytest.mark.parametrize("state", range(8))
def test_latched_state_of_a_ring_held_inside_each_state(state):
    theta = state / 8 + 1 / 16
    levels = [math.sin(2 * math.pi * (theta - k / 8)) for k in range(8)]
    assert fit.latched_state(levels) == state


@pytest.mark.parametrize("levels", [None, [0.7] * 7, [0.7, 0.0, 0.7, 0.0, 0.0, 0.7, 0.0, 0.7],
                                    [0.7, 0.7, 0.7, np.nan, 0.0, 0.0, 0.0, 0.0]])
def test_latched_state_refuses_missing_or_impossible_levels(levels):
    with pytest.raises(measure.MeasureError):
        fit.latched_state(levels)


def free_crossings(skew=0.0, t_end=10e-9):
    """Entry times of the eight states of a 4 GHz ring, state 5 entered skew late."""
    t = np.arange(0.0, t_end, 1e-12)
    wave = {}
    ring_phases(wave, "free", t / T_RING)
    phases = {k: wave["v(free_ph%d)" % k] for k in range(8)}
    crossings = fit.state_crossings(t, phases)
    crossings[5] = crossings[5] + skew
    return crossings, crossings[0]


@pytest.mark.parametrize("skew", [3e-12, -3e-12])
def test_entry_phases_are_the_eighths_with_a_late_state_late(skew):
    crossings, reach = free_crossings(skew)
    entry = fit.entry_phases(crossings, reach)
    expected = np.arange(8) / 8
    expected[5] += skew / T_RING
    np.testing.assert_allclose(entry, expected, atol=2e-4)


def test_entry_phases_fail_without_every_state():
    crossings, reach = free_crossings()
    with pytest.raises(measure.MeasureError):
        fit.entry_phases(crossings[:7], reach)
    crossings[2] = np.array([])
    with pytest.raises(measure.MeasureError, match="state 2"):
        fit.entry_phases(crossings, reach)
    with pytest.raises(measure.MeasureError):
        fit.state_crossings(np.arange(10.0), {k: np.zeros(10) for k in range(7)})


@pytest.mark.parametrize("past", [2e-12, 20e-12, -1e-12])
def test_stop_position_is_the_time_since_the_entry(past):
    free = np.arange(0.1e-9, 10e-9, T_RING)
    entry = 3 / 8
    stop = free[10] + entry * T_RING + past
    assert fit.stop_position(free, stop, entry) == pytest.approx(past, abs=1e-15)


def test_stop_position_outside_the_free_ring_fails():
    free = np.arange(0.1e-9, 10e-9, T_RING)
    with pytest.raises(measure.MeasureError):
        fit.stop_position(free, 12e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        fit.stop_position(None, 2e-9, 0.0)


def standby_edges(restart, release=1.5e-9, entry=3 / 8, t_end=12e-9, rate=0.0):
    free = np.arange(0.1e-9, t_end, T_RING)
    theta = lambda t: entry + (t - release) * (1 + rate) / T_RING - restart / T_RING
    first = math.ceil(theta(release))
    grid = np.linspace(release, t_end, 200001)
    edges = np.interp(np.arange(first, int(theta(t_end))), theta(grid), grid)
    return free, edges


@pytest.mark.parametrize("restart", [6e-12, -9e-12])
def test_restart_error_known_shift_and_sign(restart):
    free, edges = standby_edges(restart)
    error, rate = fit.restart_error(free, edges, 1.5e-9, 3 / 8, 9.5e-9)
    assert error == pytest.approx(restart, abs=0.02e-12)
    assert abs(rate) < 1e-6


def test_restart_error_of_a_fast_ring_and_its_rate():
    free, edges = standby_edges(6e-12, rate=800e-6)
    error, rate = fit.restart_error(free, edges, 1.5e-9, 3 / 8, 9.5e-9)
    assert rate == pytest.approx(800e-6, rel=0.01)
    assert error == pytest.approx(6e-12 - 800e-6 * (edges[-1] - 1.5e-9), abs=0.05e-12)


def test_restart_error_of_a_slow_ring_grows_late():
    free, edges = standby_edges(-3e-12, rate=-600e-6)
    error, rate = fit.restart_error(free, edges, 1.5e-9, 3 / 8, 9.5e-9)
    assert rate == pytest.approx(-600e-6, rel=0.01)
    assert error == pytest.approx(-3e-12 + 600e-6 * (edges[-1] - 1.5e-9), abs=0.05e-12)


def test_restart_error_fails_on_a_ring_that_ran_early_or_missed_an_edge():
    free, edges = standby_edges(6e-12)
    with pytest.raises(measure.MeasureError, match="before its release"):
        fit.restart_error(free, np.concatenate(([1.0e-9], edges)), 1.5e-9, 3 / 8, 9.5e-9)
    with pytest.raises(measure.MeasureError, match="misses"):
        fit.restart_error(free, np.delete(edges, -3), 1.5e-9, 3 / 8, 9.5e-9)
    with pytest.raises(measure.MeasureError):
        fit.restart_error(free, edges[edges < 9.6e-9], 1.5e-9, 3 / 8, 9.5e-9)
    with pytest.raises(measure.MeasureError):
        fit.restart_error(free, None, 1.5e-9, 3 / 8, 9.5e-9)
