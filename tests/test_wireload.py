import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wireload  # noqa: E402
from wireload import WireloadError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "wireload_values.csv"
LIMITS = CASES / "wireload_limits.toml"
CONFIG = CASES / "wireload_config.toml"


def rows():
    return wireload.read_rows(wireload.read_toml(LIMITS))


def lines_by_point(corners=None, values=None):
    values = wireload.read_values(VALUES) if values is None else values
    lines, gaps = wireload.margins(rows(), values, ["ring", "loop"], corners)
    assert gaps == []
    return {(line["row"], line["corner"]): line for line in lines}


def table_main(tmp_path, values, *extra):
    out = tmp_path / "table.md"
    status = wireload.main(["table", str(values), "--benches", "ring,loop", "--limits", str(LIMITS),
                            "--config", str(CONFIG), "--out", str(out), *extra])
    return status, out


def write_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


# margins with known answers

def test_min_row_margin_and_move():
    line = lines_by_point()[("range_high", "tt")]
    assert line["values"] == (7.0, 6.3)
    assert line["margins"] == pytest.approx((2.5, 1.8))
    assert line["shares"] == pytest.approx((55.556, 40.0), abs=1e-3)
    assert line["move"] == pytest.approx(-0.7)


def test_min_row_below_its_limit_has_a_negative_margin():
    line = lines_by_point()[("range_high", "ss")]
    assert line["margins"] == pytest.approx((0.4, -0.1))
    assert line["move"] == pytest.approx(-0.5)


def test_max_row_margin_grows_as_its_value_falls():
    line = lines_by_point()[("power", "tt")]
    assert line["margins"] == pytest.approx((9.0, 9.6))
    assert line["shares"] == pytest.approx((75.0, 80.0))
    assert line["move"] == pytest.approx(0.6)


def test_two_sided_row_takes_the_nearer_limit():
    line = lines_by_point()[("window", "tt")]
    assert line["margins"] == pytest.approx((0.1, 0.05))
    assert line["shares"] == pytest.approx((100.0, 10.0))
    assert line["move_share"] == pytest.approx(-90.0)


def test_rows_keep_their_own_corners():
    found = lines_by_point()
    assert ("power", "ss") not in found
    assert found[("power", "tt")]["judged"]


def test_a_limit_of_zero_has_no_percentage():
    row = {"name": "failures", "min": None, "max": 0.0}
    assert wireload.margin(row, 2.0) == (-2.0, 0.0)
    assert wireload.percent(-2.0, 0.0) is None


@pytest.mark.parametrize("order", [(3.0, 11.0), (11.0, 3.0)])
def test_the_worst_of_several_values_is_kept(order):
    values = wireload.read_values(VALUES)
    values[("power", "tt", 2.0)] = list(order)
    line = lines_by_point(values=values)[("power", "tt")]
    assert line["values"][1] == 11.0
    assert line["margins"][1] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [(4.6, 5.0), (5.0, 4.6)])
def test_the_worst_of_a_min_row_is_the_lowest(order):
    values = wireload.read_values(VALUES)
    values[("range_high", "ss", 1.0)] = list(order)
    line = lines_by_point(values=values)[("range_high", "ss")]
    assert line["values"][0] == 4.6


# gaps and bad input

def test_a_row_missing_at_one_wscale_is_an_error(tmp_path, capsys):
    text = VALUES.read_text().replace("power,tt wscale=2.0,2.4,mW,configured\n", "")
    path = tmp_path / "values.csv"
    path.write_text(text)
    status, out = table_main(tmp_path, path)
    assert status == 1
    assert "power has no value at tt wscale=2" in capsys.readouterr().err
    assert "- power has no value at tt wscale=2" in out.read_text()


def test_a_row_missing_at_a_corner_of_the_sweep_is_an_error(tmp_path, capsys):
    status, _ = table_main(tmp_path, VALUES, "--corners", "tt,ss")
    assert status == 1
    assert "power has no value at ss wscale=1, ss wscale=2" in capsys.readouterr().err


def test_a_complete_sweep_writes_its_table(tmp_path):
    status, out = table_main(tmp_path, VALUES)
    assert status == 0
    text = out.read_text()
    assert "| range_high | ss | min 4.5 GHz | 4.9 | 4.4 | +0.4 GHz (+8.9 %) | -0.1 GHz (-2.2 %) |" in text
    assert "- failures: no corner or wire load reaches it" in text


def test_a_row_outside_the_corners_of_the_limits_is_marked(tmp_path):
    path = write_values(tmp_path, VALUES.read_text().split("\n", 1)[1]
                        + "power,ss wscale=1.0,2.0,mW,configured\npower,ss wscale=2.0,2.1,mW,configured\n")
    status, out = table_main(tmp_path, path, "--corners", "tt,ss")
    assert status == 0
    assert "| power | ss (not judged here) |" in out.read_text()


@pytest.mark.parametrize("text", [
    "range_high,tt wscale=1.0,seven,GHz,configured\n",
    "range_high,tt wscale=1.0,nan,GHz,configured\n",
    "range_high,tt,7.0,GHz,configured\n",
    "range_high,tt wscale=one,7.0,GHz,configured\n",
    "range_high,wscale=1.0,7.0,GHz,configured\n",
    "range_high,tt wscale=1.0,7.0,GHz\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(WireloadError):
        wireload.read_values(write_values(tmp_path, text))
    status, _ = table_main(tmp_path, tmp_path / "values.csv")
    assert status == 1


def test_a_file_without_the_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("range_high,tt wscale=1.0,7.0,GHz,configured\n")
    with pytest.raises(WireloadError):
        wireload.read_values(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(WireloadError):
        wireload.read_values(tmp_path / "none.csv")
    status, _ = table_main(tmp_path, tmp_path / "none.csv")
    assert status == 1


def test_a_row_without_a_bound_fails():
    limits = {"corner": [{"name": "tt"}], "spec": [{"name": "x", "figure": "ring.x"}]}
    with pytest.raises(WireloadError):
        wireload.read_rows(limits)


def test_a_bench_that_no_row_names_fails(tmp_path):
    status = wireload.main(["table", str(VALUES), "--benches", "nobench", "--limits", str(LIMITS),
                            "--config", str(CONFIG)])
    assert status == 1


# bench selection

def test_benches_that_a_wire_load_reaches():
    benches = wireload.read_benches(wireload.read_toml(CONFIG))
    assert wireload.wire_benches(rows(), benches) == ["ring", "loop"]
    del benches["loop"]
    assert wireload.wire_benches(rows(), benches) == ["ring"]
    assert wireload.not_run_reason("loop", benches, ["ring"]) == "no [[bench]] named loop yet"


def test_own_rows_of_the_configuration_join_the_specification_rows():
    limits = wireload.read_toml(LIMITS)
    config = {"spec": [{"name": "buffer_duty", "figure": "buffer.duty_error_pct", "max": 3, "unit": "%"}]}
    joined = wireload.project_rows(limits, config)
    assert [row["name"] for row in joined] == [row["name"] for row in rows()] + ["buffer_duty"]
    assert joined[-1]["bench"] == "buffer"
    assert joined[-1]["corners"] == [entry["name"] for entry in limits["corner"]]
    benches = {"ring": {}, "buffer": {}}
    assert wireload.wire_benches(joined, benches) == ["ring", "buffer"]
    with pytest.raises(WireloadError):
        wireload.project_rows(limits, {"spec": [{"name": "bad", "figure": "buffer.x"}]})
