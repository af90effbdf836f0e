import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))
import plot_lock  # noqa: E402


def run(settle):
    return {"offsets_ps": [0.0] * 40, "step_at": 12, "settle_ns": settle}


def test_every_code_of_a_two_code_bench_in_code_order():
    result = {"fit_source": "benches/fit.py", "gm_codes": [2, 3],
              "s_run_gm3": run(44), "s_run_gm2": run(56), "t_run": {"cycles": 10}}
    found = plot_lock.runs_of(result)
    assert [label for label, _ in found] == [
        "settling run (fitted ring and divider), gm code 2",
        "settling run (fitted ring and divider), gm code 3"]
    assert [r["settle_ns"] for _, r in found] == [56, 44]


def test_runs_without_a_code_and_the_direct_run():
    found = plot_lock.runs_of({"s_run": run(40), "d_run": run(60)})
    assert sorted(label for label, _ in found) == ["direct run (transistors)",
                                                   "settling run (fitted ring and divider)"]


def test_no_run_and_a_garbled_run():
    assert plot_lock.runs_of({"t_run": {}, "gm_codes": [3]}) == []
    with pytest.raises(ValueError, match="s_run_gm3"):
        plot_lock.runs_of({"s_run_gm3": [1, 2, 3]})
