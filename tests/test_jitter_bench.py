import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import jitter  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 250e-12


# kick schedule

def test_kicks_fall_on_their_phases_and_keep_apart():
    times = jitter.kick_times([0.0, 0.5, 0.25, 0.9], PERIOD, 1e-9, spacing=1.5)
    phases = np.mod((times - 1e-9) / PERIOD, 1)
    assert phases == pytest.approx([0.0, 0.5, 0.25, 0.9], abs=1e-9)
    assert np.all(np.diff(times) >= 1.5 * PERIOD - 1e-18)
    # 0.0 to 0.5 is 1.5 cycles, 0.5 to 0.25 takes 1.75, 0.25 to 0.9 takes 1.65
    assert np.diff(times) / PERIOD == pytest.approx([1.5, 1.75, 1.65])


def test_planned_isf_phases_are_evenly_spread():
    phases = sorted((k * (jitter.SPACING_CYCLES + 1.0 / jitter.KICKS)) % 1.0
                    for k in range(jitter.KICKS))
    assert np.diff(phases) == pytest.approx(np.full(jitter.KICKS - 1, 1.0 / jitter.KICKS))


@pytest.mark.parametrize("phases", [[0.2, 1.0], [-0.1], None, ["a"]])
def test_bad_kick_phases_fail(phases):
    with pytest.raises(MeasureError):
        jitter.kick_times(phases, PERIOD, 0.0)


# phase shifts from crossings

def crossings_with_kicks(kicks, shifts, settle=2):
    """Eight crossings a cycle, each kick shifting every later crossing after a short settle."""
    reference = np.arange(1, 8 * 40) * PERIOD / 8
    kicked = reference.copy()
    for time, shift in zip(kicks, shifts):
        after = np.flatnonzero(reference > time)
        kicked[after] += shift
        # the first crossings after a kick carry a decaying error
        kicked[after[:settle]] += 0.3 * shift * np.array([1.0, 0.3][:settle])
    return reference, kicked


def test_kick_shifts_return_each_step_with_its_sign():
    kicks = np.array([3.1, 5.6, 8.2, 10.9]) * PERIOD
    shifts = np.array([0.4e-12, -0.7e-12, 0.05e-12, -0.2e-12])
    reference, kicked = crossings_with_kicks(kicks, shifts)
    found = jitter.kick_shifts(reference, kicked, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)


def test_kick_shifts_swapped_runs_flip_the_sign():
    kicks = np.array([3.1, 5.6]) * PERIOD
    reference, kicked = crossings_with_kicks(kicks, [0.4e-12, -0.7e-12])
    found = jitter.kick_shifts(kicked, reference, kicks, PERIOD)
    assert found == pytest.approx([-0.4e-12, 0.7e-12], abs=1e-16)


def test_kicks_too_close_for_a_settled_cycle_fail():
    kicks = np.array([3.1, 3.9]) * PERIOD
    reference, kicked = crossings_with_kicks(kicks, [0.4e-12, -0.7e-12])
    with pytest.raises(MeasureError, match="settled crossings"):
        jitter.kick_shifts(reference, kicked, kicks, PERIOD)


def test_missing_crossing_fails():
    kicks = np.array([3.1]) * PERIOD
    reference, kicked = crossings_with_kicks(kicks, [0.4e-12])
    with pytest.raises(MeasureError):
        jitter.kick_shifts(reference, kicked[:-1], kicks, PERIOD)
    with pytest.raises(MeasureError):
        jitter.kick_shifts(reference, None, kicks, PERIOD)


def test_crossing_times_take_all_eight_edges_of_a_cycle():
    t = np.linspace(0, 4 * PERIOD, 4001)
    wave = {"time": t}
    for k in range(8):
        wave["v(ph%d)" % k] = 0.35 + 0.3 * np.sin(2 * np.pi * (t / PERIOD - k / 8))
    edges = jitter.crossing_times(wave)
    inside = edges[(edges > 0.5 * PERIOD) & (edges < 3.5 * PERIOD)]
    assert np.diff(inside) == pytest.approx(np.full(inside.size - 1, PERIOD / 8), rel=1e-3)


def test_cycle_phases_after_the_rising_crossing():
    rising = np.arange(5) * PERIOD + 10e-12
    phases = jitter.cycle_phases([10e-12 + 0.25 * PERIOD, 10e-12 + 2.9 * PERIOD], rising, PERIOD)
    assert phases == pytest.approx([0.25, 0.9])
    with pytest.raises(MeasureError):
        jitter.cycle_phases([0.0], rising, PERIOD)


def sine_pair(samples):
    """ph0 and ph4 as opposite sines of 0.3 V over eight periods, and their rising crossings."""
    t = np.linspace(0, 8 * PERIOD, samples)
    wave = {"time": t, "v(ph0)": 0.35 + 0.3 * np.sin(2 * np.pi * t / PERIOD),
            "v(ph4)": 0.35 - 0.3 * np.sin(2 * np.pi * t / PERIOD)}
    return wave, np.arange(1, 8) * PERIOD


def test_differential_slope_of_a_known_sine():
    wave, rising = sine_pair(8001)
    assert jitter.differential_slope(wave, rising, 3e-12) == pytest.approx(0.6 * 2 * np.pi / PERIOD, rel=1e-3)
    falling = {"time": wave["time"], "v(ph0)": wave["v(ph4)"], "v(ph4)": wave["v(ph0)"]}
    with pytest.raises(jitter.JitterBenchError):
        jitter.differential_slope(falling, rising, 3e-12)


def test_differential_slope_at_a_hundred_steps_a_cycle():
    wave, rising = sine_pair(801)
    # the bench's window, +-5 ps, holds three samples here; its chord of a 250 ps sine reads 0.16 % low
    assert jitter.SLOPE_HALF_WIDTH == pytest.approx(5e-12)
    assert jitter.differential_slope(wave, rising) == pytest.approx(0.6 * 2 * np.pi / PERIOD, rel=2e-3)
    with pytest.raises(jitter.JitterBenchError, match="too few samples"):
        jitter.differential_slope({key: values[::2] for key, values in wave.items()}, rising)


# ngspice output

def write_columns(path, names, rows):
    lines = [" ".join(names)] + [" ".join("%.6e" % x for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_device_spectra_keep_device_totals_only(tmp_path):
    names = ["frequency", "frequency", "onoise_n.xgm.ninp", "onoise_n.xgm.ninp_id",
             "onoise_r.xbias.rc", "onoise_r.xbias.rc_thermal", "onoise_spectrum"]
    write_columns(tmp_path / "n.txt", names, [[1e6, 1e6, 3e-12, 3e-12, 4e-12, 4e-12, 5e-12],
                                              [1e7, 1e7, 3e-12, 3e-12, 4e-12, 4e-12, 5e-12]])
    f, devices, total = jitter.device_spectra(tmp_path / "n.txt")
    assert sorted(devices) == ["n.xgm.ninp", "r.xbias.rc"]
    assert devices["r.xbias.rc"] == pytest.approx([16e-24, 16e-24])
    assert total == pytest.approx([25e-24, 25e-24])


def test_noise_file_without_the_vector_fails(tmp_path):
    write_columns(tmp_path / "n.txt", ["frequency", "inoise_spectrum"], [[1e6, 1e-9], [1e7, 1e-9]])
    with pytest.raises(jitter.JitterBenchError):
        jitter.noise_spectrum(tmp_path / "n.txt")


def test_printed_values_are_read_and_missing_ones_fail():
    log = "v(vsp) = 3.1e-01\nmag(v(vsp)-v(vsn)) = 2.3e+01\n"
    assert jitter.printed(log, ("v(vsp)", "mag(v(vsp)-v(vsn))")) == {"v(vsp)": 0.31, "mag(v(vsp)-v(vsn))": 23.0}
    with pytest.raises(jitter.JitterBenchError):
        jitter.printed(log, ("v(vsn)",))
    with pytest.raises(jitter.JitterBenchError):
        jitter.printed("v(vsp) = garbled\n", ("v(vsp)",))


def test_frozen_points_read_in_order_and_a_lost_operating_point_fails():
    log = "vsupply#branch = -1.03695e-03\nnoise\nvsupply#branch = -2.5e-03\n"
    currents = jitter.frozen_supply_currents(log, 2)
    assert list(currents) == [-1.03695e-3, -2.5e-3]
    with pytest.raises(jitter.JitterBenchError, match="point 1"):
        jitter.frozen_supply_currents("vsupply#branch = -1e-3\nvsupply#branch = 3.098766e+26\n", 2)
    with pytest.raises(jitter.JitterBenchError, match="point 0"):
        jitter.frozen_supply_currents("vsupply#branch = 3.1e+26\nvsupply#branch = -1e-3\n", 2)
    with pytest.raises(jitter.JitterBenchError):
        jitter.frozen_supply_currents("vsupply#branch = -1e-3\n", 2)
    with pytest.raises(jitter.JitterBenchError):
        jitter.frozen_supply_currents("vsupply#branch = nan\nvsupply#branch = -1e-3\n", 2)
    with pytest.raises(jitter.JitterBenchError):
        jitter.frozen_supply_currents("vsupply#branch = garbled\nvsupply#branch = -1e-3\n", 2)


# lock point from a stored fit

def stored(corner="tt"):
    return json.loads((ROOT / "tests/cases" / ("budget_%s.json" % corner)).read_text())


def test_lock_point_takes_the_logic_code_at_n16():
    point = jitter.lock_point(stored())
    assert point["band"] == 8
    assert 1 <= point["code"] <= 7
    assert point["kvco"] < 0
    # Kpd = Itail / (pi N): code 3 at N = 16 is near three quarters of the measured code 4
    data = stored()
    code4 = dict(map(tuple, data["kpd_vout"]["4"]))[0.3]
    assert point["kpd"] == pytest.approx(code4 * point["code"] / 4, rel=0.1)


@pytest.mark.parametrize("key", ["preset_v", "tuning", "filter", "detector", "kpd_vout"])
def test_lock_point_without_a_key_fails(key):
    data = stored()
    del data[key]
    with pytest.raises((jitter.JitterBenchError, jitter.fit.FitError)):
        jitter.lock_point(data)


def test_pulse_longer_than_a_reference_period_fails():
    data = stored()
    data["detector"]["tau_p_s"] = 5e-9
    with pytest.raises(jitter.JitterBenchError, match="pulse width"):
        jitter.lock_point(data)


def test_stored_case_keeps_what_the_budget_reads():
    data = stored()
    case = jitter.case_from_fit(dict(data, detector={"tau_p_s": 4e-11, "lead_s": [0]}), "run")
    assert case["detector"] == {"tau_p_s": 4e-11}
    assert case["source"] == "run"
    del data["filter"]
    with pytest.raises(jitter.JitterBenchError, match="filter"):
        jitter.case_from_fit(data, "run")


def test_missing_or_garbled_stored_fit_fails(tmp_path):
    with pytest.raises(jitter.JitterBenchError):
        jitter.read_json(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(jitter.JitterBenchError):
        jitter.read_json(tmp_path / "bad.json")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(jitter.JitterBenchError):
        jitter.read_json(tmp_path / "list.json")


# worst cases

def test_linearity_takes_the_worst_scaled_kick_in_either_order():
    phases = np.arange(8) / 8
    shifts = 0.01 * np.sin(2 * np.pi * phases)
    # double kick at 0.25 is 5 % of the largest shift off, half kick at 0.75 is 12 % off
    check_phases = [0.25, 0.75]
    check_shifts = [2 * (0.01 + 0.0005), 0.5 * (-0.01 + 0.0012)]
    scales = [2.0, 0.5]
    assert jitter.linearity(phases, shifts, check_phases, check_shifts, scales) == pytest.approx(0.12)
    assert jitter.linearity(phases, shifts, check_phases[::-1], check_shifts[::-1],
                            scales[::-1]) == pytest.approx(0.12)


def test_linearity_matches_across_the_cycle_end():
    phases = np.array([0.0, 0.5])
    shifts = np.array([0.01, -0.01])
    # 0.99 lies 2 % of the way back from 1.0 (0.01) towards 0.5 (-0.01)
    assert jitter.linearity(phases, shifts, [0.99], [2 * 0.0096], [2.0]) == pytest.approx(0.0)
    assert jitter.linearity(phases, shifts, [0.99], [0.02], [2.0]) == pytest.approx(0.04)


def test_linearity_reads_the_unit_shift_at_the_check_phase():
    # a straight ISF between kicks: a check kick halfway between them is linear, although
    # either neighbour alone is 25 % of the largest shift away
    phases = np.array([0.0, 0.25, 0.5, 0.75])
    shifts = np.array([0.0, 0.01, 0.0, -0.01])
    assert jitter.linearity(phases, shifts, [0.125], [2 * 0.005], [2.0]) == pytest.approx(0.0)
    assert jitter.linearity(phases[::-1], shifts[::-1], [0.125], [2 * 0.006], [2.0]) == \
        pytest.approx(0.1)


def test_linearity_without_shifts_fails():
    with pytest.raises(MeasureError):
        jitter.linearity([0.0, 0.5], [0.0, 0.0], [0.0], [0.0], [2.0])
    with pytest.raises(MeasureError):
        jitter.linearity([0.0, 0.5], [0.01, -0.01], [0.0], [0.02], [2.0, 0.5])


def test_gm_shares_take_the_worst_own_state_and_the_balanced_bias():
    balanced = {"n.xgm.ninp": np.array([4e-24]), "n.xbias.ncp2": np.array([1e-25])}
    switched = {"n.xgm.ninp": np.array([9e-24]), "n.xbias.ncp2": np.array([3e-22])}
    assert jitter.gm_shares([balanced, switched]) == {"gm": 9e-24, "bias": 1e-25}
    low = {"n.xgm.ninp": np.array([2e-24]), "n.xbias.ncp2": np.array([3e-22])}
    assert jitter.gm_shares([balanced, low, switched])["gm"] == 9e-24
    assert jitter.gm_shares([balanced, switched, low])["gm"] == 9e-24


def test_gm_shares_without_devices_fail():
    with pytest.raises(jitter.JitterBenchError):
        jitter.gm_shares([])
    with pytest.raises(jitter.JitterBenchError):
        jitter.gm_shares([{"n.xgm.ninp": np.array([4e-24])}])


def test_noise_sweep_holds_the_white_reference_and_room_below_the_corners():
    decades = math.log10(jitter.NOISE_STOP / jitter.NOISE_START)
    grid = jitter.NOISE_START * 10 ** (np.arange(round(decades * jitter.NOISE_PER_DECADE) + 1)
                                       / jitter.NOISE_PER_DECADE)
    assert np.min(np.abs(np.log(grid / jitter.F_WHITE))) < 1e-9
    # the ring's devices turn to 1/f near 1 MHz and the phase noise some decades under that
    assert jitter.NOISE_START <= 1e3
