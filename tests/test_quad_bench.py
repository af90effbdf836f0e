import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import quad  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
PERIOD = 1 / 4.5e9


def square_edges(delay_deg, cycles=12, start=50 * PS):
    return start + PERIOD * (np.arange(cycles) + delay_deg / 360)


def four_clocks(spacings):
    """Rising edges of I, Q, Ib and Qb with the given spacings in degrees."""
    delays = np.concatenate(([0.0], np.cumsum(spacings[:3])))
    return [square_edges(delay) for delay in delays]


# spacings

def test_spacings_of_known_offsets():
    found = measure.quad_spacings_deg(*four_clocks([93.0, 88.5, 90.0, 88.5]))
    np.testing.assert_allclose(found, [93.0, 88.5, 90.0, 88.5], atol=1e-6)


def test_spacings_from_sampled_square_waves():
    t = np.arange(0, 12 * PERIOD, 0.5 * PS)
    waves = []
    for delay in (0.0, 95.0, 180.0, 272.0):
        phase = (t / PERIOD - delay / 360) % 1
        waves.append(np.where(phase < 0.5, 0.7, 0.0))
    edges = [measure.crossings(t, wave, 0.35, "rise") for wave in waves]
    np.testing.assert_allclose(measure.quad_spacings_deg(*edges), [95, 85, 92, 88], atol=0.1)


def test_swapped_i_and_q_shows():
    i, q, ib, qb = four_clocks([90.0, 90.0, 90.0, 90.0])
    found = measure.quad_spacings_deg(q, i, qb, ib)
    np.testing.assert_allclose(found, [270, 270, 270, 270], atol=1e-6)


def test_late_q_moves_both_of_its_spacings():
    i, q, ib, qb = four_clocks([90.0, 90.0, 90.0, 90.0])
    found = measure.quad_spacings_deg(i, q + 2 / 360 * PERIOD, ib, qb)
    np.testing.assert_allclose(found, [92, 88, 90, 90], atol=1e-6)


def test_spacings_refuse_a_missing_clock():
    i, q, ib, qb = four_clocks([90.0, 90.0, 90.0, 90.0])
    with pytest.raises(MeasureError):
        measure.quad_spacings_deg(i, None, ib, qb)
    with pytest.raises(MeasureError):
        measure.quad_spacings_deg(i, np.delete(q, 4), ib, qb)


# worst over draws

@pytest.mark.parametrize("rows", [
    [[90, 92, 88, 90], [90, 89.5, 90.5, 90], [93.5, 90, 90, 86.5]],
    [[93.5, 90, 90, 86.5], [90, 89.5, 90.5, 90], [90, 92, 88, 90]],
])
def test_worst_error_in_either_order(rows):
    assert measure.worst_quad_error(rows) == pytest.approx(3.5)


def test_worst_error_takes_the_low_side_too():
    assert measure.worst_quad_error([[89, 91, 90, 90], [86, 94, 90, 90]]) == pytest.approx(4)
    assert measure.worst_quad_error([[86, 94, 90, 90], [89, 91, 90, 90]]) == pytest.approx(4)


@pytest.mark.parametrize("rows", [None, [], [[90, 90, 90]], [[90, 90, 90, np.nan]],
                                  [["a", 90, 90, 90]], [90, 90, 90, 90]])
def test_worst_error_refuses_garbled_rows(rows):
    with pytest.raises(MeasureError):
        measure.worst_quad_error(rows)


def test_summary_sigma_and_mean():
    rng = np.random.default_rng(1)
    table = 90 + rng.normal(0, 0.8, (400, 4))
    result = quad.summary(table)
    assert result["sigma"] == pytest.approx(0.8, rel=0.08)
    assert result["mean"] == pytest.approx(0.8 * np.sqrt(2 / np.pi), rel=0.08)
    assert result["worst"] == pytest.approx(np.max(np.abs(table - 90)))


# mismatch netlists

NETLIST = """
* cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a vss vss nmos_lvt nfin=2
+ l=21n $X=0.1 $Y=0.2
Cw y vss {0.15f*wscale} m=1
.ends
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends
"""


def test_every_transistor_gets_its_own_offset():
    text, names, offsets = quad.drawn_library(NETLIST, ("pair",), seed=3, sigma=0.015)
    assert [path for path, _ in offsets] == ["xpair.x1.Np", "xpair.x1.Nn", "xpair.x2.Np", "xpair.x2.Nn"]
    assert len({value for _, value in offsets}) == 4
    assert text.count("delvtrand=") == 4
    assert "$X" not in text
    subckts = quad.read_subckts(text)
    assert names["pair"].lower() in subckts
    # the two inverters are separate copies, so they keep separate offsets
    assert len([name for name in subckts if name.startswith("inv_")]) == 2


def test_draws_repeat_by_seed_and_differ_between_seeds():
    first = quad.drawn_library(NETLIST, ("pair",), seed=7, sigma=0.015)[2]
    again = quad.drawn_library(NETLIST, ("pair",), seed=7, sigma=0.015)[2]
    other = quad.drawn_library(NETLIST, ("pair",), seed=8, sigma=0.015)[2]
    assert first == again
    assert first != other


def test_offsets_have_the_stated_sigma():
    devices = "\n".join("Nd%d d g s b nmos_lvt nfin=1 l=21n" % k for k in range(4000))
    text = ".subckt big d g s b\n%s\n.ends\n" % devices
    offsets = np.array([value for _, value in quad.drawn_library(text, ("big",), 11, 0.015)[2]])
    assert offsets.std() == pytest.approx(0.015, rel=0.05)
    assert abs(offsets.mean()) < 0.001


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("Np y a", "Mp y a"), "M device"),
    (NETLIST.replace("l=21n $X", "l=21n delvtrand=0.01 $X"), "already"),
    (NETLIST.replace(".ends\n.subckt pair", ".subckt pair"), "opens inside"),
    (NETLIST.replace("x2 m y vdd vss inv", "x2 m y vdd vss"), None),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(quad.NetlistError) as caught:
        quad.drawn_library(text, ("pair",), 1, 0.015)
    if message:
        assert message in str(caught.value)


def test_missing_cell_fails():
    with pytest.raises(quad.NetlistError):
        quad.drawn_library(NETLIST, ("ring",), 1, 0.015)


def test_seeds_are_fixed_and_enough():
    assert len(quad.SEEDS) >= 20
    assert len(set(quad.SEEDS)) == len(quad.SEEDS)
    assert quad.SIGMA_V == pytest.approx(0.015)


# draws file and its plot

def test_draws_file_round_trip(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc/plots"))
    import plot_quadrature
    rows = [[0, 4501, "4.50010", "0.4100", "91.0000", "89.0000", "90.5000", "89.5000", "1.0000"],
            [1, 4502, "4.49990", "0.4120", "88.0000", "92.0000", "90.0000", "90.0000", "2.0000"]]
    path = tmp_path / "quad_draws.csv"
    quad.write_csv(path, rows)
    table = plot_quadrature.read_draws(path)
    np.testing.assert_allclose(table, [[91, 89, 90.5, 89.5], [88, 92, 90, 90]])
    assert measure.worst_quad_error(table) == pytest.approx(2)

    path.write_text("draw,seed\n")
    with pytest.raises(ValueError):
        plot_quadrature.read_draws(path)
    path.write_text(path.read_text() + "0,4501\n")
    with pytest.raises(ValueError):
        plot_quadrature.read_draws(path)


# one draw per drawn device

SPLIT = """
.subckt stage a y vdd vss
Nfpa y a vdd vdd pmos_lvt nfin=6 l=42n
Nfpb y a vdd vdd pmos_lvt nfin=6 l=42n
Nfpc vdd a y vdd pmos_lvt nfin=6 l=42n
Nfna y a vss vss nmos_lvt nfin=4 l=42n
Nfnb y a vss vss nmos_lvt nfin=4 l=42n
Nkeep_p0 y y vdd vdd pmos_lvt nfin=1 l=21n
Nkeep_p1 y y vdd vdd pmos_lvt nfin=1 l=21n
Ntail y a vss vss nmos_lvt nfin=2 l=21n
.ends
.subckt chain a y vdd vss
x1 a m vdd vss stage
x2 m y vdd vss stage
.ends
"""


def delvtrand_by_instance(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Nn":
            found.setdefault(words[0], []).append(float(words[-1].split("=")[1]))
    return found


def test_split_instances_share_one_offset():
    text, _, offsets = quad.drawn_library(SPLIT, ("stage",), seed=5, sigma=0.015, per_device=True)
    values = {name: found[0] for name, found in delvtrand_by_instance(text).items()}
    assert values["Nfpa"] == values["Nfpb"] == values["Nfpc"]
    assert values["Nfna"] == values["Nfnb"]
    assert values["Nkeep_p0"] == values["Nkeep_p1"]
    assert len({values["Nfpa"], values["Nfna"], values["Nkeep_p0"], values["Ntail"]}) == 4
    assert [path for path, _ in offsets] == ["xstage.Nfpa", "xstage.Nfna", "xstage.Nkeep_p0", "xstage.Ntail"]
    assert text.count("delvtrand=") == 8


def test_instance_mode_is_unchanged():
    plain = quad.drawn_library(SPLIT, ("stage",), seed=5, sigma=0.015)
    again = quad.drawn_library(SPLIT, ("stage",), seed=5, sigma=0.015, per_device=False)
    assert plain == again
    assert len(plain[2]) == 8
    assert len({value for _, value in plain[2]}) == 8


def test_two_copies_of_a_cell_draw_apart():
    text, _, offsets = quad.drawn_library(SPLIT, ("chain",), seed=9, sigma=0.015, per_device=True)
    assert len(offsets) == 8
    subckts = quad.read_subckts(text)
    copies = [name for name in subckts if name.startswith("stage_")]
    assert len(copies) == 2
    first, second = (delvtrand_by_instance("\n".join(subckts[name][2])) for name in copies)
    assert first["Nfpa"] == first["Nfpb"]
    assert first["Nfpa"] != second["Nfpa"]


@pytest.mark.parametrize("change", [
    ("Nfpb y a vdd vdd pmos_lvt nfin=6", "Nfpb y a vdd vdd pmos_lvt nfin=4"),
    ("Nfpb y a vdd vdd pmos_lvt nfin=6 l=42n", "Nfpb y a vdd vdd pmos_lvt nfin=6 l=21n"),
    ("Nfpb y a vdd vdd", "Nfpb y vss vdd vdd"),
    ("Nfpb y a vdd vdd pmos_lvt", "Nfpb y a vdd vdd pmos_slvt"),
])
def test_unequal_instances_are_separate_devices(change):
    text = quad.drawn_library(SPLIT.replace(*change), ("stage",), 5, 0.015, per_device=True)[0]
    values = {name: found[0] for name, found in delvtrand_by_instance(text).items()}
    assert values["Nfpa"] == values["Nfpc"]
    assert values["Nfpb"] != values["Nfpa"]


def test_per_device_offsets_have_the_stated_sigma():
    devices = "\n".join("Nd%d_%d d%d g s b nmos_lvt nfin=4 l=21n" % (k, i, k) for k in range(3000) for i in range(3))
    text = ".subckt big d g s b\n%s\n.ends\n" % devices
    offsets = np.array([value for _, value in quad.drawn_library(text, ("big",), 11, 0.015, True)[2]])
    assert offsets.size == 3000
    assert offsets.std() == pytest.approx(0.015, rel=0.05)


@pytest.mark.parametrize("name, stem", [
    ("Nfp5a", "nfp5"), ("Nfn5n", "nfn5"), ("Nin_i_p0", "nin_i_p"), ("Ndrv_qb_n5", "ndrv_qb_n"),
    ("Nxp0b", "nxp0"), ("Npq12", "npq"), ("N", "n"),
])
def test_name_stems(name, stem):
    assert quad.name_stem(name) == stem


@pytest.mark.parametrize("change", [
    ("Nfpb y a vdd vdd", "Nspare y a vdd vdd"),
    ("Nkeep_p1 y y", "Nhold_p1 y y"),
])
def test_parallel_names_without_a_stem_fail(change):
    with pytest.raises(quad.NetlistError) as caught:
        quad.drawn_library(SPLIT.replace(*change), ("stage",), 5, 0.015, per_device=True)
    assert "cannot be grouped" in str(caught.value)
    assert "xstage" in str(caught.value)
    # the instance mode needs no grouping and still draws
    assert len(quad.drawn_library(SPLIT.replace(*change), ("stage",), 5, 0.015)[2]) == 8


def test_a_name_placed_twice_fails():
    with pytest.raises(quad.NetlistError, match="placed twice"):
        quad.drawn_library(SPLIT.replace("Nfpc vdd", "Nfpa vdd"), ("stage",), 5, 0.015, per_device=True)


@pytest.mark.parametrize("environ, mode", [
    ({}, "instance"), ({"QUAD_MISMATCH": "device"}, "device"), ({"QUAD_MISMATCH": "Instance"}, "instance"),
])
def test_mismatch_mode(environ, mode):
    assert quad.mismatch_mode(environ) == mode


@pytest.mark.parametrize("value", ["devices", "1", "per-device"])
def test_unknown_mismatch_mode_fails(value):
    with pytest.raises(quad.NetlistError, match="QUAD_MISMATCH"):
        quad.mismatch_mode({"QUAD_MISMATCH": value})


# devices drawn once with m

DRAWN = """
.subckt stage a ab y yb vdd vss
Nrun x a vss vss nmos_lvt nfin=8 l=21n m=1
Nfpb yb a vdd vdd pmos_lvt nfin=6 l=42n m=3
Nfnb yb a x vss nmos_lvt nfin=4 l=42n m=4
Nfp y ab vdd vdd pmos_lvt nfin=6 l=42n m=3
Nfn y ab x vss nmos_lvt nfin=4 l=42n m=4
Cw x vss {0.15f*wscale} m=1
.ends
.subckt chain a ab y yb vdd vss
x1 a ab m mb vdd vss stage
x2 m mb y yb vdd vss stage
.ends
"""

# the same stage as split instances, placed pmos over nmos row by row
SPLIT_ROWS = """
.subckt stage a ab y yb vdd vss
Nrun x a vss vss nmos_lvt nfin=8 l=21n
%s
Cw x vss {0.15f*wscale} m=1
.ends
""" % "\n".join(
    ["Nfp%s%s %s vdd vdd pmos_lvt nfin=6 l=42n" % (out, letter, gate) if side == "p" else
     "Nfn%s%s %s x vss nmos_lvt nfin=4 l=42n" % (out, letter, gate)
     for out, gate in (("b", "yb a"), ("", "y ab")) for letter in "abcd" for side in "pn"
     if not (side == "p" and letter == "d")])


def test_m_expands_into_instances_with_their_own_offsets():
    text, _, offsets = quad.drawn_library(DRAWN, ("stage",), seed=5, sigma=0.015)
    values = delvtrand_by_instance(text)
    assert len(offsets) == 1 + 2 * (3 + 4)
    assert len({value for _, value in offsets}) == len(offsets)
    assert sorted(name for name in values if name.startswith("Nfpb")) == ["Nfpb_0", "Nfpb_1", "Nfpb_2"]
    assert sorted(name for name in values if name.startswith("Nfnb")) == ["Nfnb_%d" % k for k in range(4)]
    assert all(len(found) == 1 for found in values.values())
    body = quad.read_subckts(text)["stage_d5"][2]
    assert not any(" m=" in line for line in body if line[0] == "N")
    assert "Cw x vss {0.15f*wscale} m=1" in body
    assert "Nfnb_3 yb a x vss nmos_lvt nfin=4 l=42n delvtrand=%.6g" % values["Nfnb_3"][0] in body


def test_inverter_instances_draw_row_by_row():
    offsets = quad.drawn_library(DRAWN, ("stage",), seed=5, sigma=0.015)[2]
    assert [path.split(".")[1] for path, _ in offsets] == [
        "Nrun", "Nfpb_0", "Nfnb_0", "Nfpb_1", "Nfnb_1", "Nfpb_2", "Nfnb_2", "Nfnb_3",
        "Nfp_0", "Nfn_0", "Nfp_1", "Nfn_1", "Nfp_2", "Nfn_2", "Nfn_3"]


def test_drawn_and_split_stages_get_the_same_offsets():
    drawn = [value for _, value in quad.drawn_library(DRAWN, ("stage",), 7, 0.015)[2]]
    split = [value for _, value in quad.drawn_library(SPLIT_ROWS, ("stage",), 7, 0.015)[2]]
    assert drawn == split
    drawn = [value for _, value in quad.drawn_library(DRAWN, ("stage",), 7, 0.015, per_device=True)[2]]
    split = [value for _, value in quad.drawn_library(SPLIT_ROWS, ("stage",), 7, 0.015, per_device=True)[2]]
    assert drawn == split and len(drawn) == 5


def test_device_mode_keeps_m_and_draws_once():
    text, _, offsets = quad.drawn_library(DRAWN, ("stage",), seed=5, sigma=0.015, per_device=True)
    assert [path for path, _ in offsets] == ["xstage.Nrun", "xstage.Nfpb", "xstage.Nfnb", "xstage.Nfp", "xstage.Nfn"]
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("N")}
    assert sorted(lines) == ["Nfn", "Nfnb", "Nfp", "Nfpb", "Nrun"]
    assert " m=4 " in lines["Nfnb"] and lines["Nfnb"].count("delvtrand=") == 1


def test_copies_of_a_drawn_stage_draw_apart():
    offsets = quad.drawn_library(DRAWN, ("chain",), seed=9, sigma=0.015)[2]
    assert len(offsets) == 30
    assert offsets[1][0] == "xchain.x1.Nfpb_0" and offsets[16][0] == "xchain.x2.Nfpb_0"
    assert len({value for _, value in offsets}) == 30


@pytest.mark.parametrize("per_device", [False, True])
@pytest.mark.parametrize("change, message", [
    (("nfin=4 l=42n m=4\nNfp", "nfin=4 l=42n m=4 delvtrand=0.01\nNfp"), "already"),
    (("nfin=4 l=42n m=4\nNfp", "nfin=4 l=42n delvtrand=0.01 m=4\nNfp"), "already"),
    (("l=42n m=3\nNfnb", "l=42n m=2.5\nNfnb"), "whole count"),
    (("l=42n m=3\nNfnb", "l=42n m=0\nNfnb"), "whole count"),
    (("x2 m mb y yb vdd vss stage", "x2 m mb y yb vdd vss stage m=2"), "copies with m"),
])
def test_bad_m_devices_fail(per_device, change, message):
    with pytest.raises(quad.NetlistError, match=message):
        quad.drawn_library(DRAWN.replace(*change), ("chain",), 5, 0.015, per_device)


# the project's own split devices

def test_ring_and_buffer_netlists_group_as_drawn():
    folder = Path(__file__).resolve().parents[1] / "build/netlist"
    texts = []
    for cell in ("ring", "clkbuf"):
        path = folder / ("%s.spice" % cell)
        assert path.is_file(), "%s is missing: run make netlists" % path
        texts.append(path.read_text())
    text = "\n".join(texts)

    instances = quad.drawn_library(text, ("ring",), 4501, 0.015)[2]
    devices = quad.drawn_library(text, ("ring",), 4501, 0.015, per_device=True)[2]
    assert len(instances) == 452 and len(devices) == 244
    bank = [path for path, _ in instances if ".xbank" in path]
    assert len(bank) == 8 * 16
    # the bank's level cell: two dividers, the run and band inverters, and the line drivers
    assert sum(".xlevel." in path for path, _ in instances) == 72
    forward = [path for path, _ in instances if path.split(".")[-1].startswith(("Nfp", "Nfn"))]
    assert len(forward) == 4 * 2 * (12 + 14)
    assert sum(path.endswith("xstage2.Nfnb_13") for path in forward) == 1
    cross = [path for path, _ in instances if path.split(".")[-1].startswith(("Nxp", "Nxn"))]
    assert len(cross) == 32

    # the buffer's split devices are drawn once with m, in the chain placed four times
    instances = quad.drawn_library(text, ("clkbuf",), 4501, 0.015)[2]
    devices = quad.drawn_library(text, ("clkbuf",), 4501, 0.015, per_device=True)[2]
    assert len(instances) == 117 and len(devices) == 21
    assert sum(path.split(".")[-1].startswith("Nin_p") for path, _ in instances) == 32
    assert sum(path.split(".")[-1].startswith("Ndrv_n") for path, _ in instances) == 24


def step_ring(step_pct, at_mid):
    """Bands whose frequency at 0.30 V falls step_pct a code from at_mid(0), -3 GHz/V each."""
    def curve(band):
        vctrl = np.array(quad.ring.VCTRL)
        return vctrl, at_mid * (1 - step_pct / 100) ** band - 3e9 * (vctrl - 0.30)
    return curve


@pytest.mark.parametrize("start", [0, 3, 4, 5, 7])
def test_band_nearest_mid_is_the_one_band_search_keeps(start):
    # 6 % steps from 6 GHz: band 5 runs 4.43 GHz at 0.30 V, the nearest to 4.5 GHz; band 4
    # (4.72 GHz) and band 6 (4.17 GHz) also hold 4.5 GHz, away from the middle
    calls = []
    curve = step_ring(6.0, 6.0e9)
    band, (vctrl, freq) = quad.band_nearest_mid(start, lambda b: calls.append(b) or curve(b), 4.5e9)
    assert band == 5
    assert np.allclose(freq, curve(5)[1])
    assert len(calls) == len(set(calls))


def test_band_nearest_mid_on_a_tie_takes_the_lower_code():
    # 4.5 GHz exactly between the 0.30 V frequencies of bands 2 and 3
    curve = lambda band: (np.array(quad.ring.VCTRL),
                          (4.5e9 + (2.5 - band) * 0.2e9) - 3e9 * (np.array(quad.ring.VCTRL) - 0.30))
    assert quad.band_nearest_mid(3, curve, 4.5e9)[0] == 2
    assert quad.band_nearest_mid(2, curve, 4.5e9)[0] == 2


def test_band_nearest_mid_fails_when_no_band_reaches():
    with pytest.raises(MeasureError):
        quad.band_nearest_mid(2, step_ring(6.0, 3.0e9), 4.5e9)
