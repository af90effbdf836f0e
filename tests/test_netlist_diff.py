import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
import netlist_diff  # noqa: E402

OLD = """** sch_path: old.sch
.subckt inv vdd vss a y
*.PININFO vdd:B vss:B a:I y:O
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a vss vss nmos_lvt nfin=2 l=21n
Cw1 y vss {0.15f*wscale} m=1
.ends
"""


def test_same_netlist_in_another_order_has_no_difference():
    lines = OLD.splitlines()
    shuffled = "\n".join(lines[:3] + [lines[5], lines[3], lines[4]] + lines[6:])
    assert netlist_diff.compare(OLD, shuffled) == []


def test_footer_shows_as_port_added_device_and_changed_source():
    new = OLD.replace(".subckt inv vdd vss a y", ".subckt inv vdd vss a en y")
    new = new.replace("Nn y a vss vss", "Nn y a foot vss")
    new = new.replace(".ends", "Nf foot en vss vss nmos_lvt nfin=8 l=21n\n.ends")
    report = netlist_diff.compare(OLD, new)
    assert report == ["ports: vdd vss a y -> vdd vss a en y",
                      "added Nf foot en vss vss nmos_lvt nfin=8 l=21n",
                      "changed Nn: y a vss vss nmos_lvt nfin=2 l=21n -> y a foot vss nmos_lvt nfin=2 l=21n"]


def test_swapped_drain_and_source_is_a_difference():
    new = OLD.replace("Np y a vdd vdd", "Np vdd a y vdd")
    assert netlist_diff.compare(OLD, new) == [
        "changed Np: y a vdd vdd pmos_lvt nfin=2 l=21n -> vdd a y vdd pmos_lvt nfin=2 l=21n"]


def test_removed_device_and_changed_size():
    new = OLD.replace("Cw1 y vss {0.15f*wscale} m=1\n", "").replace("nfin=2 l=21n\nNn", "nfin=4 l=21n\nNn")
    assert netlist_diff.compare(OLD, new) == [
        "removed Cw1 y vss {0.15f*wscale} m=1",
        "changed Np: y a vdd vdd pmos_lvt nfin=2 l=21n -> y a vdd vdd pmos_lvt nfin=4 l=21n"]


def test_continuation_lines_are_joined():
    new = OLD.replace(".subckt inv vdd vss a y", ".subckt inv vdd vss\n+ a y")
    assert netlist_diff.compare(OLD, new) == []


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    ("Np y a vdd vdd pmos_lvt\n", "no .subckt"),
    (".subckt inv a y\nNp y a vdd vdd pmos_lvt\n", "no .ends"),
    (".subckt inv a y\n.ends\n", "no device"),
    (".subckt inv a y\nNp y a\nNp y a\n.ends\n", "twice"),
    ("+ a y\n", "continuation"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(netlist_diff.NetlistError, match=message):
        netlist_diff.compare(OLD, text)


def test_command_fails_on_an_unexpected_count_and_on_a_missing_file(tmp_path):
    old = tmp_path / "old.spice"
    new = tmp_path / "new.spice"
    old.write_text(OLD)
    new.write_text(OLD.replace("nfin=2 l=21n\nNn", "nfin=4 l=21n\nNn"))
    script = str(ROOT / "cells/netlist_diff.py")
    run = lambda *args: subprocess.run([sys.executable, script, *args], capture_output=True, text=True)
    assert run(str(old), str(new), "--expect", "1").returncode == 0
    assert run(str(old), str(new)).returncode == 1
    assert run(str(old), str(tmp_path / "missing.spice")).returncode == 2


# flattened, with m expanded

FLAT = """.subckt pair vdd vss a y
Np1a mid a vdd vdd pmos_lvt nfin=6 l=42n
Nn1a mid a vss vss nmos_lvt nfin=4 l=42n
Np1b mid a vdd vdd pmos_lvt nfin=6 l=42n
Nn1b mid a vss vss nmos_lvt nfin=4 l=42n
Nn1c mid a vss vss nmos_lvt nfin=4 l=42n
Cw1 mid vss {0.15f*wscale} m=1
Np2 y mid vdd vdd pmos_lvt nfin=2 l=21n
Nn2 y mid vss vss nmos_lvt nfin=2 l=21n
.ends
"""

DRAWN = """.subckt pair vdd vss a y
xfirst a between vdd vss inv
Np y between vdd vdd pmos_lvt nfin=2 l=21n m=1
Nn y between vss vss nmos_lvt nfin=2 l=21n m=1
.ends
.subckt inv in out vdd vss
Nn out in vss vss nmos_lvt nfin=4 l=42n m=3
Cw vss out {0.15f*wscale} m=1
Np out in vdd vdd pmos_lvt l=42n nfin=6 m=2
.ends
"""


def test_hierarchy_with_m_equals_the_flat_netlist():
    assert netlist_diff.flat_compare(FLAT, DRAWN) == []
    assert netlist_diff.flat_compare(DRAWN, FLAT) == []


def test_flattened_names_and_counts():
    ports, devices = netlist_diff.flatten(DRAWN)
    assert ports == ["vdd", "vss", "a", "y"]
    assert sorted(device.name for device in devices) == [
        "Nn", "Np", "xfirst.Cw", "xfirst.Nn_0", "xfirst.Nn_1", "xfirst.Nn_2", "xfirst.Np_0", "xfirst.Np_1"]
    assert {device.nets for device in devices if device.name.startswith("xfirst.Nn")} == {
        ("between", "a", "vss", "vss")}


def test_one_fin_is_a_difference():
    report = netlist_diff.flat_compare(FLAT, DRAWN.replace("nfin=4 l=42n m=3", "nfin=5 l=42n m=3"))
    assert "count n nmos_lvt l=42n nfin=4: 3 -> 0" in report
    assert "count n nmos_lvt l=42n nfin=5: 0 -> 3" in report


def test_one_swapped_terminal_is_a_difference():
    report = netlist_diff.flat_compare(FLAT, DRAWN.replace("Np y between vdd", "Np between y vdd"))
    assert report
    assert not any(line.startswith("count") for line in report)
    assert "removed Np2 y mid vdd vdd pmos_lvt l=21n nfin=2" in report


def test_swapped_internal_nets_of_equal_devices_are_found():
    # same device counts and the same port nets, but the output stage hangs off the wrong node
    wrong = DRAWN.replace("Nn y between vss", "Nn y a vss")
    assert netlist_diff.flat_compare(FLAT, wrong)


@pytest.mark.parametrize("drawn, flat", [(3, 2), (2, 3)])
def test_m_against_one_instance_fewer_or_more(drawn, flat):
    old = FLAT.replace("Nn1c mid a vss vss nmos_lvt nfin=4 l=42n\n", "") if flat == 2 else FLAT
    new = DRAWN.replace("nfin=4 l=42n m=3", "nfin=4 l=42n m=%d" % drawn)
    report = netlist_diff.flat_compare(old, new)
    assert report[0] == "count n nmos_lvt l=42n nfin=4: %d -> %d" % (flat, drawn)
    assert report[1].startswith("added xfirst.Nn_0" if drawn > flat else "removed Nn1a")
    assert len(report) == 2


def test_parallel_instances_and_m_equal_both_ways():
    parallel = FLAT.replace("Nn1c mid a vss vss nmos_lvt nfin=4 l=42n\n", "Nn1c mid a vss vss nmos_lvt nfin=4 l=42n m=1\n")
    assert netlist_diff.flat_compare(parallel, DRAWN) == []


def test_ports_differ():
    report = netlist_diff.flat_compare(FLAT, DRAWN.replace(".subckt pair vdd vss a y", ".subckt pair vdd vss y a"))
    assert report[0] == "ports: vdd vss a y -> vdd vss y a"


def test_named_cell_is_compared():
    other = ".subckt spare x\nR1 x 0 1k\n.ends\n"
    assert netlist_diff.flat_compare(other + FLAT, DRAWN, "pair") == []
    with pytest.raises(netlist_diff.NetlistError, match="no .subckt"):
        netlist_diff.flat_compare(FLAT, DRAWN, "ring")


@pytest.mark.parametrize("change, message", [
    (("vdd vss inv\n", "vdd vss invx\n"), "does not hold"),
    (("xfirst a between vdd vss inv", "xfirst a between vdd inv"), "joins 3 nets"),
    (("m=3", "m=2.5"), "no whole count"),
    (("m=3", "m=three"), "no number"),
    (("m=3", "m=0"), "no whole count"),
    (("Cw vss out", "Vw vss out"), "not compared"),
    (("Nn out in vss vss nmos_lvt", "Nn out in vss"), "short"),
    (("nfin=4 l=42n m=3", "nfin=4 42n m=3"), "stray word"),
    (("Np out in vdd vdd", "Nn out in vdd vdd"), "twice"),
    ((".ends\n.subckt inv", ".subckt inv"), "opens inside"),
    (("xfirst a between vdd vss inv", "xfirst a between vdd vss pair"), "places itself"),
])
def test_garbled_hierarchy_fails(change, message):
    with pytest.raises(netlist_diff.NetlistError, match=message):
        netlist_diff.flat_compare(FLAT, DRAWN.replace(*change))


def test_flat_command(tmp_path):
    old = tmp_path / "old.spice"
    new = tmp_path / "new.spice"
    old.write_text(FLAT)
    new.write_text(DRAWN)
    script = str(ROOT / "cells/netlist_diff.py")
    run = lambda *args: subprocess.run([sys.executable, script, *args], capture_output=True, text=True)
    assert run(str(old), str(new), "--flat").returncode == 0
    assert run(str(old), str(new)).returncode == 2
    new.write_text(DRAWN.replace("m=3", "m=2"))
    assert run(str(old), str(new), "--flat").returncode == 1
    new.write_text("garbled\n")
    assert run(str(old), str(new), "--flat").returncode == 2
