import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rtl_sim  # noqa: E402
from rtl_sim import ToolError  # noqa: E402

LOGIC_KEYS = ("checks", "failures")
RESET_KEYS = ("samples", "outputs_checked", "unknown_outputs")


# summary lines

def test_logic_summary():
    text = ("cold start N=12: band 23 (best 23)\n"
            "FAIL slip: slip ends lock\n"
            "logic bench: checks = 233 failures = 1\n"
            "- Verilator: $finish at 220us\n")
    assert rtl_sim.summary(text, "logic bench:", LOGIC_KEYS) == {"checks": 233, "failures": 1}


def test_summary_keeps_counts_apart():
    text = "logic bench: failures = 7 checks = 120"
    assert rtl_sim.summary(text, "logic bench:", LOGIC_KEYS) == {"checks": 120, "failures": 7}


def test_reset_summary():
    text = "reset test: samples = 82 outputs_checked = 35 unknown_outputs = 2\n"
    figures = rtl_sim.summary(text, "reset test:", RESET_KEYS)
    assert figures == {"samples": 82, "outputs_checked": 35, "unknown_outputs": 2}


def test_missing_summary_fails():
    text = "FAIL slip: slip ends lock\n- Verilator: $finish at 220us\n"
    with pytest.raises(ToolError, match="no summary"):
        rtl_sim.summary(text, "logic bench:", LOGIC_KEYS)


def test_empty_output_fails():
    with pytest.raises(ToolError):
        rtl_sim.summary("", "logic bench:", LOGIC_KEYS)


@pytest.mark.parametrize("line", [
    "logic bench: checks = 233 failures = x",
    "logic bench: checks = 233 failures = -1",
    "logic bench: checks = 2.5e2 failures = 0",
    "logic bench: checks = 233 failures =",
    "logic bench: checks = 233 failures = 0 and more",
    "logic bench: checks = 233",
    "logic bench: checks = 233 checks = 234 failures = 0",
])
def test_garbled_summary_fails(line):
    with pytest.raises(ToolError):
        rtl_sim.summary(line + "\n", "logic bench:", LOGIC_KEYS)


def test_two_summaries_fail():
    text = "logic bench: checks = 233 failures = 0\nlogic bench: checks = 100 failures = 0\n"
    with pytest.raises(ToolError, match="2 summary lines"):
        rtl_sim.summary(text, "logic bench:", LOGIC_KEYS)


# tool runs

def test_tool_exit_fails(tmp_path):
    with pytest.raises(ToolError, match="exited 3"):
        rtl_sim.run_tool(["sh", "-c", "echo partial; exit 3"], tmp_path, "tool.log")
    assert (tmp_path / "tool.log").read_text() == "partial\n"


def test_missing_tool_fails(tmp_path):
    with pytest.raises(ToolError, match="not installed"):
        rtl_sim.run_tool(["nokit-simulator"], tmp_path, "tool.log")


def test_refused_line_fails(tmp_path):
    command = ["sh", "-c", "echo 'x.sv:3: sorry: constant selects'; exit 0"]
    with pytest.raises(ToolError, match="sorry"):
        rtl_sim.run_tool(command, tmp_path, "tool.log", refuse=("sorry",))


def test_clean_run_returns_output(tmp_path):
    text = rtl_sim.run_tool(["sh", "-c", "echo done"], tmp_path, "tool.log", refuse=("error",))
    assert text == "done\n"


def test_folder_needs_signoff():
    with pytest.raises(ToolError, match="SIGNOFF_DIR"):
        rtl_sim.work_folder({})


def test_sources_found_and_missing():
    paths = rtl_sim.sources(["rtl/tether_ctrl.sv"])
    assert paths[0].is_file()
    with pytest.raises(ToolError, match="nowhere.sv"):
        rtl_sim.sources(["rtl/tether_ctrl.sv", "rtl/nowhere.sv"])
