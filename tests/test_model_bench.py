"""Figures of the model bench from a fit."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_bench  # noqa: E402


def test_fit_figures_units_and_a_missing_droop():
    data = {"band_4g": 9, "vctrl_4g": 0.27, "kvco_4g": -1.8e9,
            "tuning": {"worst_error_pct": 0.9}, "lock_delay_s": 42e-12, "wake_error_s": 31e-12,
            "bias": {"ibgm_a": 6.0e-6}, "detector": {"qsat_c": 0.8e-15, "tau_p_s": 43e-12},
            "kpd_vout": {4: [[0.30, 0.6e-6]], 1: [[0.15, None]]}, "kpd": {4: 0.6e-6},
            "kpd_wide": {4: 0.5e-6}}
    figures = model_bench.fit_figures(data)
    assert figures["kvco_4g_ghz_per_v"] == pytest.approx(-1.8)
    assert figures["kpd_check_ratio"] == pytest.approx(1.2)
    assert figures["wake_error_ps"] == pytest.approx(31)
    assert figures["kpd_ua_code4_300mv"] == pytest.approx(0.6)
    # an unmeasured gain prints nothing, and so does a missing droop
    assert "kpd_ua_code1_150mv" not in figures
    assert "droop_mv_per_100us" not in figures
    data["droop_v_per_s"] = -2.0
    assert model_bench.fit_figures(data)["droop_mv_per_100us"] == pytest.approx(-0.2)


@pytest.mark.parametrize("vtune_v, rate_ppm", [(-0.5e-3, 450.0), (0.25e-3, -225.0)])
def test_wake_figures_give_the_rate_of_the_vtune_step(vtune_v, rate_ppm):
    # Kvco is negative, so vtune left low runs the ring fast
    data = {"band_4g": 9, "vctrl_4g": 0.27, "kvco_4g": -3.6e9,
            "tuning": {"worst_error_pct": 0.9}, "lock_delay_s": 42e-12, "wake_error_s": 31e-12,
            "bias": {"ibgm_a": 6.0e-6}, "detector": {"qsat_c": 0.8e-15, "tau_p_s": 43e-12},
            "kpd_vout": {4: [[0.30, 0.6e-6]]}, "kpd": {4: 0.6e-6}, "kpd_wide": {4: 0.5e-6},
            "wake_vtune_v": vtune_v,
            "wake": {"restart_s": 13e-12, "rate": 400e-6,
                     "short_error_s": [4e-12, -7e-12], "standby_vbank_v": 0.329}}
    figures = model_bench.fit_figures(data)
    assert figures["wake_vtune_rate_ppm"] == pytest.approx(rate_ppm)
    assert figures["wake_vtune_mv"] == pytest.approx(vtune_v * 1e3)
    assert figures["wake_rate_ppm"] == pytest.approx(400)
    assert figures["wake_restart_ps"] == pytest.approx(13)
    assert figures["wake_short_error_ps"] == pytest.approx(-7)


def test_fit_figures_fail_without_the_check_of_code_4():
    data = {"band_4g": 9, "vctrl_4g": 0.27, "kvco_4g": -1.8e9,
            "tuning": {"worst_error_pct": 0.9}, "lock_delay_s": 42e-12, "wake_error_s": 31e-12,
            "bias": {"ibgm_a": 6.0e-6}, "detector": {"qsat_c": 0.8e-15, "tau_p_s": 43e-12},
            "kpd_vout": {3: [[0.30, 0.45e-6]]}, "kpd": {3: 0.45e-6}, "kpd_wide": {4: 0.5e-6}}
    with pytest.raises(model_bench.fit.FitError, match="gain block"):
        model_bench.fit_figures(data)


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
