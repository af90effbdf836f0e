import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

TIMING = """OpenROAD 26Q2
[WARNING STA-1111] cell XOR2xp5 A -> Y timing group combinational not found
tether-timing derate_pct 5
tether-timing setup_ns slow 0.366128
tether-timing hold_ns slow 0.063016
tether-timing setup_ns fast 0.582291
tether-timing hold_ns fast 0.017873
tether-timing tied reset_sync[0]$_DFF_PN0_/D
tether-timing unconstrained_pin band[0]
tether-timing endpoints 866
tether-timing dangling_outputs 56
tether-timing tied_endpoints 1
tether-timing unconstrained 1
tether-timing cells 2464
tether-timing cell_area_um2 295.274
"""


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


# timing lines

def test_parse_timing_reads_every_figure():
    figures = flow.parse_timing(TIMING)
    assert figures["setup_ns"] == {"slow": 0.366128, "fast": 0.582291}
    assert figures["hold_ns"] == {"slow": 0.063016, "fast": 0.017873}
    assert figures["derate_pct"] == 5
    assert figures["unconstrained"] == 1
    assert figures["unconstrained_pin"] == ["band[0]"]
    assert figures["tied"] == ["reset_sync[0]$_DFF_PN0_/D"]
    assert figures["endpoints"] == 866
    assert figures["cells"] == 2464
    assert figures["cell_area_um2"] == pytest.approx(295.274)


@pytest.mark.parametrize("line", ["tether-timing hold_ns fast", "tether-timing derate_pct",
                                  "tether-timing unconstrained", "tether-timing cells"])
def test_parse_timing_fails_on_a_missing_figure(line):
    with pytest.raises(FlowError):
        flow.parse_timing(without(TIMING, line))


@pytest.mark.parametrize("extra", ["tether-timing hold_ns typical 0.1",
                                   "tether-timing setup_ns slow",
                                   "tether-timing setup_ns slow 0.3ns",
                                   "tether-timing cells 24.5",
                                   "tether-timing slack 0.1",
                                   "tether-timing setup_ns slow 0.2"])
def test_parse_timing_fails_on_a_garbled_or_repeated_line(extra):
    with pytest.raises(FlowError):
        flow.parse_timing(TIMING + extra + "\n")


def test_parse_timing_fails_when_the_count_and_the_names_differ():
    with pytest.raises(FlowError):
        flow.parse_timing(without(TIMING, "tether-timing unconstrained_pin"))
    with pytest.raises(FlowError):
        flow.parse_timing(without(TIMING, "tether-timing tied "))


def test_worst_takes_the_smaller_slack_in_either_order():
    assert flow.worst({"slow": 0.366, "fast": -0.018}) == (-0.018, "fast")
    assert flow.worst({"slow": -0.018, "fast": 0.366}) == (-0.018, "slow")
    assert flow.worst({"fast": 0.4, "slow": 0.2}) == (0.2, "slow")


# route metrics

def test_route_violations_reads_the_count():
    assert flow.route_violations(json.dumps({flow.DRC_KEY: 0, "other": 4})) == 0
    assert flow.route_violations(json.dumps({flow.DRC_KEY: 15})) == 15


@pytest.mark.parametrize("text", ["", "{", json.dumps({"detailedroute__route__wirelength": 3}),
                                  json.dumps({flow.DRC_KEY: "0"}), json.dumps({flow.DRC_KEY: -1}),
                                  json.dumps({flow.DRC_KEY: 1.5}), json.dumps({flow.DRC_KEY: None})])
def test_route_violations_fails_on_missing_or_garbled_metrics(text):
    with pytest.raises(FlowError):
        flow.route_violations(text)


# flow CPU

def test_flow_cpu_sums_user_and_system_of_every_step(tmp_path):
    (tmp_path / "1_synth.log").write_text(
        "x\nElapsed time: 0:05.91[h:]min:sec. CPU time: user 5.69 sys 0.21 (99%). Peak memory: 1KB.\n")
    (tmp_path / "5_2_route.log").write_text(
        "Elapsed time: 7:07.37[h:]min:sec. CPU time: user 772.93 sys 16.85 (184%). Peak memory: 1KB.\n")
    assert flow.flow_cpu_seconds(tmp_path) == pytest.approx(5.69 + 0.21 + 772.93 + 16.85)


def test_flow_cpu_fails_on_a_log_without_its_line_or_no_logs(tmp_path):
    with pytest.raises(FlowError):
        flow.flow_cpu_seconds(tmp_path)
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(FlowError):
        flow.flow_cpu_seconds(tmp_path)


# stamp of the flow's inputs

def make_inputs(root):
    for name in flow.INPUTS:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("source of %s\n" % name)


def test_check_current_takes_a_stamp_of_the_same_sources(tmp_path):
    make_inputs(tmp_path)
    work = tmp_path / "work"
    work.mkdir()
    (work / flow.DIGEST).write_text(flow.digest(tmp_path))
    flow.check_current(work, tmp_path)


def test_check_current_fails_on_a_changed_source_or_no_stamp(tmp_path):
    make_inputs(tmp_path)
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(FlowError):
        flow.check_current(work, tmp_path)
    (work / flow.DIGEST).write_text(flow.digest(tmp_path))
    (tmp_path / "flow" / "config.mk").write_text("export CORE_UTILIZATION = 90\n")
    with pytest.raises(FlowError):
        flow.check_current(work, tmp_path)


def test_digest_matches_sha256sum_lines(tmp_path):
    make_inputs(tmp_path)
    lines = flow.digest(tmp_path).splitlines()
    assert len(lines) == len(flow.INPUTS)
    assert lines[0].endswith("  rtl/tether_ctrl.sv") and len(lines[0].split()[0]) == 64
