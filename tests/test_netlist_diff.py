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
