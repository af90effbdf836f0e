import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import standby  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
VDD = 0.7

TOP = """* test top
.subckt tether vdd vss a en b
+ c
xone vdd vss a en one
xtwo vdd vss b c two
.ends tether
"""


# supply power

def test_block_powers_gives_each_block_its_mean_power():
    t = np.linspace(0, 8 * NS, 801)
    # a 4 ns clock that draws 20 uA for 1 ns of every period, on 1 uA of leakage
    clocked = 1e-6 + 20e-6 * ((t % (4 * NS)) < 1 * NS)
    currents = {"static": np.full(t.size, 3e-6), "clocked": clocked}
    powers = standby.block_powers(t, currents, VDD, 0.0, 8 * NS)
    assert powers["static"] == pytest.approx(3e-6 * VDD, rel=1e-6)
    assert powers["clocked"] == pytest.approx(6e-6 * VDD, rel=0.02)


def test_block_powers_fails_on_a_swapped_current_sign_and_on_no_blocks():
    t = np.linspace(0, 8 * NS, 81)
    with pytest.raises(MeasureError, match="sign"):
        standby.block_powers(t, {"ring": np.full(t.size, -1e-6)}, VDD, 0.0, 8 * NS)
    with pytest.raises(MeasureError):
        standby.block_powers(t, {}, VDD, 0.0, 8 * NS)


def test_settled_run_passes_and_a_drifting_block_is_named():
    t = np.linspace(0, 16 * NS, 1601)
    steady = np.full(t.size, 2e-6)
    drifting = 1e-6 + 1e-6 * t / (16 * NS)
    late = standby.check_settled(t, {"bias": steady}, VDD, 16 * NS, 8 * NS, 0.02, 0.05e-6)
    assert late["bias"] == pytest.approx(2e-6 * VDD)
    with pytest.raises(MeasureError, match="ring"):
        standby.check_settled(t, {"bias": steady, "ring": drifting}, VDD, 16 * NS, 8 * NS,
                              0.02, 0.05e-6)


def test_settling_floor_lets_a_tiny_leakage_move():
    t = np.linspace(0, 16 * NS, 1601)
    tiny = 1e-9 + 1e-9 * t / (16 * NS)
    late = standby.check_settled(t, {"gm": tiny}, VDD, 16 * NS, 8 * NS, 0.02, 0.05e-6)
    assert late["gm"] < 2e-9 * VDD


# droop

def test_worst_rate_is_current_over_capacitance_with_its_sign():
    vctrl = [0.15, 0.30, 0.45]
    assert standby.worst_rate(vctrl, [10e-12, -46e-12, 20e-12], 46e-12) == pytest.approx(-1.0)
    assert standby.worst_rate(vctrl, [-10e-12, 46e-12, -20e-12], 46e-12) == pytest.approx(1.0)


@pytest.mark.parametrize("currents", [[1e-12, 5e-12], [5e-12, 1e-12]])
def test_worst_rate_picks_the_larger_in_either_order(currents):
    assert standby.worst_rate([0.2, 0.4], currents, 1e-12) == pytest.approx(5.0)


@pytest.mark.parametrize("vctrl, current, capacitance", [
    ([0.2], [1e-12], 1e-12),
    ([0.2, 0.3], [1e-12], 1e-12),
    ([0.2, 0.3], [1e-12, np.nan], 1e-12),
    ([0.2, 0.3], [1e-12, 2e-12], 0.0),
    (None, [1e-12, 2e-12], 1e-12),
])
def test_worst_rate_fails_on_bad_input(vctrl, current, capacitance):
    with pytest.raises(MeasureError):
        standby.worst_rate(vctrl, current, capacitance)


# top netlist

def test_read_top_joins_continuations_and_lists_instances():
    ports, instances = standby.read_top(TOP)
    assert ports == ["vdd", "vss", "a", "en", "b", "c"]
    assert instances == [("xone", ["vdd", "vss", "a", "en"], "one"),
                         ("xtwo", ["vdd", "vss", "b", "c"], "two")]


def test_split_supplies_gives_each_block_its_own_supply():
    _, instances = standby.read_top(TOP)
    assert standby.split_supplies(instances, ("one", "two")) == [
        "xone vdd_one 0 a en one", "xtwo vdd_two 0 b c two"]
    assert standby.split_supplies(instances, ("one", "two"), shared="vdd_leak")[1] == \
        "xtwo vdd_leak 0 b c two"


@pytest.mark.parametrize("text, blocks, message", [
    (TOP, ("one",), "unknown"),
    (TOP, ("one", "two", "three"), "missing"),
    (TOP.replace("xtwo vdd vss", "xtwo vss vdd"), ("one", "two"), "vdd vss"),
    (TOP.replace("xtwo vdd vss b c two", "xtwo vdd vss b c one"), ("one", "two"), "missing"),
])
def test_split_supplies_fails_when_top_and_bench_disagree(text, blocks, message):
    _, instances = standby.read_top(text)
    with pytest.raises(spice.SimError, match=message):
        standby.split_supplies(instances, blocks)


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt tether"),
    (".subckt tether vdd vss\n.ends tether\n", "no instance"),
    (".subckt tether vdd vss\nr1 vdd vss 1k\n.ends tether\n", "device of its own"),
])
def test_read_top_fails_on_a_garbled_top(text, message):
    with pytest.raises(spice.SimError, match=message):
        standby.read_top(text)


def test_the_project_top_has_every_block_once_and_every_standby_pin():
    ports, instances = standby.top()
    assert len(standby.split_supplies(instances, standby.BLOCKS)) == len(standby.BLOCKS)
    lines = standby.driven_pins(ports, standby.logic_levels(), "vlogic")
    assert "rsamp_en 0 samp_en 100" in lines
    assert "csamp_en samp_en 0 1f" in lines
    assert "rpre_en 0 pre_en 100" in lines
    assert "ren vlogic en 100" in lines
    assert "rrun 0 run 100" in lines


def test_driven_pins_fails_on_a_pin_the_top_lacks():
    with pytest.raises(spice.SimError, match="no port"):
        standby.driven_pins(["vdd", "vss"], {"samp_en": 0}, "vlogic")


def test_window_keeps_only_the_points_inside_it():
    vctrl = [0.15, 0.20, 0.30, 0.40, 0.45]
    current = [9e-12, 1e-12, -2e-12, 3e-12, -8e-12]
    assert standby.worst_rate(vctrl, current, 1e-12, (0.2, 0.4)) == pytest.approx(3.0)
    assert standby.worst_rate(vctrl, current, 1e-12) == pytest.approx(9.0)
    with pytest.raises(MeasureError, match="fewer than two"):
        standby.worst_rate(vctrl, current, 1e-12, (0.31, 0.39))


def test_rate_at_interpolates_between_sweep_points():
    vctrl = [0.2, 0.3, 0.4]
    current = [46e-12, -46e-12, 92e-12]
    assert standby.rate_at(vctrl, current, 46e-12, 0.25) == pytest.approx(0.0, abs=1e-9)
    assert standby.rate_at(vctrl, current, 46e-12, 0.3) == pytest.approx(-1.0)
    assert standby.rate_at(vctrl, current, 46e-12, 0.35) == pytest.approx(0.5)


@pytest.mark.parametrize("vctrl, level", [
    ([0.2, 0.3, 0.4], 0.45),
    ([0.2, 0.3, 0.4], 0.1),
    ([0.3, 0.2, 0.4], 0.25),
])
def test_rate_at_fails_outside_the_sweep_or_on_an_unordered_one(vctrl, level):
    with pytest.raises(MeasureError):
        standby.rate_at(vctrl, [1e-12, 2e-12, 3e-12], 1e-12, level)
