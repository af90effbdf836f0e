import gzip
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic_power  # noqa: E402
import standby  # noqa: E402
from measure import MeasureError  # noqa: E402
from rtl_sim import ToolError  # noqa: E402

REPORT = """\
[WARNING STA-1453] clock div pin div has no vcd transitions.
Annotated 7703 pin activities.
tether-power annotation
vcd          7703
unannotated     0
tether-power report
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.200000e-04 7.000000e-07 8.000000e-08 1.207800e-04  55.4%
Combinational        9.000000e-07 9.000000e-07 2.000000e-07 2.000000e-06   0.9%
Clock                4.800000e-05 4.700000e-05 1.000000e-08 9.501000e-05  43.6%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.689000e-04 4.860000e-05 2.900000e-07 2.177900e-04 100.0%
                            77.5%        22.3%         0.1%
tether-power end
"""


# power report

def test_power_report_gives_watts_of_each_group_and_the_total():
    rows = logic_power.parse_power_report(REPORT)
    assert rows["Total"]["total"] == pytest.approx(217.79e-6, rel=1e-6)
    assert rows["Total"]["internal"] == pytest.approx(168.9e-6, rel=1e-6)
    assert rows["Total"]["switching"] == pytest.approx(48.6e-6, rel=1e-6)
    assert rows["Total"]["leakage"] == pytest.approx(0.29e-6, rel=1e-6)
    assert rows["Clock"]["total"] == pytest.approx(95.01e-6, rel=1e-6)
    assert rows["Sequential"]["internal"] == pytest.approx(120e-6, rel=1e-6)


def test_annotation_counts_the_pins_from_the_vcd():
    assert logic_power.parse_annotation(REPORT) == 7703


def _replace(old, new):
    assert old in REPORT
    return REPORT.replace(old, new)


@pytest.mark.parametrize("text, message", [
    # a row or a group whose parts do not add up, as a doubled or halved figure would
    (_replace("1.207800e-04  55.4%", "2.415600e-04  55.4%"), "Sequential"),
    (_replace("Total                1.689000e-04", "Total                3.378000e-04"), "add"),
    # the report in other units
    (_replace("Power (Watts)", "Power (mW)"), "watts"),
    (_replace("Clock                4.800000e-05", "Clock                nan"), "finite"),
    (_replace("Clock                4.800000e-05", "Clock                4.8e-05x"), "not a number"),
    (_replace(" 9.501000e-05  43.6%", ""), "garbled"),
    (_replace("Pad                  0.000000e+00", "Pads                 0.000000e+00"), "lacks Pad"),
    (_replace("Total                1.689000e-04", "Totals               1.689000e-04"), "lacks Total"),
    (_replace("Macro ", "Clock "), "twice"),
    (_replace("tether-power end\n", ""), "not closed"),
    (_replace("tether-power report\n", ""), "0 'report' sections"),
    (REPORT + "tether-power report\n", "2 'report' sections"),
    ("", "0 'report' sections"),
])
def test_garbled_or_missing_power_report_fails(text, message):
    with pytest.raises(ToolError, match=message):
        logic_power.parse_power_report(text)


def test_report_of_no_power_fails():
    text = re.sub(r"\d\.\d{6}e-\d\d", "0.000000e+00", REPORT)
    with pytest.raises(ToolError, match="no power"):
        logic_power.parse_power_report(text)


@pytest.mark.parametrize("old, new, message", [
    ("unannotated     0", "unannotated    12", "12 pins have no activity"),
    ("vcd          7703", "vcd             0", "wrong scope"),
    ("vcd          7703\n", "", "wrong scope"),
    ("vcd          7703\nunannotated     0\n", "", "no unannotated count"),
    ("tether-power annotation\n", "", "0 'annotation' sections"),
])
def test_annotation_fails_on_missing_activity(old, new, message):
    with pytest.raises(ToolError, match=message):
        logic_power.parse_annotation(_replace(old, new))


# figures of the bench

def test_bench_adds_the_logic_to_the_blocks_in_microwatts():
    figures = standby.with_logic({"bias": 40e-6, "ring": 20e-6}, 20e-6)
    assert figures["logic_uw"] == pytest.approx(20.0, rel=1e-9)
    assert figures["total_uw"] == pytest.approx(80.0, rel=1e-9)
    assert figures["logic_share_pct"] == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("powers, logic", [
    ({"bias": 40e-6}, 0.0),
    ({"bias": 40e-6}, None),
    ({"bias": 40e-6}, float("nan")),
    ({}, 20e-6),
])
def test_bench_fails_without_a_logic_power(powers, logic):
    with pytest.raises(MeasureError):
        standby.with_logic(powers, logic)


# VCD

def vcd_text(cycles, timescale="1ps", half=2000, hold_drop=None, start=280000, div_rise=None):
    """A VCD as Icarus writes it: refb, hold, run and div in tb.dut, and one net elsewhere."""
    lines = ["$date", "\tMon Dec 21 16:05:56 2026", "$end", "$version", "\tIcarus Verilog", "$end",
             "$timescale", "\t%s" % timescale, "$end",
             "$scope module tb $end", "$var reg 1 ! refb $end",
             "$scope module dut $end",
             "$var wire 1 \" refb $end", "$var wire 1 # hold $end", "$var wire 1 $ run $end",
             "$var wire 1 & div $end",
             "$scope module _1898_ $end", "$var wire 1 % A $end", "$upscope $end",
             "$upscope $end", "$upscope $end", "$enddefinitions $end",
             "$comment Show the parameter values. $end", "$dumpall", "$end",
             "#%d" % start, "$dumpvars", "0!", "0\"", "1#", "0$", "x%", "0&", "$end"]
    time = start
    for edge in range(2 * cycles):
        time += half
        level = "1" if edge % 2 == 0 else "0"
        lines += ["#%d" % time, level + "!", level + "\"", level + "%"]
        if hold_drop is not None and edge == hold_drop:
            lines.append("0#")
        if div_rise is not None and edge == div_rise:
            lines.append("1&")
    return "\n".join(lines) + "\n"


def test_vcd_window_is_the_span_of_the_dump(tmp_path):
    path = tmp_path / "standby.vcd"
    path.write_text(vcd_text(16))
    start, end, signals = logic_power.read_vcd_window(path, ("tb", "dut"), ("refb", "hold", "run", "div"))
    assert start == pytest.approx(280e-9, rel=1e-9)
    assert end - start == pytest.approx(64e-9, rel=1e-9)
    assert signals["hold"] == {"first": "1", "changes": []}
    assert len(signals["refb"]["changes"]) == 32
    logic_power.check_standby_window(start, end, signals, 16, 4e-9)


def test_vcd_in_nanoseconds_gives_the_same_window(tmp_path):
    path = tmp_path / "standby.vcd"
    path.write_text(vcd_text(16, timescale="1ns", half=2, start=280))
    start, end, signals = logic_power.read_vcd_window(path, ("tb", "dut"), ("refb", "hold", "run", "div"))
    assert end - start == pytest.approx(64e-9, rel=1e-9)
    logic_power.check_standby_window(start, end, signals, 16, 4e-9)


@pytest.mark.parametrize("text, cycles, message", [
    (vcd_text(16), 8, "not 8 refb cycles"),
    (vcd_text(16, half=1000), 16, "not 16 refb cycles"),
    (vcd_text(16, hold_drop=20), 16, "not in standby"),
    (vcd_text(16).replace("1#", "0#"), 16, "not in standby"),
    (vcd_text(16).replace("0$", "1$"), 16, "not in standby"),
])
def test_a_dump_outside_standby_fails(tmp_path, text, cycles, message):
    path = tmp_path / "standby.vcd"
    path.write_text(text)
    start, end, signals = logic_power.read_vcd_window(path, ("tb", "dut"), ("refb", "hold", "run"))
    with pytest.raises(ToolError, match=message):
        logic_power.check_standby_window(start, end, signals, cycles, 4e-9)


def test_a_divided_clock_that_moves_in_the_dump_fails(tmp_path):
    # the power run takes div as static, which only standby with the divider in reset makes true
    path = tmp_path / "standby.vcd"
    path.write_text(vcd_text(16, div_rise=5))
    names = ("refb", "hold", "run", "div")
    start, end, signals = logic_power.read_vcd_window(path, ("tb", "dut"), names)
    with pytest.raises(ToolError, match="div is not held"):
        logic_power.check_standby_window(start, end, signals, 16, 4e-9)
    path.write_text(vcd_text(16))
    start, end, signals = logic_power.read_vcd_window(path, ("tb", "dut"), names)
    logic_power.check_standby_window(start, end, signals, 16, 4e-9)


def test_refb_that_stops_in_the_dump_fails(tmp_path):
    text = vcd_text(16)
    text = text[:text.index("#344000")] + "#344000\n"
    path = tmp_path / "standby.vcd"
    path.write_text(text)
    start, end, signals = logic_power.read_vcd_window(path, ("tb", "dut"), ("refb", "hold", "run"))
    with pytest.raises(ToolError, match="refb rose"):
        logic_power.check_standby_window(start, end, signals, 16, 4e-9)


@pytest.mark.parametrize("text, message", [
    (vcd_text(4).replace("$timescale\n\t1ps\n$end\n", ""), "no timescale"),
    (vcd_text(4).replace("1ps", "3ps"), "timescale not understood"),
    (vcd_text(4).replace("hold $end", "other $end"), "lacks hold"),
    (vcd_text(4).split("#280000")[0], "no time"),
    ("", "no timescale"),
])
def test_garbled_vcd_fails(tmp_path, text, message):
    path = tmp_path / "standby.vcd"
    path.write_text(text)
    with pytest.raises(ToolError, match=message):
        logic_power.read_vcd_window(path, ("tb", "dut"), ("refb", "hold", "run"))


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(ToolError, match="no VCD"):
        logic_power.read_vcd_window(tmp_path / "none.vcd", ("tb", "dut"), ("refb",))


def test_the_testbench_dumps_what_the_bench_reads():
    text = (ROOT / logic_power.TESTBENCH).read_text()
    assert "module %s;" % logic_power.SCOPE[0] in text
    assert "tether_ctrl %s (" % logic_power.SCOPE[1] in text
    assert re.search(r"localparam int CYCLES = %d;" % logic_power.CYCLES, text)
    assert re.search(r"localparam int HALF_PERIOD = %d;" % round(logic_power.REFB_PERIOD / 2e-12), text)
    assert '"%s cycles = ' % logic_power.SUMMARY in text


# Liberty

LIBERTY = """library (asap7sc7p5t_AO_RVT_TT_nldm_211120) {
  leakage_power_unit : "1pW";
  voltage_map (VDD, 0.7);
  nom_process : 1;
  nom_temperature : %s;
  nom_voltage : %s;
  operating_conditions (PVT_0P7V_25C) {
    voltage : 0.7;
  }
  cell (A2O1A1Ixp33_ASAP7_75t_R) {
"""


def write_liberty(path, voltage="0.7", temperature="25"):
    text = LIBERTY % (temperature, voltage)
    if path.suffix == ".gz":
        with gzip.open(path, "wt") as stream:
            stream.write(text)
    else:
        path.write_text(text)
    return path


def test_liberty_conditions_read_plain_and_compressed_files(tmp_path):
    paths = [write_liberty(tmp_path / "a.lib.gz", "0.63", "100"),
             write_liberty(tmp_path / "b.lib", "0.63", "100")]
    assert logic_power.library_conditions(paths) == (pytest.approx(0.63), pytest.approx(100.0))


def test_liberty_conditions_fail_when_files_disagree_or_say_nothing(tmp_path):
    with pytest.raises(ToolError, match="disagree"):
        logic_power.library_conditions([write_liberty(tmp_path / "a.lib", "0.7"),
                                        write_liberty(tmp_path / "b.lib", "0.77")])
    bare = tmp_path / "bare.lib"
    bare.write_text("library (x) {\n  nom_voltage : 0.7;\n  cell (INVx1) {\n")
    with pytest.raises(ToolError, match="no nominal"):
        logic_power.library_conditions([bare])
    with pytest.raises(ToolError, match="missing Liberty"):
        logic_power.library_conditions([tmp_path / "none.lib"])
    with pytest.raises(ToolError, match="no Liberty"):
        logic_power.library_conditions([])


# runs

def test_missing_routed_logic_fails(tmp_path):
    results = tmp_path / logic_power.RESULTS
    results.mkdir(parents=True)
    (results / "6_final.odb").write_text("")
    with pytest.raises(ToolError, match="6_final.v, 6_final.spef"):
        logic_power.routed_results(tmp_path)


def test_a_corner_without_a_library_fails():
    with pytest.raises(ToolError, match="no Liberty corner"):
        logic_power.corner_libraries("")
    with pytest.raises(ToolError, match="no Liberty corner"):
        logic_power.corner_libraries("typical")
