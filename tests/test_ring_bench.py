import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ring  # noqa: E402
import spice  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9

CALIBRATION = {0: {0.15: 100 * PS, 0.45: 120 * PS}, 31: {0.15: 410 * PS, 0.45: 430 * PS}}


# schedule estimates

def test_periods_of_band_0_follow_the_calibration():
    periods, fastest = ring.estimate_periods(CALIBRATION, 0)
    expected = ring.MARGIN * np.array([100, 110, 116, 120]) * PS
    np.testing.assert_allclose(periods, expected, rtol=1e-9)
    assert fastest == pytest.approx(100 * PS)


def test_periods_of_an_odd_band_come_in_falling_vctrl_order():
    periods, fastest = ring.estimate_periods(CALIBRATION, 31)
    expected = ring.MARGIN * np.array([430, 426, 420, 410]) * PS
    np.testing.assert_allclose(periods, expected, rtol=1e-9)
    assert fastest == pytest.approx(410 * PS)


def test_periods_are_interpolated_along_the_code():
    periods, fastest = ring.estimate_periods(CALIBRATION, 10)
    assert fastest == pytest.approx(200 * PS)
    assert periods[-1] == pytest.approx(ring.MARGIN * 220 * PS)


@pytest.mark.parametrize("calibration", [
    {0: CALIBRATION[0]},
    {0: CALIBRATION[0], 31: {0.15: 410 * PS}},
    {0: CALIBRATION[0], 31: {0.15: -410 * PS, 0.45: 430 * PS}},
    {0: CALIBRATION[0], 31: {0.15: np.nan, 0.45: 430 * PS}},
    None,
])
def test_periods_refuse_a_bad_calibration(calibration):
    with pytest.raises(MeasureError):
        ring.estimate_periods(calibration, 5)


def test_schedule_rows():
    rows = ring.schedule([(3, 0.15), (3, 0.25)], [100 * PS, 200 * PS])
    start = ring.START_PERIODS * 100 * PS
    first_end = start + ring.T_SETTLE + ring.WINDOW_PERIODS * 100 * PS
    expected = [(3, 0.15, start, start + ring.T_SETTLE, first_end),
                (3, 0.25, first_end, first_end + ring.T_SETTLE,
                 first_end + ring.T_SETTLE + ring.WINDOW_PERIODS * 200 * PS)]
    for row, want in zip(rows, expected):
        assert row[:2] == want[:2]
        np.testing.assert_allclose(row[2:], want[2:], rtol=1e-12)


def test_pwl_steps_at_each_start():
    pairs = ring.pwl_pairs([0.15, 0.25, 0.35], [0.5 * NS, 1 * NS, 2 * NS])
    edge = ring.T_EDGE
    expected = [(0.0, 0.15), (1 * NS, 0.15), (1 * NS + edge, 0.25), (2 * NS, 0.25), (2 * NS + edge, 0.35)]
    np.testing.assert_allclose(pairs, expected, rtol=1e-12)


def test_one_transient_runs_one_band():
    with pytest.raises(ValueError):
        ring.job([(3, 0.15), (4, 0.25)], [100 * PS, 100 * PS], 100 * PS)


# measurement windows

def test_window_keeps_the_edges_inside():
    edges = np.arange(10) * 100 * PS
    inside = ring.window_edges(edges, (0, 0.15, 0.0, 250 * PS, 550 * PS))
    np.testing.assert_allclose(inside, [300 * PS, 400 * PS, 500 * PS])


@pytest.mark.parametrize("t1", [450 * PS, 260 * PS])
def test_window_with_too_few_edges_fails(t1):
    edges = np.arange(10) * 100 * PS
    with pytest.raises(spice.SimError):
        ring.window_edges(edges, (0, 0.15, 0.0, 250 * PS, t1))


# tuning curves

def line(vctrl):
    return 5e9 - 2e9 * np.asarray(vctrl)


def test_vctrl_at_a_falling_curve():
    vctrl = np.array([0.15, 0.25, 0.35, 0.45])
    assert ring.vctrl_at(vctrl, line(vctrl), 4.5e9) == pytest.approx(0.25)
    assert ring.vctrl_at(vctrl[::-1], line(vctrl)[::-1], 4.3e9) == pytest.approx(0.35)


@pytest.mark.parametrize("freq, target", [
    (5e9 + 2e9 * np.array([0.15, 0.25, 0.35, 0.45]), 5.5e9),
    (line([0.15, 0.25, 0.35, 0.45]), 3.0e9),
    ([4.7e9, np.nan, 4.3e9, 4.1e9], 4.5e9),
    ([4.7e9, 4.5e9], 4.6e9),
])
def test_vctrl_at_refuses_bad_curves(freq, target):
    with pytest.raises(MeasureError):
        ring.vctrl_at([0.15, 0.25, 0.35, 0.45], freq, target)


def curve(offset):
    vctrl = np.array([0.15, 0.25, 0.35, 0.45])
    return vctrl, line(vctrl) + offset


def test_band_nearest_mid_vctrl_wins_in_either_order():
    # 4.0 GHz lies at vctrl 0.50 (outside the range), 0.20 and 0.32
    band, vctrl = ring.choose_band([curve(0.0), curve(-0.6e9), curve(-0.36e9)], 4.0e9)
    assert (band, vctrl) == (2, pytest.approx(0.32))
    band, vctrl = ring.choose_band([curve(-0.36e9), curve(-0.6e9), curve(0.0)], 4.0e9)
    assert (band, vctrl) == (0, pytest.approx(0.32))


def test_no_band_at_the_target_fails():
    with pytest.raises(MeasureError):
        ring.choose_band([curve(1e9), curve(0.8e9)], 4.0e9)


def test_merge_keeps_the_first_set_on_a_tie():
    vctrl, freq = ring.merge_points([0.25, 0.27], [1.0, 2.0], [0.15, 0.25, 0.35], [3.0, 4.0, 5.0])
    np.testing.assert_allclose(vctrl, [0.15, 0.25, 0.27, 0.35])
    np.testing.assert_allclose(freq, [3.0, 1.0, 2.0, 5.0])


def test_cubic_root_of_a_cubic_curve():
    vctrl = np.array([0.15, 0.25, 0.35, 0.45])
    freq = 5e9 - 2e9 * vctrl - 20e9 * (vctrl - 0.15) ** 3
    root = ring.cubic_root(vctrl, freq, 4.4e9)
    assert 5e9 - 2e9 * root - 20e9 * (root - 0.15) ** 3 == pytest.approx(4.4e9, rel=1e-9)
    assert root == pytest.approx(0.2787, abs=1e-4)


@pytest.mark.parametrize("vctrl, freq", [
    ([0.15, 0.25, 0.35], [4.7e9, 4.5e9, 4.3e9]),
    ([0.15, 0.25, 0.35, 0.45], [4.7e9, 4.5e9, 4.6e9, 4.1e9]),
    ([0.15, 0.25, 0.35, 0.45], [4.3e9, 4.5e9, 4.7e9, 4.9e9]),
])
def test_cubic_root_refuses_bad_curves(vctrl, freq):
    with pytest.raises(MeasureError):
        ring.cubic_root(vctrl, freq, 4.4e9)


# time-step retries

class Folder:
    def __init__(self, path):
        self.folder = path


@pytest.mark.parametrize("log, expected", [
    ("Reference value : 1e-10\ndoAnalyses: TRAN:  Timestep too small; time = 5e-10\n"
     "tran simulation(s) aborted\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 5e-10\n"
     "Error: unknown subckt: xsampler vdd vss ph0 ph4 sampler\n", False),
    ("Error: no such vector v(ph9)\n", False),
    ("Reference value : 1e-10\n", False),
])
def test_only_a_collapsed_step_counts_as_stalled(tmp_path, log, expected):
    (tmp_path / "deck.log").write_text(log)
    assert ring.stalled(Folder(tmp_path), "deck") is expected


def test_a_missing_log_is_not_stalled(tmp_path):
    assert ring.stalled(Folder(tmp_path), "deck") is False


def test_loads_place_every_loop_cell_or_their_input_gates():
    whole = "\n".join(ring.loop_loads(0.7, whole=True))
    for cell in ring.LOAD_CELLS:
        assert " %s\n" % cell in whole + "\n"
    light = "\n".join(ring.loop_loads(0.7, cells={"sampler": "sampler_d1"}))
    assert "sampler_d1" in light and "divider" not in light and "slipdet" not in light
    assert light.count("pmos_lvt") == len(ring.INPUT_GATES)
    # the divider's code is N = 18
    bits = [line for line in ring.loop_loads(0.7, whole=True) if line.startswith("rload_n")]
    assert ["high" in line.split()[1] for line in bits] == [False, True, False, False, True]


# step ceiling for the loaded decks

class NamedCorner:
    def __init__(self, name):
        self.name = name


def test_loaded_step_follows_the_corner():
    assert ring.loaded_max_step(NamedCorner("tt")) == ring.LOADED_MAX_STEP["tt"]
    assert ring.loaded_max_step(NamedCorner("ff")) < ring.loaded_max_step(NamedCorner("tt"))
    assert ring.loaded_max_step(NamedCorner("ss")) > ring.loaded_max_step(NamedCorner("tt"))


def test_unknown_corner_gets_the_smallest_loaded_step():
    assert ring.loaded_max_step(NamedCorner("nokit")) == min(ring.LOADED_MAX_STEP.values())
    assert ring.loaded_max_step(NamedCorner("")) == min(ring.LOADED_MAX_STEP.values())


def test_running_snapshot_names_nodes_of_the_ring():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cells"))
    import netlist_diff
    path = Path(__file__).resolve().parents[1] / "build/netlist/ring.spice"
    assert path.is_file(), "%s is missing: run make netlists" % path
    _, devices = netlist_diff.flatten(path.read_text(), "ring")
    nets = {net for device in devices for net in device.nets}
    state = ring.running_snapshot("xring", 0.63)
    # supply, run, vbank, the stages' run nodes, 15 level lines and 16 inner nodes a bank
    assert len(state) == 3 + 8 + 15 + 8 * 16
    missing = [node for node in state if node[len("xring."):] not in nets]
    assert missing == []
    assert state["xring.xstage3.xp"] == 0.63 and state["xring.xbank7.plate4"] == 0.0
    held = ring.running_snapshot("xring", 0.63, 0.33)
    assert held["xring.xbank7.unit34_2"] == 0.33 and held["xring.level4"] == 0.33
    assert held["xring.xlevel.vbank"] == 0.33 and held["xring.xstage0.xn"] == 0.0


def test_settle_nodes_are_nodes_of_the_ring():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cells"))
    import netlist_diff
    path = Path(__file__).resolve().parents[1] / "build/netlist/ring.spice"
    assert path.is_file(), "%s is missing: run make netlists" % path
    _, devices = netlist_diff.flatten(path.read_text(), "ring")
    nets = {net for device in devices for net in device.nets}
    assert [node for node in ring.SETTLE_NODES if node[len("xring."):] not in nets] == []


# settling after a start and a band change

F0 = 4e9


def edge_train(freq, t_end, dt=1 * PS):
    """Rising-edge times of a ring whose frequency follows freq(t), its phase starting at 0."""
    t = np.arange(0.0, t_end + dt / 2, dt)
    f = freq(t)
    phase = np.concatenate(([0.0], np.cumsum(dt * (f[1:] + f[:-1]) / 2)))
    return np.interp(np.arange(0, np.floor(phase[-1]) + 1), phase, t)


def decaying(amount, tau, start=0.0, f0=F0):
    """Frequency f0 (1 + amount exp(-(t - start)/tau)) from start on."""
    return lambda t: f0 * (1 + amount * np.exp(-(t - start) / tau))


def window_mean_ppm(amount, tau, begin, end):
    return 1e6 * amount * tau / (end - begin) * (np.exp(-begin / tau) - np.exp(-end / tau))


def settle(edges, start=0.0, end=50 * NS, more=()):
    return measure.settle_move(edges, start, end, 20, 20 * NS, 20, more)


def expected_ppm(edges, found, amount, tau, end=50 * NS):
    """Mean move of the first judged window against the mean over the last 20 periods."""
    tail = edges[edges <= end][-21:]
    window = window_mean_ppm(amount, tau, found["at"], found["end"][found["judged"]][0])
    final = window_mean_ppm(amount, tau, tail[0], tail[-1])
    return window - final, final


@pytest.mark.parametrize("tau", [5 * NS, 10 * NS])
def test_settle_reads_an_exponential_move_after_20_ns(tau):
    edges = edge_train(decaying(1000e-6, tau), 50 * NS)
    found = settle(edges)
    assert 20 * NS <= found["at"] < 20 * NS + 20 / F0 + PS
    assert found["at"] == found["begin"][found["judged"]][0]
    move, final = expected_ppm(edges, found, 1000e-6, tau)
    # the least-squares slope weights a window's middle, a little under the plain mean here
    assert found["ppm"] == pytest.approx(move, rel=0.03)
    assert found["signed_ppm"] > 0
    assert found["f_final"] == pytest.approx(F0 * (1 + final * 1e-6), rel=1e-6)


def test_settle_of_5_ns_reads_about_1000_exp_minus_4_and_10_ns_several_times_more():
    # the segment starts just before the first edge, so that a window begins right at 20 ns
    # and reads the mean of 20 to 25 ns, 0.63 of the move at 20 ns
    fast = measure.settle_move(edge_train(decaying(1000e-6, 5 * NS), 50 * NS),
                               -0.1 * NS, 50 * NS, 20, 20 * NS, 20)
    slow = measure.settle_move(edge_train(decaying(1000e-6, 10 * NS), 50 * NS),
                               -0.1 * NS, 50 * NS, 20, 20 * NS, 20)
    assert fast["at"] == pytest.approx(20 * NS, abs=0.1 * NS)
    assert 0.55 * 1000 * np.exp(-4) < fast["ppm"] < 0.75 * 1000 * np.exp(-4)
    assert 5 < slow["ppm"] / fast["ppm"] < 12


def test_settle_keeps_the_sign_of_a_slow_start():
    edges = edge_train(decaying(-1000e-6, 10 * NS), 50 * NS)
    found = settle(edges)
    assert found["signed_ppm"] < 0
    assert found["ppm"] == pytest.approx(-found["signed_ppm"])
    assert found["signed_ppm"] == pytest.approx(expected_ppm(edges, found, -1000e-6, 10 * NS)[0], rel=0.03)


def test_a_step_after_20_ns_is_caught_and_one_before_is_not():
    found = settle(edge_train(lambda t: F0 * (1 + 300e-6 * (t >= 30 * NS)), 50 * NS))
    assert found["ppm"] == pytest.approx(300, rel=0.01)
    assert found["signed_ppm"] < 0 and found["at"] < 30 * NS

    early = edge_train(lambda t: F0 * (1 + 300e-6 * (t >= 10 * NS)), 50 * NS)
    assert settle(early)["ppm"] < 1


def test_windows_span_whole_periods_from_the_segment_start():
    edges = np.arange(101) * 250 * PS + 10 * PS
    begin, end, freq = measure.window_frequencies(edges, 0.0, 25 * NS, 12)
    assert begin.size == 8
    np.testing.assert_allclose(begin, edges[0:96:12])
    np.testing.assert_allclose(end, edges[12:97:12])
    np.testing.assert_allclose(freq, F0, rtol=1e-9)


def test_other_crossings_are_averaged_in():
    edges = np.arange(201) * 250 * PS
    faster = np.arange(201) * 250 * PS / (1 + 100e-6) + 125 * PS
    _, _, alone = measure.window_frequencies(edges, 0.0, 50 * NS, 20)
    _, _, both = measure.window_frequencies(edges, 0.0, 50 * NS, 20, [faster])
    np.testing.assert_allclose(alone, F0, rtol=1e-9)
    np.testing.assert_allclose(both / alone - 1, 50e-6, rtol=1e-3)


def sine_wave(f, t_end, dt=1 * PS):
    t = np.arange(0.0, t_end, dt)
    wave = {"time": t}
    for k in range(8):
        wave["v(ph%d)" % k] = 0.35 + 0.3 * np.sin(2 * np.pi * (f * t - k / 8))
    return wave


def test_ring_crossings_take_ph0_over_ph4_rising_first_and_seven_more():
    edges, more = ring.ring_crossings(sine_wave(F0, 5 * NS))
    assert len(more) == 7
    # the wave starts on a rising crossing of ph0 over ph4, which has no sample before it
    np.testing.assert_allclose(edges, np.arange(1, 20) / F0, atol=0.01 * PS)
    # ph0 over ph4 falls half a period later, ph1 over ph5 rises an eighth later
    np.testing.assert_allclose(more[0], np.arange(20) / F0 + 0.5 / F0, atol=0.01 * PS)
    np.testing.assert_allclose(more[1][:5], np.arange(5) / F0 + 0.125 / F0, atol=0.01 * PS)


@pytest.mark.parametrize("taus, worst", [((10 * NS, 5 * NS), "start"), ((5 * NS, 10 * NS), "band")])
def test_settle_figures_pick_the_worse_segment_in_either_order(taus, worst):
    found = ring.settle_figures(two_segments(*taus), 50 * NS, 50 * NS)
    assert found["worst"] == worst
    other = "band" if worst == "start" else "start"
    assert found[worst]["ppm"] > 5 * found[other]["ppm"]
    assert found["band"]["f_final"] == pytest.approx(1.03 * F0, rel=1e-4)
    assert found["start"]["f_final"] == pytest.approx(F0, rel=1e-4)


def two_segments(tau_start, tau_band):
    """A start and a band change to a ring 3 % faster, each moving 1000 ppm."""
    before = decaying(1000e-6, tau_start)
    after = decaying(1000e-6, tau_band, 50 * NS, 1.03 * F0)
    return edge_train(lambda t: np.where(t < 50 * NS, before(t), after(t)), 100 * NS)


def test_settle_table_lists_both_segments():
    found = ring.settle_figures(two_segments(5 * NS, 10 * NS), 50 * NS, 50 * NS)
    rows = ring.settle_table(found)
    assert {row[0] for row in rows} == {"start", "band"}
    assert all(row[1] >= 50 * NS for row in rows if row[0] == "band")
    assert all(row[2] <= 50 * NS for row in rows if row[0] == "start")


def test_a_segment_too_short_fails():
    edges = edge_train(lambda t: F0 + 0 * t, 50 * NS)
    with pytest.raises(MeasureError, match="shorter"):
        settle(edges, end=24 * NS)
    with pytest.raises(MeasureError):
        settle(edges, start=30 * NS, end=20 * NS)


@pytest.mark.parametrize("edges", [
    np.arange(40) * 250 * PS,
    np.arange(40) * 1.6 * NS,
])
def test_too_few_edges_fail(edges):
    with pytest.raises(MeasureError):
        settle(edges)


@pytest.mark.parametrize("edges", [None, "edges", [1e-9, np.nan, 3e-9], [3e-9, 2e-9, 1e-9]])
def test_missing_or_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        settle(edges)


@pytest.mark.parametrize("more", [None, [None], [[1e-9, np.nan, 3e-9]], [np.arange(3) * 250 * PS]])
def test_missing_or_short_other_crossings_fail(more):
    with pytest.raises(MeasureError):
        settle(edge_train(lambda t: F0 + 0 * t, 50 * NS), more=more)


def test_missing_segment_bounds_fail():
    edges = edge_train(lambda t: F0 + 0 * t, 50 * NS)
    with pytest.raises(MeasureError):
        measure.settle_move(edges, None, 50 * NS, 20, 20 * NS, 20)
    with pytest.raises(MeasureError):
        measure.settle_move(edges, 0.0, 50 * NS, 1, 20 * NS, 20)
    with pytest.raises(MeasureError):
        measure.settle_move(edges, 0.0, 50 * NS, 20, None, 20)


@pytest.mark.parametrize("band, neighbour", [(13, 14), (12, 11), (7, 8), (8, 7), (0, 1), (31, 30)])
def test_band_change_goes_to_the_neighbour_with_most_bits_changed(band, neighbour):
    assert ring.neighbour_band(band) == neighbour


@pytest.mark.parametrize("band", [-1, 32, 3.0, None, True])
def test_band_change_refuses_a_bad_code(band):
    with pytest.raises(MeasureError):
        ring.neighbour_band(band)


class VddCorner:
    vdd = 0.7


def test_band_sources_stay_dc_for_the_sweep_and_step_for_the_settling_run():
    pairs = [(0.0, 0.3)]
    steady = [line for line in ring.circuit(VddCorner(), 13, pairs) if line.startswith("vband")]
    assert steady == ["vband%d band%d_src 0 %.6g" % (bit, bit, 0.7 * ((13 >> bit) & 1))
                      for bit in range(5)]

    stepped = [line for line in ring.circuit(VddCorner(), 13, pairs, band_changes=[(50 * NS, 14)])
               if line.startswith("vband")]
    edge = ring.T_EDGE
    # 13 = 01101 to 14 = 01110: bit 0 falls, bit 1 rises, the rest hold
    assert stepped[0] == "vband0 band0_src 0 PWL(%.6e 0.7 %.6e 0.7 %.6e 0)" % (0.0, 50 * NS, 50 * NS + edge)
    assert stepped[1] == "vband1 band1_src 0 PWL(%.6e 0 %.6e 0 %.6e 0.7)" % (0.0, 50 * NS, 50 * NS + edge)
    assert stepped[4] == "vband4 band4_src 0 PWL(%.6e 0 %.6e 0 %.6e 0)" % (0.0, 50 * NS, 50 * NS + edge)


def test_tuning_decks_start_the_bank_held_and_the_settling_run_discharged():
    pairs = [(0.0, 0.3)]
    ic = lambda lines: next(line for line in lines if line.startswith(".ic "))
    held = ic(ring.circuit(VddCorner(), 13, pairs))
    assert "v(xring.xbank5.unit4_1)=%.4g" % (0.7 * ring.BANK_SHARE) in held
    assert "v(xring.xlevel.vbank)=%.4g" % (0.7 * ring.BANK_SHARE) in held
    discharged = ic(ring.circuit(VddCorner(), 13, pairs, bank=0.0))
    assert "v(xring.xbank5.unit4_1)=0 " in discharged and "v(xring.level34_2)=0 " in discharged


@pytest.mark.parametrize("band, switched", [
    (0, set()),
    (31, set(ring.BANK_NODES)),
    # 13 = 01101: bits 0, 2 and 3 set, so plate0, plate2 and the third segment's rail are switched
    # to vss, with the units of bits 0 and 2 on that rail; the band3/band4 stack is open
    (13, {"plate0", "plate2", "plate3", "unit3_0", "unit3_2"}),
    # 24 = 11000: both footers of the stack close, so its rail and middle go to vss, but no unit
    (24, {"plate3", "plate4", "rail34", "foot34"}),
])
def test_held_nodes_follow_the_band(band, switched):
    held, lines = ring.held_nodes(band)
    assert {net for net, on in held.items() if not on} == switched
    # a line sits at vss exactly where its nodes are switched
    assert lines["level4"] == held["plate4"] == held["foot34"]
    assert lines["level34"] == held["rail34"]
    assert all(lines["level%s" % net[4:]] == held[net] for net in held if net.startswith("unit"))


# release from standby

@pytest.mark.parametrize("taus, worst", [((5 * NS, 12 * NS), "release"), ((12 * NS, 5 * NS), "start")])
def test_the_worst_segment_takes_in_the_release_in_either_order(taus, worst):
    found = ring.settle_figures(two_segments(taus[0], 5 * NS), 50 * NS, 50 * NS)
    found["release"] = settle(edge_train(decaying(1000e-6, taus[1]), 50 * NS))
    assert ring.worst_segment(found) == worst
    assert {row[0] for row in ring.settle_table(found)} == {"start", "band", "release"}


def test_the_worst_segment_needs_a_segment():
    with pytest.raises(MeasureError):
        ring.worst_segment({"band_to": 14})


def test_standby_deck_holds_run_low_until_the_release_and_starts_from_its_operating_point():
    lines = ring.standby_deck(VddCorner(), 13, 0.3, 50 * NS)
    run = [line for line in lines if line.startswith("vrun ")]
    assert run == ["vrun run 0 PWL(0 0 %.6e 0 %.6e 0.7)" % (ring.RELEASE_AT, ring.RELEASE_AT + ring.T_EDGE)]
    assert not any(line.startswith(".ic ") for line in lines)
    nodeset = [line for line in lines if line.startswith(".nodeset ")]
    assert nodeset == [".nodeset v(ph0)=0.7 v(ph1)=0.7 v(ph2)=0.7 v(ph3)=0.7 v(ph4)=0 v(ph5)=0 "
                       "v(ph6)=0 v(ph7)=0"]


OP_PRINT = """Operating point
xring.xlevel.vbank = 2.881000e-01
v(xring.xbank0.plate4) = 2.836000e-01
ph0 = 6.650000e-01
"""


def test_operating_point_levels_are_read_by_name(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(OP_PRINT)
    levels = ring.read_op(path)
    assert levels == {"xring.xlevel.vbank": 0.2881, "xring.xbank0.plate4": 0.2836, "ph0": 0.665}


@pytest.mark.parametrize("text", [None, "", "Operating point\nnothing here\n",
                                  "xring.xlevel.vbank = low\n"])
def test_a_missing_or_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SimError):
        ring.read_op(path)


def all_bank_levels(level):
    return {name: level for name in ring.bank_levels("xring", level)}


def test_standby_bank_keeps_every_bank_node_and_nothing_else():
    levels = dict(all_bank_levels(0.29), ph0=0.665)
    levels["xring.xbank3.foot34"] = 0.267
    bank = ring.standby_bank(levels)
    assert "ph0" not in bank and len(bank) == 1 + len(ring.BANK_LINES) + 8 * len(ring.BANK_NODES)
    assert bank["xring.xbank3.foot34"] == 0.267 and bank["xring.xlevel.vbank"] == 0.29


def test_standby_bank_fails_on_a_missing_node():
    levels = all_bank_levels(0.29)
    levels.pop("xring.xbank7.unit34_2")
    with pytest.raises(spice.SimError, match="unit34_2"):
        ring.standby_bank(levels)
