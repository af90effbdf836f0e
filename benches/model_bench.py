"""Model bench: block measurements, the fit, the behavioural runs and the jitter estimate."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import jitter  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def fit_figures(data):
    figures = {"band_4g": data["band_4g"], "vctrl_4g_v": data["vctrl_4g"],
               "kvco_4g_ghz_per_v": data["kvco_4g"] * 1e-9,
               "tuning_error_pct": data["tuning"]["worst_error_pct"],
               "lock_delay_ps": data["lock_delay_s"] * 1e12,
               "wake_error_ps": data["wake_error_s"] * 1e12,
               "ibgm_ua": data["bias"]["ibgm_a"] * 1e6,
               "qsat_fc": data["detector"]["qsat_c"] * 1e15,
               "tau_p_ps": data["detector"]["tau_p_s"] * 1e12}
    for code, points in data["kpd_vout"].items():
        for v_out, kpd in points:
            if kpd is not None:
                figures["kpd_ua_code%d_%dmv" % (int(code), round(v_out * 1e3))] = kpd * 1e6
    figures.update(fit.kpd_figures(data))
    wake = data.get("wake", {})
    if "restart_s" in wake:
        figures.update({"wake_restart_ps": wake["restart_s"] * 1e12,
                        "wake_rate_ppm": wake["rate"] * 1e6,
                        "wake_short_error_ps": fit.worst(wake["short_error_s"]) * 1e12,
                        "wake_standby_vbank_v": wake["standby_vbank_v"]})
    if "wake_vtune_v" in data:
        figures["wake_vtune_mv"] = data["wake_vtune_v"] * 1e3

        # the rate that the model's step on vtune gives, beside the transistor ring's own
        if "kvco_4g" in data:
            figures["wake_vtune_rate_ppm"] = data["kvco_4g"] * data["wake_vtune_v"] / fit.F_4G * 1e6
    if "helper" in data:
        figures["helper_up_sign"] = data["helper"]["up_sign"]
    if "droop_v_per_s" in data:
        figures["droop_mv_per_100us"] = data["droop_v_per_s"] * 1e3 * 100e-6
    return figures


def behavioural_runs(corner, data):
    """Cold start and relock of the behavioural loop, each printing its own figures.

    Returns the reasons of the runs that failed.
    """
    sys.path.insert(0, str(ROOT / "model"))
    try:
        import behavioural
    except ImportError as err:
        return ["no behavioural loop (%s): relock and cold start were not run" % err]
    plain = json.loads(json.dumps(data))
    failed = []
    for run in ("cold", "relock"):
        try:
            behavioural.report(plain, [run], corner.folder / "model")
        except behavioural.LoopOutcome as err:
            # a loop that would not lock is a result, so the fit's figures stand and the run's
            # own figures are left unprinted, which fails their rows
            print("model bench: behavioural %s run: %s; its figures are not printed" % (run, err),
                  file=sys.stderr)
        except (behavioural.ModelError, behavioural.tuning.TuningError, measure.MeasureError,
                spice.SimError) as err:
            failed.append("behavioural %s run failed: %s" % (run, err))
    return failed


def jitter_budget(corner, data):
    """The jitter estimate and the CPU that it took; returns the reasons it failed."""
    start = spice.cpu_seconds()
    try:
        figures, spectra = jitter.estimate(corner, data)
    except (jitter.JitterBenchError, jitter.budget.BudgetError, fit.FitError, measure.MeasureError,
            spice.SimError) as err:
        return ["jitter estimate failed: %s" % err]
    (corner.folder / "budget_spectra.json").write_text(json.dumps(spectra))
    jitter.report(figures, corner.name)
    spice.emit("budget_cpu_s", spice.cpu_seconds() - start)
    return []


def main():
    corner = spice.Corner()
    failures = []

    data = fit.measure(corner)
    fit.write(data, corner.folder / "fit.json")
    figures = fit_figures(data)
    try:
        fit.check(data)
    except fit.FitError as err:
        failures.append(str(err))

    for name, value in figures.items():
        spice.emit(name, value)
    for band, points in sorted(data["bands"].items()):
        print("band %2d  %s" % (band, "  ".join("%.3f V %.4f GHz" % (v, f * 1e-9)
                                                for v, f in points)), file=sys.stderr)

    if failures:
        failures.append("behavioural runs and jitter estimate not started: the fit is incomplete")
    else:
        failures += behavioural_runs(corner, data)
        failures += jitter_budget(corner, data)
    spice.emit("cpu_s", spice.cpu_seconds())

    if failures:
        for reason in failures:
            print("model bench: %s" % reason, file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, fit.FitError, ValueError) as err:
        print("model bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
