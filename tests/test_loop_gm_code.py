"""The gm code of the loop bench's runs, from the logic's rule on a ring with a known count."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import behavioural  # noqa: E402
import spur  # noqa: E402
import whole_loop as loop  # noqa: E402

CASES = ROOT / "tests/cases"
V_MID = 0.30
V_SPAN = 0.10


@pytest.fixture
def linear_ring(monkeypatch):
    """A ring whose frequency falls linearly with vctrl, by the kvco given to set_count."""
    fit = loop.fit_module()
    slope = {}

    def frequency(tuning, band, vctrl):
        return slope["f_vmid"] - slope["kvco"] * (vctrl - V_MID)

    def set_count(count, f_vmid=4e9):
        # The ring runs exactly on target at vmid, so it is counted over the whole span in
        # windows of 256 cycles of 4 ns and locks mid-span, where the bend leaves the count as
        # it is. At N = 16 that count is the one over half the span in 512 cycles.
        slope["f_vmid"] = f_vmid
        slope["kvco"] = count / (512 * 4e-9 * V_SPAN / 2 / 16)

    monkeypatch.setattr(fit, "frequency", frequency)
    return set_count


def codes_of(count, set_count, vmid=V_MID, vlo=V_MID - V_SPAN / 2, vhi=V_MID + V_SPAN / 2,
             **options):
    set_count(count)
    preset = {"vmid": vmid, "vlo": vlo, "vhi": vhi}
    return loop.gm_codes({}, 9, preset, rtl=CASES / "tether_ctrl_params.sv", **options)


PRESET = {"vmid": V_MID, "vlo": V_MID - V_SPAN / 2, "vhi": V_MID + V_SPAN / 2}


def test_count_of_sixteen_gives_code_3(linear_ring):
    codes, count = codes_of(16.0, linear_ring)
    assert count == pytest.approx(16.0)
    assert codes == (3,)


@pytest.mark.parametrize("count, codes", [(14.6, (3, 4)), (20.5, (2, 3)), (12.0, (4, 5)), (12.6, (4,)),
                                          (30.0, (2,)), (8.0, (6, 7)), (4.0, (7,))])
def test_both_ends_of_the_count_error(linear_ring, count, codes):
    assert codes_of(count, linear_ring)[0] == codes


def test_code_follows_the_divide_ratio(linear_ring):
    # the same slope counts 16/12 as many divided edges at N = 12
    linear_ring(16.0, 3e9)
    codes, count = loop.gm_codes({}, 9, PRESET, n=12, rtl=CASES / "tether_ctrl_params.sv")
    assert count == pytest.approx(16.0 * 16 / 12)
    assert codes == (2, 3)


@pytest.mark.parametrize("n, slope", [(15, 3e9), (16, 2e9), (17, 1e9)])
def test_count_on_the_side_of_the_lock(monkeypatch, n, slope):
    # 3 GHz/V above vmid and 1 GHz/V below: 4.0 GHz at vmid is fast for N = 15 and slow for 17.
    # At N = 16 it reads exactly the target and takes the mean slope over the whole span.
    fit = loop.fit_module()
    monkeypatch.setattr(fit, "frequency", lambda tuning, band, v: 4e9 - (v - V_MID)
                        * (3e9 if v > V_MID else 1e9))
    _, count = loop.gm_codes({}, 9, PRESET, n=n, rtl=CASES / "tether_ctrl_params.sv")
    assert count == pytest.approx(512 * 4e-9 * slope * V_SPAN / 2 / n)



@pytest.mark.parametrize("f_vmid, codes, slope", [(3.97e9, (5, 6), 2.25e9),
                                                  (4.03e9, (3, 4), 2.25e9),
                                                  (3.92e9, (6, 7), 1.5e9)])
def test_a_band_the_search_may_read_fast_takes_both_sides(monkeypatch, f_vmid, codes, slope):
    # 3 GHz/V above vmid and 1.5 GHz/V below, at N = 16. 0.75 % slow counts 63.5 edges in the
    # search, so it may read 64 (whole span, count 14.4, lower window 2.88 periods above the
    # target, bent to 10.08) or 63 (9.6 and 5.76, also bent to 10.08), codes 5 to 6 either
    # way. 0.75 % fast reads 64 (14.4 and 6.72, bent to 13.92, codes 3 to 4) or 65 (19.2 and
    # 3.84, bent to 16.32, code 3). 2 % slow counts 62.7 and is read slow only, with its lock
    # below vlo (9.6 and -0.64, bent to 6.88, codes 6 to 7).
    fit = loop.fit_module()
    monkeypatch.setattr(fit, "frequency", lambda tuning, band, v: f_vmid - (v - V_MID)
                        * (3e9 if v > V_MID else 1.5e9))
    found, count = loop.gm_codes({}, 9, PRESET, n=16, rtl=CASES / "tether_ctrl_params.sv")
    assert found == codes
    assert count == pytest.approx(512 * 4e-9 * slope * V_SPAN / 2 / 16)


def test_swapped_preset_levels_fail(linear_ring):
    with pytest.raises(loop.GmCodeError):
        codes_of(16.0, linear_ring, vlo=V_MID + V_SPAN / 2, vhi=V_MID - V_SPAN / 2)


@pytest.mark.parametrize("change", [{"vlo": None}, {"vhi": float("nan")}, {"vlo": "0.25"},
                                    {"vmid": 0.36}, {"vmid": None}, {"n": 11}, {"n": 19}])
def test_garbled_inputs_fail(linear_ring, change):
    with pytest.raises(loop.GmCodeError):
        codes_of(16.0, linear_ring, **change)


@pytest.mark.parametrize("band", [32, -1, 9.0, True])
def test_band_outside_the_range_fails(linear_ring, band):
    linear_ring(16.0)
    with pytest.raises(loop.GmCodeError):
        loop.gm_codes({}, band, PRESET, rtl=CASES / "tether_ctrl_params.sv")


def test_missing_logic_source_fails(linear_ring, tmp_path):
    linear_ring(16.0)
    with pytest.raises(ValueError, match="not found"):
        loop.gm_codes({}, 9, PRESET, rtl=tmp_path / "absent.sv")


def test_garbled_tuning_fails():
    with pytest.raises(ValueError):
        loop.gm_codes({"a": "garbled"}, 9, PRESET)


def test_measured_tuning_gives_a_code_in_range():
    fit = json.loads((CASES / "fit_tt.json").read_text())
    codes, count = loop.gm_codes(fit["tuning"], fit["band_4g"], PRESET)
    assert count > 0 and codes and all(1 <= code <= 7 for code in codes)
    assert list(codes) == list(range(codes[0], codes[-1] + 1))


def test_fit_without_preset_levels_fails():
    fit = json.loads((CASES / "fit_tt.json").read_text())
    with pytest.raises(loop.MissingPiece):
        loop.fit_codes(fit)


def test_spur_takes_the_highest_code(linear_ring):
    linear_ring(14.6)
    assert spur.gm_code_for({}, 9, PRESET)[0] == 4
    linear_ring(20.5)
    assert spur.gm_code_for({}, 9, PRESET)[0] == 3


# Kpd and lock delay of the codes used

def settling_fit():
    return {"lock_delay_s": 40e-12, "kpd_wide": {4: 0.3e-6},
            "detector": {"lead_lock_s": 20e-12, "centre_delay_s": 100e-12},
            "missing": {"kpd": "not measured here"}}


@pytest.fixture
def gain_blocks(monkeypatch):
    """gain_blocks stand-in: Kpd 0.15 uA/rad a tail unit; code 3's lock point 4 ps later than
    the wide sweep's, code 2's 6 ps earlier and code 4's on it."""
    calls = []
    locks = {2: 26e-12, 3: 16e-12, 4: 20e-12}

    def run(corner, centre_delay, blocks, half_span, name, settle=1, max_step=None, dwell=None):
        calls.append([code for code, _, _ in blocks])
        return [{"code": code, "v_out": v_out, "kpd_a_per_rad": 0.15e-6 * code,
                 "lead_lock_s": locks[code]} for code, v_out, _ in blocks]

    monkeypatch.setattr(loop.fit_module().detector, "gain_blocks", run)
    return calls


def printed(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines()
            if "=" in line}


def test_every_code_and_code_4_get_their_own_gain_and_lock_delay(gain_blocks, capsys):
    fit = settling_fit()
    loop.add_gains(None, fit, (2, 3))
    assert gain_blocks == [[2, 3, 4]]
    # code 4 comes from its gain block, not from the wide sweep's half as large a gain
    assert fit["kpd"] == pytest.approx({2: 0.3e-6, 3: 0.45e-6, 4: 0.6e-6})
    # a lock point further ahead of the pulse centre needs an earlier ring crossing
    assert fit["lock_delays"][2] == pytest.approx(34e-12)
    assert fit["lock_delays"][3] == pytest.approx(44e-12)
    assert loop.at_code(fit, 3)["lock_delay_s"] == pytest.approx(44e-12)
    assert loop.at_code(fit, 3)["gm_code"] == 3
    with pytest.raises(loop.MissingPiece):
        loop.at_code(fit, 4)
    assert "kpd" not in fit["missing"]
    assert "(2, 3)" in fit["missing"]["kpd_vout at other codes and outputs"]
    figures = printed(capsys.readouterr().out)
    assert figures["kpd_gm4_block_ua_per_rad"] == pytest.approx(0.6)
    assert figures["kpd_gm4_wide_ua_per_rad"] == pytest.approx(0.3)
    assert figures["kpd_check_ratio"] == pytest.approx(2.0)
    assert figures["kpd_gm3_to_gm4"] == pytest.approx(0.75)
    assert figures["kpd_gm4_ua_per_rad"] == pytest.approx(0.6)
    # main prints the Kpd of the codes the logic sets
    assert "kpd_gm3_ua_per_rad" not in figures


def test_check_ratio_shows_a_wide_sweep_twice_the_block(gain_blocks, capsys):
    fit = settling_fit()
    fit["kpd_wide"] = {4: 1.2e-6}
    loop.add_gains(None, fit, (4,))
    assert printed(capsys.readouterr().out)["kpd_check_ratio"] == pytest.approx(0.5)


def test_code_4_alone_runs_its_own_gain_block(gain_blocks):
    fit = settling_fit()
    loop.add_gains(None, fit, (4,))
    assert gain_blocks == [[4]]
    assert fit["kpd"] == pytest.approx({4: 0.6e-6})
    assert loop.at_code(fit, 4)["lock_delay_s"] == pytest.approx(40e-12)


def test_fit_read_back_from_json_keeps_its_codes(gain_blocks):
    fit = json.loads(json.dumps(settling_fit()))
    loop.add_gains(None, fit, (3, 4))
    assert set(fit["kpd"]) == {3, 4}
    back = json.loads(json.dumps(fit))
    assert loop.at_code(back, 3)["lock_delay_s"] == pytest.approx(44e-12)


@pytest.mark.parametrize("missed", [3, 4])
def test_code_whose_gain_was_not_found_fails(monkeypatch, missed):
    def run(corner, centre_delay, blocks, half_span, name, settle=1, max_step=None, dwell=None):
        return [{"code": code, "v_out": v_out, "kpd_a_per_rad": None, "lead_lock_s": None,
                 "error": "lock point outside the sweep"} if code == missed else
                {"code": code, "v_out": v_out, "kpd_a_per_rad": 0.15e-6 * code, "lead_lock_s": 20e-12}
                for code, v_out, _ in blocks]

    monkeypatch.setattr(loop.fit_module().detector, "gain_blocks", run)
    with pytest.raises(loop.MissingPiece, match="gm code %d" % missed):
        loop.add_gains(None, settling_fit(), (3,))


def test_fit_without_code_4_lock_point_fails(gain_blocks):
    fit = settling_fit()
    del fit["detector"]["lead_lock_s"]
    with pytest.raises(loop.MissingPiece):
        loop.add_gains(None, fit, (3,))


def test_fit_without_the_wide_sweep_gain_fails(gain_blocks):
    fit = settling_fit()
    del fit["kpd_wide"]
    with pytest.raises(loop.MissingPiece, match="wide-sweep Kpd"):
        loop.add_gains(None, fit, (3,))
    assert gain_blocks == []


@pytest.mark.parametrize("code", [0, 8, None, True])
def test_top_pins_refuse_a_code_outside_the_range(code):
    with pytest.raises(ValueError):
        loop.control_levels(loop.top_ports(), 9, True, code)


@pytest.mark.parametrize("code", [0, 8, True])
def test_model_settling_refuses_a_code_outside_the_range(code, tmp_path):
    fit = json.loads((CASES / "fit_tt.json").read_text())
    with pytest.raises(behavioural.ModelError, match="gm code"):
        behavioural.settle_after_step(fit, code, folder=tmp_path)
