"""Bench runner: corner, waveform files, log checks and figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


def corner_files(tmp_path, header=".param vdd=0.665\n.param rscale=1.2\n"):
    (tmp_path / "h.sp").write_text(header)
    (tmp_path / "n.sp").write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "h.sp"), "SIGNOFF_NETLIST": str(tmp_path / "n.sp"),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "ss"}


def test_corner_reads_supply_and_scales(tmp_path):
    corner = spice.Corner(corner_files(tmp_path))
    assert corner.vdd == pytest.approx(0.665)
    assert corner.params["rscale"] == "1.2"
    assert corner.name == "ss"


def test_corner_without_signoff_fails(tmp_path):
    environ = corner_files(tmp_path)
    del environ["SIGNOFF_NETLIST"]
    with pytest.raises(spice.SimError):
        spice.Corner(environ)


def test_corner_without_supply_fails(tmp_path):
    with pytest.raises(spice.SimError):
        spice.Corner(corner_files(tmp_path, header=".temp 25\n"))


def test_wrdata_columns(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a) i(vdd)\n 0 0.1 -1e-3\n 1e-12 0.2 -2e-3\n 2e-12 0.3 -3e-3\n")
    wave = spice.read_wrdata(path)
    assert list(wave) == ["time", "v(a)", "i(vdd)"]
    assert wave["v(a)"][2] == pytest.approx(0.3)
    assert wave["i(vdd)"][0] == pytest.approx(-1e-3)


def test_wrdata_keeps_the_later_of_two_rows_at_one_time(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n 2e-12 0.3\n 2e-12 0.4\n")
    wave = spice.read_wrdata(path)
    assert list(wave["time"]) == [0, 1e-12, 2e-12]
    assert wave["v(a)"][-1] == pytest.approx(0.4)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 0.1\n",
    " time v(a)\n 0 0.1\n 1e-12 abc\n",
    " time v(a)\n 0 0.1\n 1e-12 0.2 0.3\n",
    " time v(a)\n 0 0.1\n 1e-12 nan\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(spice.SimError):
        spice.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SimError):
        spice.read_wrdata(tmp_path / "none.dat")


@pytest.mark.parametrize("line, fatal", [
    ("Error: Transient op failed, timestep too small", True),
    ("doAnalyses: TRAN:  Timestep too small; trouble with node x", True),
    ("run simulation(s) aborted", True),
    ("Error: no such vector v(x)", True),
    ("Warning: singular matrix:  check node n.x#t", False),
    ("Note: Source stepping completed", False),
    ("Warning : IC on non-existent node - xring.xp0, ignored", True),
])
def test_log_lines(line, fatal):
    assert bool(spice.FATAL.search(line)) == fatal


def test_emit_prints_and_rejects_non_finite(capsys):
    spice.emit("power_mw", 3.25)
    assert capsys.readouterr().out == "power_mw = 3.25\n"
    with pytest.raises(spice.SimError):
        spice.emit("power_mw", float("nan"))


def test_run_of_a_broken_deck_fails(tmp_path):
    corner = spice.Corner(corner_files(tmp_path, header=".param vdd=0.7\n"))
    with pytest.raises(spice.SimError):
        spice.run(corner, "broken", "x1 a 0 nosuchcell\nv1 a 0 1\n.tran 1p 10p\n"
                  ".control\nrun\n.endc\n")


def test_run_of_an_rc_step(tmp_path):
    corner = spice.Corner(corner_files(tmp_path, header=".param vdd=0.7\n"))
    spice.run(corner, "rc", """
v1 a 0 pwl(0 0 1p {vdd})
r1 a b 1k
c1 b 0 1p
.tran 1p 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata rc.dat v(b)
.endc
""")
    wave = spice.read_wrdata(tmp_path / "rc.dat")
    # one time constant (1 ns) reaches 63 % of the step
    at = abs(wave["time"] - 1e-9).argmin()
    assert wave["v(b)"][at] == pytest.approx(0.7 * 0.632, rel=0.02)


def test_cpu_seconds_counts_this_process_and_its_children():
    import subprocess
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    children = spice.cpu_seconds() - before
    assert children > 0.01
    start = spice.cpu_seconds()
    sum(range(3000000))
    assert spice.cpu_seconds() - start > 0.01
