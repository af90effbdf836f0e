"""Detector bench analysis on synthetic sweeps and waveforms with known answers."""

import sys
from pathlib import Path

from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import detector  # noqa: E402
import measure  # noqa: E402

VDD = 0.7
ITAIL = 24e-6
TAU = 40e-12


def clipped(lead, lock=20e-12, itail=ITAIL, tau=TAU, bias=0.0):
    """Ideal detector: linear over +-tau/2 around lock, saturated at itail * tau."""
    return np.clip(2 * itail * (lead - lock), -itail * tau, itail * tau) + bias


def sweep_leads(step=5e-12):
    return detector.CENTRE + np.arange(detector.SPAN, -detector.SPAN - step / 2, -step)


# sweep analysis

def test_analyse_recovers_lock_gain_and_saturation():
    lead = sweep_leads()
    fit = detector.analyse(lead, clipped(lead, lock=22e-12), TAU)
    assert fit["lead_lock"] == pytest.approx(22e-12, abs=0.1e-12)
    assert fit["slope"] == pytest.approx(2 * ITAIL, rel=1e-6)
    assert fit["qsat"] == pytest.approx(ITAIL * TAU, rel=1e-6)
    # the linear range ends on the last swept point inside tau/2
    assert TAU / 2 - 5e-12 <= fit["linear_half"] <= TAU / 2
    assert np.allclose(fit["relative"], lead - 22e-12)


def test_analyse_gain_is_not_the_mirror_of_a_wider_pulse():
    lead = sweep_leads()
    narrow = detector.analyse(lead, clipped(lead, tau=30e-12), 30e-12)
    wide = detector.analyse(lead, clipped(lead, tau=60e-12), 60e-12)
    assert narrow["slope"] == pytest.approx(wide["slope"], rel=1e-6)
    assert wide["qsat"] == pytest.approx(2 * narrow["qsat"], rel=1e-6)
    assert wide["linear_half"] > narrow["linear_half"] + 10e-12


def test_offset_charge_moves_the_lock_point_not_the_gain():
    lead = sweep_leads()
    bias = 0.2 * ITAIL * TAU
    fit = detector.analyse(lead, clipped(lead, lock=20e-12, bias=bias), TAU)
    assert fit["lead_lock"] == pytest.approx(20e-12 - bias / (2 * ITAIL), abs=0.1e-12)
    assert fit["slope"] == pytest.approx(2 * ITAIL, rel=1e-6)


def test_wrong_sign_fails():
    lead = sweep_leads()
    with pytest.raises(measure.MeasureError):
        detector.analyse(lead, -clipped(lead), TAU)


def test_sweep_short_of_a_plateau_fails():
    lead = np.arange(40e-12, -1e-12, -5e-12)
    with pytest.raises(measure.MeasureError):
        detector.analyse(lead, clipped(lead), TAU)


@pytest.mark.parametrize("spoil", ["nan", "short", "length"])
def test_garbled_sweep_fails(spoil):
    lead = sweep_leads()
    charge = clipped(lead)
    if spoil == "nan":
        charge[5] = np.nan
    elif spoil == "short":
        lead, charge = lead[:5], charge[:5]
    else:
        charge = charge[:-1]
    with pytest.raises(measure.MeasureError):
        detector.analyse(lead, charge, TAU)


def test_no_pulse_width_fails():
    lead = sweep_leads()
    with pytest.raises(measure.MeasureError):
        detector.analyse(lead, clipped(lead), 0.0)


# edge helpers

def test_ring_lead_is_positive_when_the_ring_is_early():
    centres = np.array([1e-9, 5e-9])
    ring = np.array([0.99e-9, 1.24e-9, 5.02e-9])
    assert np.allclose(detector.ring_leads(centres, ring), [10e-12, -20e-12])


def test_leakage_picks_the_worst_cycle_in_either_order():
    t = np.linspace(0, 3 * detector.T_REF, 30001)
    edges = np.array([0, 1, 2, 3]) * detector.T_REF
    for first, second in ((5e-9, -20e-9), (-20e-9, 5e-9)):
        current = np.where(t < detector.T_REF, first, np.where(t < 2 * detector.T_REF, second, 1e-9))
        assert detector.leakage(t, current, edges) == pytest.approx(20e-9, rel=1e-6)


def test_missing_pulse_fails():
    t = np.linspace(0, 8e-9, 8001)
    pulse = np.where((t > 1.05e-9) & (t < 1.09e-9), VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        detector.pulses(t, pulse, np.array([1e-9, 5e-9]), VDD)


def test_gm_code_outside_range_fails():
    with pytest.raises(ValueError):
        detector.code_bits(0)
    with pytest.raises(ValueError):
        detector.code_bits(8)
    assert detector.code_bits(4) == [0, 0, 1]


# whole sweep on a synthetic waveform

def synthetic_wave(lock=20e-12, itail=ITAIL, tau=TAU, rise=30e-12, leak=0.0):
    """Reference, pulse, ring and gm current for the bench's own sweep."""
    step = 0.25e-12
    centre_delay = rise + tau / 2
    sweep = detector.CENTRE + np.arange(detector.SPAN, -detector.SPAN - detector.STEP / 2,
                                        -detector.STEP)
    wanted = np.concatenate((np.full(detector.SETTLE_CYCLES, sweep[0]), sweep))
    crossings = 2e-9 + detector.T_REF * np.arange(wanted.size + 1)
    edges = crossings - centre_delay + np.append(wanted, 0.0)
    t = np.arange(0, edges[-1] + 0.2e-9, step)

    ref = np.zeros_like(t)
    pulse = np.zeros_like(t)
    current = np.full_like(t, leak)
    for k, edge in enumerate(edges):
        ref[(t >= edge) & (t < edge + detector.T_REF / 2)] = VDD
        if k == edges.size - 1:
            continue
        start, end = edge + rise, edge + rise + tau
        pulse[(t >= start) & (t < end)] = VDD
        # sourced once the ring has crossed, sunk before; lock moves the crossing the gm sees
        cross = crossings[k] + lock
        window = (t >= start) & (t < end)
        current[window] += np.where(t[window] >= cross, itail, -itail)
    phase = 2 * np.pi * detector.F_RING * (t - crossings[0])
    return {"time": t, "v(refsrc)": ref, "v(pulse)": pulse,
            "v(ringp)": 0.25 + 0.25 * np.sin(phase), "v(ringn)": 0.25 - 0.25 * np.sin(phase),
            "i(vhold)": current, "i(vam_gm)": np.full_like(t, ITAIL / 4),
            "v(vmid)": np.full_like(t, 0.30), "v(vlo)": np.full_like(t, 0.25),
            "v(vhi)": np.full_like(t, 0.35)}, edges.size, centre_delay


def test_sweep_figures_on_an_ideal_detector():
    wave, count, centre_delay = synthetic_wave(lock=-15e-12, leak=2e-9)
    offsets, charges, extra = detector.sweep_figures(wave, VDD, 4, count)
    assert extra["tau_p_s"] == pytest.approx(TAU, abs=0.5e-12)
    # the ring crossing sits 15 ps after the pulse centre at lock
    assert extra["offset_s"] == pytest.approx(15e-12, abs=0.5e-12)
    assert extra["lock_delay_s"] == pytest.approx(centre_delay + 15e-12, abs=0.5e-12)
    assert extra["qsat_c"] == pytest.approx(ITAIL * TAU, rel=0.02)
    gain = 2 * ITAIL / detector.T_REF / detector.W_RING
    assert extra["kpd_a_per_rad"] == pytest.approx(gain, rel=0.03)
    assert extra["leak_a"] == pytest.approx(2e-9, rel=0.01)
    assert extra["itail_a"] == pytest.approx(ITAIL, rel=1e-9)
    assert (extra["vlo_v"], extra["vmid_v"], extra["vhi_v"]) == pytest.approx((0.25, 0.30, 0.35))
    # what the loop bench does with the sweep gives the same gain
    slope = measure.linear_gain(np.asarray(offsets) * detector.W_RING,
                                np.asarray(charges) / detector.T_REF, extra["linear_rad"])
    assert slope == pytest.approx(extra["kpd_a_per_rad"], rel=1e-9)


def test_sweep_figures_sign_follows_the_current():
    wave, count, _ = synthetic_wave()
    wave["i(vhold)"] = -wave["i(vhold)"]
    with pytest.raises(measure.MeasureError):
        detector.sweep_figures(wave, VDD, 4, count)


def test_sweep_figures_missing_edge_fails():
    wave, count, _ = synthetic_wave()
    with pytest.raises(measure.MeasureError):
        detector.sweep_figures(wave, VDD, 4, count + 1)


def test_sweep_figures_missing_vector_fails():
    wave, count, _ = synthetic_wave()
    del wave["v(pulse)"]
    with pytest.raises(KeyError):
        detector.sweep_figures(wave, VDD, 4, count)


def test_sweep_figures_fail_without_bias_current():
    wave, count, _ = synthetic_wave()
    wave["i(vam_gm)"] = -wave["i(vam_gm)"]
    with pytest.raises(measure.MeasureError):
        detector.sweep_figures(wave, VDD, 4, count)


# gain of a short sweep around lock

@pytest.mark.parametrize("lock", [-3e-12, 4e-12])
def test_local_gain_finds_lock_and_slope(lock):
    lead = 20e-12 + np.array([-10, -5, 0, 5, 10]) * 1e-12
    charge = clipped(lead, lock=20e-12 + lock, tau=TAU)
    lead_lock, slope = detector.local_gain(lead, charge, 5e-12)
    assert lead_lock == pytest.approx(20e-12 + lock, abs=0.05e-12)
    assert slope == pytest.approx(2 * ITAIL, rel=1e-6)
    # the same points in the other order
    lead_lock, slope = detector.local_gain(lead[::-1], charge[::-1], 5e-12)
    assert slope == pytest.approx(2 * ITAIL, rel=1e-6)


def test_local_gain_weighs_both_sides_of_a_knee():
    lead = np.arange(-20, 21, 5) * 1e-12
    # twice as steep on the early side as on the late side
    charge = np.where(lead > 0, 2.0, 1.0) * lead * 1e3
    _, slope = detector.local_gain(lead, charge, 5e-12)
    assert slope == pytest.approx(1.5e3, rel=1e-9)
    _, slope = detector.local_gain(lead + 2.5e-12, charge, 5e-12)
    assert slope == pytest.approx(1.5e3, rel=1e-9)


def test_local_gain_fails_off_its_points_or_with_the_wrong_sign():
    lead = 20e-12 + np.array([-10, -5, 0, 5, 10]) * 1e-12
    with pytest.raises(measure.MeasureError):
        detector.local_gain(lead, clipped(lead, lock=38e-12), 5e-12)
    with pytest.raises(measure.MeasureError):
        detector.local_gain(lead, clipped(lead, lock=27e-12), 5e-12)
    with pytest.raises(measure.MeasureError):
        detector.local_gain(lead, -clipped(lead), 5e-12)
    with pytest.raises(measure.MeasureError):
        detector.local_gain(lead[:4], clipped(lead), 5e-12)


def test_block_plan_opens_each_block_with_its_settle_cycles():
    wanted, first = detector.block_plan([(1, 0.15, [3.0, 2.0]), (7, 0.45, [5.0, 4.0, 1.0])], 1)
    # the first block also waits for the bias
    wait = detector.SETTLE_CYCLES
    assert list(wanted) == [3.0] * wait + [3.0, 3.0, 2.0, 5.0, 5.0, 4.0, 1.0]
    assert first == [wait, wait + 3]
    with pytest.raises(ValueError):
        detector.block_plan([(1, 0.15, [])])


def test_block_plan_holds_each_lead_and_reads_the_last_cycle():
    blocks = [(1, 0.15, [3.0, 2.0]), (7, 0.45, [5.0, 4.0, 1.0])]
    wanted, first = detector.block_plan(blocks, 1, dwell=2)
    wait = detector.SETTLE_CYCLES
    assert list(wanted) == [3.0] * wait + [3.0, 3.0, 3.0, 2.0, 2.0, 5.0, 5.0, 5.0, 4.0, 4.0, 1.0, 1.0]
    assert first == [wait, wait + 5]
    read = [list(detector.read_cycles(first[k], len(leads), 1, 2)) for k, (_, _, leads) in enumerate(blocks)]
    assert read == [[wait + 2, wait + 4], [wait + 7, wait + 9, wait + 11]]
    assert [wanted[i] for i in read[1]] == [5.0, 4.0, 1.0]
    for dwell in (0, 1.5, True):
        with pytest.raises(ValueError):
            detector.block_plan(blocks, 1, dwell=dwell)


@pytest.fixture
def knee_detector(monkeypatch):
    """gain_blocks on a stand-in detector with a knee at its lock point, twice as steep on the
    early side as on the late side, whose first cycle at a new ring advance carries memory times the
    previous cycle's charge less its own, as the gm's mirror diodes give it."""
    plan = {"lock": 21e-12, "early": 6e-5, "late": 3e-5, "memory": 0.0}

    def place_edges(centre_delay, wanted):
        plan["lead"] = np.asarray(wanted, dtype=float)
        return detector.T_REF * np.arange(plan["lead"].size + 1)

    def simulate(corner, settings, edges, t_stop, name, max_step):
        return {"edges": edges}

    def cycles(wave, vdd, count):
        x = plan["lead"] - plan["lock"]
        steady = np.where(x > 0, plan["early"], plan["late"]) * x
        previous = np.concatenate((steady[:1], steady[:-1]))
        return {"lead": plan["lead"], "charge": steady + plan["memory"] * (previous - steady)}

    monkeypatch.setattr(detector, "place_edges", place_edges)
    monkeypatch.setattr(detector, "simulate", simulate)
    monkeypatch.setattr(detector, "cycles", cycles)
    return plan


@pytest.mark.parametrize("memory", [0.0, 0.3])
def test_gain_blocks_read_the_steady_charge_after_a_lead_step(knee_detector, memory):
    knee_detector["memory"] = memory
    blocks = [(3, 0.30, 1e-12 * np.array([11.0, 16.0, 21.0, 26.0, 31.0])),
              (4, 0.30, 1e-12 * np.array([16.0, 21.0, 26.0, 31.0, 36.0]))]
    chord = (6e-5 + 3e-5) / 2 / detector.T_REF / detector.W_RING
    corner = SimpleNamespace(vdd=VDD)
    for result in detector.gain_blocks(corner, 0.0, blocks, 5e-12, "gain"):
        assert result["kpd_a_per_rad"] == pytest.approx(chord, rel=1e-9)
        assert result["lead_lock_s"] == pytest.approx(21e-12, abs=1e-15)
    # read on the first cycle at each lead, the memory shows
    first = detector.gain_blocks(corner, 0.0, blocks, 5e-12, "gain", dwell=1)
    if memory:
        assert first[0]["kpd_a_per_rad"] != pytest.approx(chord, rel=0.03)
    else:
        assert first[0]["kpd_a_per_rad"] == pytest.approx(chord, rel=1e-9)


def test_steps_pwl_holds_then_moves():
    text = detector.steps_pwl([0.0, 0.7], [0.0, 5e-9], 20e-12)
    pairs = np.array(text.split(), dtype=float).reshape(-1, 2)
    np.testing.assert_allclose(pairs, [[0, 0], [5e-9, 0], [5.02e-9, 0.7]])


def test_deck_refuses_bad_settings():
    corner = SimpleNamespace(vdd=VDD)
    edges = np.array([1e-9, 5e-9])
    with pytest.raises(ValueError):
        detector.deck(corner, [(1e-9, 4, 0.3)], edges, 6e-9, "x")
    with pytest.raises(ValueError):
        detector.deck(corner, [(0.0, 4, 0.3), (0.0, 1, 0.3)], edges, 6e-9, "x")
    with pytest.raises(ValueError):
        detector.deck(corner, [(0.0, 4, 0.9)], edges, 6e-9, "x")
    with pytest.raises(ValueError):
        detector.deck(corner, [(0.0, 0, 0.3)], edges, 6e-9, "x")


# leads that follow each block's own lock point

def test_recentred_leads_centre_on_the_crossing():
    leads = 1e-12 * np.array([20.0, 25.0, 30.0, 35.0, 40.0])
    charge = 1e-15 * (leads * 1e12 - 23.0)
    moved = detector.recentred_leads(leads, charge, leads)
    assert moved == pytest.approx(1e-12 * np.array([13.0, 18.0, 23.0, 28.0, 33.0]))


@pytest.mark.parametrize("sign, shift", [(1.0, -20.0), (-1.0, 20.0)])
def test_recentred_leads_move_a_span_towards_the_sign_change(sign, shift):
    """Sourcing everywhere means the ring is early everywhere: the lock lies at smaller leads."""
    leads = 1e-12 * np.array([20.0, 25.0, 30.0, 35.0, 40.0])
    charge = sign * 1e-15 * np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    moved = detector.recentred_leads(leads, charge, leads)
    assert moved == pytest.approx(leads + 1e-12 * shift)


def test_recentred_leads_refuse_garbled_charge():
    leads = 1e-12 * np.array([20.0, 25.0, 30.0])
    assert detector.recentred_leads(leads, [1e-15, np.nan, -1e-15], leads) is None
    assert detector.recentred_leads(leads[:2], [1e-15], leads) is None
    # charge falling through zero as the ring moves earlier: the wrong sign, nothing to move on
    assert detector.recentred_leads(leads, [1e-15, 0.5e-15, -1e-15], leads) is None


def test_gain_blocks_following_runs_only_the_missed_block_again(monkeypatch):
    """Code 3 locks at 23 ps, outside 5 ps of its first leads (20 to 40 ps); code 4 at 30 ps."""
    locks = {3: 23e-12, 4: 30e-12}
    runs = []

    def run(corner, centre_delay, blocks, half_span, name, settle=1, max_step=None, dwell=None):
        runs.append((name, [(code, list(np.round(np.asarray(leads) * 1e12, 3)))
                            for code, _, leads in blocks]))
        out = []
        for code, v_out, leads in blocks:
            lead = np.asarray(leads, dtype=float)
            charge = 2e-3 * (lead - locks[code])
            try:
                lock, slope = detector.local_gain(lead, charge, half_span)
                out.append({"code": code, "v_out": v_out, "lead": lead, "charge": charge,
                            "lead_lock_s": lock, "kpd_a_per_rad": slope})
            except measure.MeasureError as err:
                out.append({"code": code, "v_out": v_out, "lead": lead, "charge": charge,
                            "lead_lock_s": None, "kpd_a_per_rad": None, "error": str(err)})
        return out

    monkeypatch.setattr(detector, "gain_blocks", run)
    leads = 1e-12 * np.array([20.0, 25.0, 30.0, 35.0, 40.0])
    found = detector.gain_blocks_following(None, 0.0, [(3, 0.15, leads), (4, 0.30, leads)],
                                           5e-12, "gain")
    assert [name for name, _ in runs] == ["gain", "gain_again"]
    assert runs[1][1] == [(3, [13.0, 18.0, 23.0, 28.0, 33.0])]
    assert [r["code"] for r in found] == [3, 4]
    assert found[0]["lead_lock_s"] == pytest.approx(23e-12)
    assert found[1]["lead_lock_s"] == pytest.approx(30e-12)


def test_gain_blocks_following_keeps_the_reason_of_a_second_miss(monkeypatch):
    def run(corner, centre_delay, blocks, half_span, name, settle=1, max_step=None, dwell=None):
        return [{"code": code, "v_out": v_out, "lead": np.asarray(leads),
                 "charge": np.full(len(leads), 1e-15), "lead_lock_s": None,
                 "kpd_a_per_rad": None, "error": "miss in %s" % name}
                for code, v_out, leads in blocks]

    monkeypatch.setattr(detector, "gain_blocks", run)
    leads = 1e-12 * np.array([20.0, 25.0, 30.0])
    found = detector.gain_blocks_following(None, 0.0, [(3, 0.15, leads)], 5e-12, "gain")
    assert found[0]["kpd_a_per_rad"] is None
    assert found[0]["error"] == "miss in gain_again"
