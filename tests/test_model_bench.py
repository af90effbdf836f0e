"""Figures of the model bench from a fit and its loop rows."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_bench  # noqa: E402


def row(n, code, bandwidth_mhz, peaking_db, band=5, kvco=-2e9):
    return {"n": n, "band": band, "vctrl": 0.28, "kvco": kvco, "chord": -1.8e9, "count": 13.4,
            "code": code, "kpd": 0.5e-6, "bandwidth_hz": bandwidth_mhz * 1e6,
            "peaking_db": peaking_db}


@pytest.mark.parametrize("flip", [False, True])
def test_row_figures_take_each_n_extremes_in_either_order(flip):
    rows = [row(12, 3, 14.0, 0.6), row(12, 4, 17.5, 0.4), row(16, 4, 9.0, 0.9)]
    if flip:
        rows = rows[::-1]
    figures = model_bench.row_figures({"rows": rows, "bw_min_mhz": 9.0, "bw_max_mhz": 17.5,
                                       "peaking_db": 0.9})
    assert figures["bw_low_mhz_n12"] == pytest.approx(14.0)
    assert figures["bw_high_mhz_n12"] == pytest.approx(17.5)
    assert figures["peaking_db_n12"] == pytest.approx(0.6)
    assert (figures["gm_low_n12"], figures["gm_high_n12"]) == (3, 4)
    assert figures["bw_low_mhz_n16"] == figures["bw_high_mhz_n16"] == pytest.approx(9.0)
    assert figures["kvco_ghz_per_v_n16"] == pytest.approx(-2.0)
    assert figures["chord_ghz_per_v_n16"] == pytest.approx(-1.8)
    assert (figures["band_n16"], figures["vctrl_v_n16"], figures["count_n16"]) == (5, 0.28, 13.4)


@pytest.mark.parametrize("flip", [False, True])
def test_row_figures_name_a_second_band(flip):
    rows = [row(15, 4, 6.1, 1.2, band=3, kvco=-1.0e9), row(15, 4, 9.5, 0.8, band=4, kvco=-2.5e9)]
    if flip:
        rows = rows[::-1]
    figures = model_bench.row_figures({"rows": rows, "bw_min_mhz": 6.1, "bw_max_mhz": 9.5,
                                       "peaking_db": 1.2})
    first, second = (4, 3) if flip else (3, 4)
    assert (figures["band_n15"], figures["second_band_n15"]) == (first, second)
    assert figures["kvco_ghz_per_v_n15"] == pytest.approx(-1.0 if first == 3 else -2.5)
    assert figures["bw_low_mhz_n15"] == pytest.approx(6.1)
    assert figures["bw_high_mhz_n15"] == pytest.approx(9.5)
    assert figures["peaking_db_n15"] == pytest.approx(1.2)


def test_row_figures_fail_on_a_row_without_its_band():
    broken = row(16, 4, 9.0, 0.9)
    del broken["band"]
    with pytest.raises(KeyError):
        model_bench.row_figures({"rows": [broken], "bw_min_mhz": 9.0, "bw_max_mhz": 9.0,
                                 "peaking_db": 0.9})


def test_fit_figures_units_and_a_missing_droop():
    data = {"band_4g": 9, "vctrl_4g": 0.27, "kvco_4g": -1.8e9,
            "tuning": {"worst_error_pct": 0.9}, "lock_delay_s": 42e-12, "wake_error_s": 31e-12,
            "bias": {"ibgm_a": 6.0e-6}, "detector": {"qsat_c": 0.8e-15, "tau_p_s": 43e-12},
            "kpd_vout": {4: [[0.30, 0.6e-6]], 1: [[0.15, None]]}}
    figures = model_bench.fit_figures(data)
    assert figures["kvco_4g_ghz_per_v"] == pytest.approx(-1.8)
    assert figures["wake_error_ps"] == pytest.approx(31)
    assert figures["kpd_ua_code4_300mv"] == pytest.approx(0.6)
    # an unmeasured gain prints nothing, and so does a missing droop
    assert "kpd_ua_code1_150mv" not in figures
    assert "droop_mv_per_100us" not in figures
    data["droop_v_per_s"] = -2.0
    assert model_bench.fit_figures(data)["droop_mv_per_100us"] == pytest.approx(-0.2)


def test_jitter_budget_reports_a_fit_it_cannot_use(tmp_path):
    class Corner:
        name = "tt"
        folder = tmp_path

    reasons = model_bench.jitter_budget(Corner(), {"corner": "tt"})
    assert len(reasons) == 1
    assert reasons[0].startswith("jitter estimate failed")
    assert not (tmp_path / "budget_spectra.json").exists()


def behavioural_with(monkeypatch, errors):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    import behavioural

    def report(fit, runs, folder):
        error = errors.get(runs[0])
        if error is not None:
            raise error
    monkeypatch.setattr(behavioural, "report", report)


def test_a_loop_that_never_reaches_standby_leaves_the_fit_standing(monkeypatch, tmp_path, capsys):
    class Corner:
        folder = tmp_path

    behavioural_with(monkeypatch, {
        "relock": behavioural_error("LoopOutcome", "relock: the logic never entered standby")})
    assert model_bench.behavioural_runs(Corner(), {"corner": "tt"}) == []
    assert "never entered standby; its figures are not printed" in capsys.readouterr().err


def test_a_broken_model_run_still_fails_the_bench(monkeypatch, tmp_path):
    class Corner:
        folder = tmp_path

    behavioural_with(monkeypatch, {"cold": behavioural_error("ModelError", "openvaf failed")})
    reasons = model_bench.behavioural_runs(Corner(), {"corner": "tt"})
    assert reasons == ["behavioural cold run failed: openvaf failed"]


def behavioural_error(kind, text):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    import behavioural
    return getattr(behavioural, kind)(text)
