import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parents[1] / "model"
sys.path.insert(0, str(MODEL))
import loop  # noqa: E402
from loop import Filter, LoopError  # noqa: E402

KPD = 0.5e-6
KVCO = -2e9


# plain type-2 loop: C2, R3 and the sampling delay removed

def second_order(kpd, filt):
    """Natural frequency (rad/s) and damping of the loop without C2, R3 C3 or delay."""
    gain = kpd * 2 * np.pi * abs(KVCO) / filt.c1
    natural = math.sqrt(gain)
    return natural, filt.tau_zero * natural / 2


PLAIN = Filter(c2=0.0, r3=0.0, c3=0.0)


@pytest.mark.parametrize("kpd", [KPD, 2 * KPD])
def test_second_order_matches_hand_formulas(kpd):
    natural, zeta = second_order(kpd, PLAIN)
    root = 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)
    crossover = natural * math.sqrt(root) / (2 * np.pi)
    spread = 1 + 2 * zeta ** 2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * np.pi)
    margin = math.degrees(math.atan(2 * zeta * math.sqrt(root)))
    # peak of |T| at (w / wn)^2 = (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2)
    u = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = 10 * math.log10((1 + 4 * zeta ** 2 * u) / ((1 - u) ** 2 + 4 * zeta ** 2 * u))

    metrics = loop.closed_loop_metrics(kpd, KVCO, PLAIN, tref=0.0)
    assert metrics["crossover_hz"] == pytest.approx(crossover, rel=1e-6)
    assert metrics["bandwidth_hz"] == pytest.approx(bandwidth, rel=1e-6)
    assert metrics["phase_margin_deg"] == pytest.approx(margin, abs=1e-6)
    assert metrics["peaking_db"] == pytest.approx(peak, abs=1e-6)


def test_doubling_kpd_moves_second_order_crossover():
    # well above the zero |G| falls as 1/f, so the crossover nearly doubles
    low = loop.closed_loop_metrics(KPD, KVCO, PLAIN, tref=0.0)["crossover_hz"]
    high = loop.closed_loop_metrics(2 * KPD, KVCO, PLAIN, tref=0.0)["crossover_hz"]
    natural, zeta = second_order(KPD, PLAIN)
    natural2, zeta2 = second_order(2 * KPD, PLAIN)
    expected = (natural2 * math.sqrt(2 * zeta2 ** 2 + math.sqrt(4 * zeta2 ** 4 + 1))
                / (natural * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))))
    assert high / low == pytest.approx(expected, rel=1e-6)
    assert 1.8 < high / low < 2.0


def test_second_order_poles():
    gain = KPD * 2 * np.pi * abs(KVCO) / PLAIN.c1
    expected = np.roots([1, gain * PLAIN.tau_zero, gain]) / (2 * np.pi)
    poles = loop.closed_loop_poles(KPD, KVCO, PLAIN, tref=0.0)
    np.testing.assert_allclose(np.sort_complex(poles), np.sort_complex(expected), rtol=1e-6)


# third-order loop and phase-margin relations

THIRD = Filter(r3=0.0, c3=0.0)


def test_third_order_margin_relation():
    metrics = loop.closed_loop_metrics(KPD, KVCO, THIRD, tref=0.0)
    w = 2 * np.pi * metrics["crossover_hz"]
    tau_pole = THIRD.r1 * THIRD.c1 * THIRD.c2 / (THIRD.c1 + THIRD.c2)
    expected = math.degrees(math.atan(w * THIRD.tau_zero) - math.atan(w * tau_pole))
    assert metrics["phase_margin_deg"] == pytest.approx(expected, abs=1e-6)


def test_third_order_best_margin_at_geometric_mean():
    b = 1 + THIRD.c1 / THIRD.c2
    zero = 1 / THIRD.tau_zero
    # |G| = 1 at sqrt(wz wp) when K = wz^2 sqrt(b)
    kpd = zero ** 2 * math.sqrt(b) * (THIRD.c1 + THIRD.c2) / (2 * np.pi * abs(KVCO))
    best = loop.closed_loop_metrics(kpd, KVCO, THIRD, tref=0.0)
    assert best["crossover_hz"] == pytest.approx(zero * math.sqrt(b) / (2 * np.pi), rel=1e-6)
    assert best["phase_margin_deg"] == pytest.approx(
        math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b))), abs=1e-6)
    # without the delay the margin is symmetric about the best gain on a log scale
    for factor in (1.25, 2.0):
        above = loop.closed_loop_metrics(factor * kpd, KVCO, THIRD, tref=0.0)
        below = loop.closed_loop_metrics(kpd / factor, KVCO, THIRD, tref=0.0)
        assert above["phase_margin_deg"] == pytest.approx(below["phase_margin_deg"], abs=1e-6)
        assert above["phase_margin_deg"] < best["phase_margin_deg"] - 0.3


def test_sampling_delay_costs_half_a_reference_period():
    plain = loop.closed_loop_metrics(KPD, KVCO, THIRD, tref=0.0)
    delayed = loop.closed_loop_metrics(KPD, KVCO, THIRD, tref=4e-9)
    assert delayed["crossover_hz"] == pytest.approx(plain["crossover_hz"], rel=1e-9)
    lag = 360 * plain["crossover_hz"] * 2e-9
    assert plain["phase_margin_deg"] - delayed["phase_margin_deg"] == pytest.approx(lag, abs=1e-6)


def test_margin_agrees_with_complex_gain():
    metrics = loop.closed_loop_metrics(KPD, KVCO)
    gain = loop.open_loop(metrics["crossover_hz"], KPD, KVCO)
    assert abs(gain) == pytest.approx(1, rel=1e-9)
    expected = 180 + math.degrees(np.angle(gain))
    assert metrics["phase_margin_deg"] == pytest.approx(expected, abs=1e-6)


# the plan's loop

def test_plan_nominal():
    metrics = loop.closed_loop_metrics(KPD, KVCO)
    assert metrics["crossover_hz"] == pytest.approx(4.87e6, rel=0.01)
    assert metrics["bandwidth_hz"] == pytest.approx(7.30e6, rel=0.01)
    assert 0.5 < metrics["peaking_db"] < 2
    assert metrics["phase_margin_deg"] == pytest.approx(68.0, abs=0.3)
    # the -3 dB bandwidth is well above the crossover
    assert metrics["bandwidth_hz"] > 1.3 * metrics["crossover_hz"]


def test_plan_gain_window_ends():
    low = loop.closed_loop_metrics(0.7 * KPD, KVCO, Filter().scaled(0.8, 0.8))
    high = loop.closed_loop_metrics(2.0 * KPD, KVCO, Filter().scaled(1.2, 1.2))
    assert low["bandwidth_hz"] == pytest.approx(4.16e6, rel=0.01)
    assert low["peaking_db"] == pytest.approx(1.99, abs=0.02)
    assert high["bandwidth_hz"] == pytest.approx(19.3e6, rel=0.01)
    assert high["peaking_db"] == pytest.approx(1.48, abs=0.02)


def test_larger_c2_lowers_margin():
    nominal = loop.closed_loop_metrics(KPD, KVCO)
    larger = loop.closed_loop_metrics(KPD, KVCO, Filter(c2=1.8e-12))
    assert larger["phase_margin_deg"] < nominal["phase_margin_deg"] - 5
    assert larger["peaking_db"] > nominal["peaking_db"]


def test_kvco_sign_and_magnitude():
    nominal = loop.closed_loop_metrics(KPD, KVCO)
    double = loop.closed_loop_metrics(KPD, 2 * KVCO)
    assert double["crossover_hz"] > 1.6 * nominal["crossover_hz"]
    with pytest.raises(LoopError):
        loop.closed_loop_metrics(KPD, -KVCO)


def test_long_delay_is_unstable():
    # 30 ns of delay takes about 53 degrees at 4.9 MHz, 100 ns takes all of it
    stable = loop.closed_loop_metrics(KPD, KVCO, tref=60e-9)
    assert 5 < stable["phase_margin_deg"] < 25
    assert np.all(loop.closed_loop_poles(KPD, KVCO, tref=60e-9).real < 0)
    assert np.any(loop.closed_loop_poles(KPD, KVCO, tref=200e-9).real > 0)
    with pytest.raises(LoopError):
        loop.closed_loop_metrics(KPD, KVCO, tref=200e-9)


# the loaded ladder

def nodal(filt, s):
    """vctrl / iin from the node equations of iin and vctrl, R1 + C1 taken as one branch."""
    branch = s * filt.c1 / (1 + s * filt.r1 * filt.c1)
    g3 = 1 / filt.r3
    matrix = np.array([[s * filt.c2 + branch + g3, -g3],
                       [-g3, g3 + s * filt.c3]])
    return np.linalg.solve(matrix, np.array([1.0, 0.0]))[1]


class Unloaded(Filter):
    """The product form that leaves out the R3 C3 load on iin."""

    def polynomials(self):
        c12 = self.c1 + self.c2
        tau_pole = self.r1 * self.c1 * self.c2 / c12
        denominator = np.polymul(np.polymul([c12, 0.0], [tau_pole, 1.0]),
                                 [self.r3 * self.c3, 1.0])
        return np.array([self.r1 * self.c1, 1.0]), denominator


ONES = Filter(r1=1.0, c1=1.0, c2=1.0, r3=1.0, c3=1.0)
SPLIT = Filter(r1=1.0, c1=1.0, c2=1.0, r3=2.0, c3=1.0)


def at_omega(w):
    return np.asarray(w, dtype=float) / (2 * np.pi)


def test_ladder_by_hand():
    # Z = (1 + s R1 C1) / (s [(C1 + C2 + C3) + s (R1 C1 (C2 + C3) + R3 C3 (C1 + C2))
    #                          + s^2 R1 R3 C1 C2 C3])
    # With every part at 1 the zero cancels a pole: Z = 1 / (s (s + 3)).
    for w, expected in ((1.0, -0.1 - 0.3j), (2.0, (-1 - 1.5j) / 13), (3.0, (-1 - 1j) / 18)):
        assert complex(ONES.transimpedance(at_omega(w))) == pytest.approx(expected, rel=1e-12)

    # R3 = 2: Z(j) = (1 + j) / (j (3 - 2 + 6j)) = (-5 - 7j) / 37, and with R1 and R3
    # swapped (1 + 2j) / (-6 + j) = (-4 - 13j) / 37
    assert complex(SPLIT.transimpedance(at_omega(1.0))) == pytest.approx((-5 - 7j) / 37,
                                                                          rel=1e-12)
    swapped = Filter(r1=2.0, c1=1.0, c2=1.0, r3=1.0, c3=1.0)
    assert complex(swapped.transimpedance(at_omega(1.0))) == pytest.approx((-4 - 13j) / 37,
                                                                            rel=1e-12)

    # without the load the same parts give 1 / (s (s + 2)), -0.2 - 0.4j at s = j
    assert complex(Unloaded(**vars(ONES)).transimpedance(at_omega(1.0))) == pytest.approx(
        -0.2 - 0.4j, rel=1e-12)


@pytest.mark.parametrize("filt", [Filter(), Filter().scaled(1.2, 1.2), SPLIT,
                                  Filter(r1=4e3, c1=30e-12, c2=2e-12, r3=9e3, c3=0.6e-12)])
def test_ladder_matches_nodal_solve(filt):
    for f in (1e3, 1e5, 1e6, 5e6, 2e7, 1e8, 1e9):
        s = 2j * np.pi * f
        assert complex(filt.transimpedance(f)) == pytest.approx(nodal(filt, s), rel=1e-9)


def test_ladder_solve_sees_swapped_resistors():
    filt = Filter(r1=4e3, c1=30e-12, c2=2e-12, r3=9e3, c3=0.6e-12)
    swapped = replace(filt, r1=filt.r3, r3=filt.r1)
    f = 2e7
    error = abs(swapped.transimpedance(f) / nodal(filt, 2j * np.pi * f) - 1)
    assert error > 0.1


def test_filter_phase_is_that_of_the_ladder():
    f = np.logspace(0, 11, 221)
    for filt in (Filter(), Filter().scaled(1.2, 1.2), SPLIT):
        expected = np.degrees(np.unwrap(np.angle(filt.transimpedance(f))))
        np.testing.assert_allclose(filt.phase_deg(f), expected, atol=1e-9)
    # 1 / (s (s + 3)) at s = 3j
    assert float(ONES.phase_deg(at_omega(3.0))) == pytest.approx(-135.0, abs=1e-12)


def test_loop_phase_is_that_of_the_complex_gain():
    f = np.logspace(3, 9, 121)
    for filt in (Filter(), Filter().scaled(1.2, 1.2)):
        gain = loop.open_loop(f, 2 * KPD, KVCO, filt)
        expected = np.degrees(np.unwrap(np.angle(gain)))
        np.testing.assert_allclose(loop._phase_deg(f, filt, loop.TREF), expected, atol=1e-9)


def test_small_c3_reduces_to_unloaded_form():
    f = np.logspace(3, 10, 29)
    for c3 in (0.0, 1e-20):
        filt = Filter(c3=c3)
        np.testing.assert_allclose(filt.transimpedance(f),
                                   Unloaded(**vars(filt)).transimpedance(f), rtol=1e-6)
    third = Filter(c3=0.0)
    tau_pole = third.r1 * third.c1 * third.c2 / (third.c1 + third.c2)
    s = 2j * np.pi * f
    expected = (1 + s * third.tau_zero) / (s * (third.c1 + third.c2) * (1 + s * tau_pole))
    np.testing.assert_allclose(third.transimpedance(f), expected, rtol=1e-12)


def test_poles_are_roots_of_the_ladder_loop():
    filt = Filter().scaled(1.2, 1.2)
    gain = 2 * KPD * 2 * np.pi * abs(KVCO)
    poles = loop.closed_loop_poles(2 * KPD, KVCO, filt, tref=0.0)
    assert poles.size == 4
    for pole in poles:
        s = 2 * np.pi * pole
        assert abs(1 + gain * nodal(filt, s) / s) < 1e-6

    # every part at 1 and K = 2: (s + 1) (s^2 (s + 3) + 2) = 0, the cancelled pair kept
    kpd = 2 / (2 * np.pi * abs(KVCO))
    expected = np.roots(np.polymul([1, 1], [1, 3, 0, 2])) / (2 * np.pi)
    poles = loop.closed_loop_poles(kpd, KVCO, ONES, tref=0.0, scale_hz=1 / (2 * np.pi))
    np.testing.assert_allclose(np.sort_complex(poles), np.sort_complex(expected), rtol=1e-9)


def test_load_raises_peaking_at_high_gain():
    # twice the nominal gain with R and C 20 % high, the top of the loop's gain window
    filt = Filter().scaled(1.2, 1.2)
    loaded = loop.closed_loop_metrics(2 * KPD, KVCO, filt)
    unloaded = loop.closed_loop_metrics(2 * KPD, KVCO, Unloaded(**vars(filt)))
    assert loaded["peaking_db"] == pytest.approx(1.48, abs=0.02)
    assert unloaded["peaking_db"] == pytest.approx(1.13, abs=0.02)
    assert loaded["phase_margin_deg"] < unloaded["phase_margin_deg"] - 2


# N scaling

def test_kpd_scales_inversely_with_n():
    assert loop.kpd_at(KPD, 12) == pytest.approx(KPD * 16 / 12, rel=1e-12, abs=0)
    assert loop.kpd_at(KPD, 18) == pytest.approx(KPD * 16 / 18, rel=1e-12, abs=0)
    assert loop.kpd_at(KPD, 16, n_measured=12) == pytest.approx(KPD * 12 / 16, rel=1e-12, abs=0)


def test_sweep_bandwidth_falls_with_n():
    results = loop.sweep(KPD, KVCO)
    assert list(results) == [12, 16, 18]
    bandwidths = [results[n]["bandwidth_hz"] for n in (12, 16, 18)]
    assert bandwidths[0] > bandwidths[1] > bandwidths[2]
    assert results[16] == loop.closed_loop_metrics(KPD, KVCO)


@pytest.mark.parametrize("n", [11, 19, 12.5, None, True])
def test_n_out_of_range(n):
    with pytest.raises(LoopError):
        loop.kpd_at(KPD, n)


@pytest.mark.parametrize("kpd, kvco", [(0.0, KVCO), (-KPD, KVCO), (KPD, 0.0), (KPD, 2e9),
                                       (math.nan, KVCO), (None, KVCO)])
def test_bad_gains(kpd, kvco):
    with pytest.raises(LoopError):
        loop.open_loop(1e6, kpd, kvco)


@pytest.mark.parametrize("fields", [{"r1": -5e3}, {"c1": 0.0}, {"c2": math.nan}, {"r3": "5k"}])
def test_bad_filter(fields):
    with pytest.raises(LoopError):
        Filter(**fields)


def test_filter_scale():
    scaled = Filter().scaled(1.2, 0.8)
    assert (scaled.r1, scaled.r3) == pytest.approx((6e3, 6e3), rel=1e-12)
    assert (scaled.c1, scaled.c2, scaled.c3) == pytest.approx((36e-12, 0.72e-12, 0.12e-12),
                                                              rel=1e-12, abs=0)
    with pytest.raises(LoopError):
        Filter().scaled(0.0, 1.0)


# command line

def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def run_main(argv, capsys):
    code = loop.main(argv)
    return code, figures(capsys.readouterr().out)


def test_cli_figures(capsys):
    code, values = run_main(["--kpd", "0.5e-6", "--kvco", "-2e9"], capsys)
    assert code == 0
    assert values["crossover_mhz_n16"] == pytest.approx(4.87, rel=0.01)
    assert values["bandwidth_mhz_n16"] == pytest.approx(7.30, rel=0.01)
    assert values["bw_min_mhz"] == values["bandwidth_mhz_n18"]
    assert values["bw_max_mhz"] == values["bandwidth_mhz_n12"]
    assert values["peaking_db"] == max(values["peaking_db_n%d" % n] for n in (12, 16, 18))


def test_cli_scales_and_n(capsys):
    code, values = run_main(["--kpd", "0.5e-6", "--kvco=-2e9", "--n", "18", "12",
                             "--rscale", "0.8", "--cscale", "0.8"], capsys)
    assert code == 0
    assert sorted(values) == sorted(["crossover_mhz_n12", "bandwidth_mhz_n12", "peaking_db_n12",
                                     "phase_margin_deg_n12", "crossover_mhz_n18",
                                     "bandwidth_mhz_n18", "peaking_db_n18",
                                     "phase_margin_deg_n18", "bw_min_mhz", "bw_max_mhz",
                                     "peaking_db"])
    expected = loop.closed_loop_metrics(KPD * 16 / 18, KVCO, Filter().scaled(0.8, 0.8))
    assert values["bandwidth_mhz_n18"] == pytest.approx(expected["bandwidth_hz"] / 1e6, rel=1e-5)


def test_cli_from_file(tmp_path, capsys):
    path = tmp_path / "gains.json"
    path.write_text(json.dumps({"kpd_a_per_rad": 0.5e-6, "kvco_hz_per_v": -2e9, "n_measured": 12}))
    code, values = run_main(["--from", str(path), "--n", "16"], capsys)
    assert code == 0
    expected = loop.closed_loop_metrics(KPD * 12 / 16, KVCO)
    assert values["bandwidth_mhz_n16"] == pytest.approx(expected["bandwidth_hz"] / 1e6, rel=1e-5)


@pytest.mark.parametrize("argv", [
    ["--kpd", "0", "--kvco", "-2e9"],
    ["--kpd", "-5e-7", "--kvco", "-2e9"],
    ["--kpd", "5e-7", "--kvco", "2e9"],
    ["--kpd", "5e-7"],
    ["--kpd", "5e-7", "--kvco", "-2e9", "--n", "11"],
    ["--kpd", "5e-7", "--kvco", "-2e9", "--n", "19"],
    ["--kpd", "5e-7", "--kvco", "-2e9", "--rscale", "0"],
    ["--from", "/nonexistent/gains.json"],
    [],
])
def test_cli_rejects(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        loop.main(argv)
    assert stop.value.code != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


@pytest.mark.parametrize("content", [
    "not json",
    "[1, 2]",
    json.dumps({"kpd_a_per_rad": 0.5e-6, "kvco_hz_per_v": -2e9}),
    json.dumps({"kpd_a_per_rad": "0.5u", "kvco_hz_per_v": -2e9, "n_measured": 16}),
    json.dumps({"kpd_a_per_rad": 0.5e-6, "kvco_hz_per_v": -2e9, "n_measured": 20}),
])
def test_cli_rejects_bad_file(tmp_path, capsys, content):
    path = tmp_path / "gains.json"
    path.write_text(content)
    with pytest.raises(SystemExit) as stop:
        loop.main(["--from", str(path)])
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""


def test_script_runs_as_command():
    result = subprocess.run([sys.executable, str(MODEL / "loop.py"), "--kpd", "0.5e-6",
                             "--kvco", "-2e9", "--n", "16"],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["bandwidth_mhz_n16"] == pytest.approx(7.30, rel=0.01)
    bad = subprocess.run([sys.executable, str(MODEL / "loop.py"), "--kpd", "0.5e-6",
                          "--kvco", "-2e9", "--n", "20"],
                         capture_output=True, text=True, check=False)
    assert bad.returncode != 0 and "12 to 18" in bad.stderr
