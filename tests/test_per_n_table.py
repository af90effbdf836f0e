"""The per-N bandwidth table read from a bench log."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import per_n_table as table  # noqa: E402


def log_text(skip=(), extra=()):
    lines = ["loopgain: started", "bw_min_mhz = 5.0"]
    for n in table.N_RANGE:
        values = {"band": 30 - n, "vctrl_v": 0.3, "kvco_ghz_per_v": -2.0, "chord_ghz_per_v": -1.5,
                  "count": 12.5, "gm_low": 3, "gm_high": 4, "bw_low_mhz": n / 2,
                  "bw_high_mhz": n, "peaking_db": n / 10}
        for key, value in values.items():
            name = "%s_n%d" % (key, n)
            if name not in skip:
                lines.append("%s = %g" % (name, value))
    lines += list(extra)
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


def test_every_n_with_its_figures(tmp_path):
    rows = table.table_rows(table.read_figures(write(tmp_path, log_text())))
    assert [row["n"] for row in rows] == list(table.N_RANGE)
    row = rows[2]
    assert (row["band"], row["bw_low_mhz"], row["bw_high_mhz"]) == (16, 7.0, 14.0)
    assert row["peaking_db"] == pytest.approx(1.4)
    text = table.markdown(rows)
    assert "| 14 | 16 | 0.300 V | -2.00 GHz/V | -1.50 GHz/V | 12.50 | 3 to 4 | 7.00 to 14.00 MHz | 1.40 dB |" in text


def test_a_second_band_gets_its_own_line(tmp_path):
    extra = ["second_band_n15 = 14", "second_vctrl_v_n15 = 0.35", "second_kvco_ghz_per_v_n15 = -2.9",
             "second_chord_ghz_per_v_n15 = -1.7", "second_count_n15 = 11.5"]
    rows = table.table_rows(table.read_figures(write(tmp_path, log_text(extra=extra))))
    at_15 = [row for row in rows if row["n"] == 15]
    assert [row["band"] for row in at_15] == [15, 14]
    assert at_15[1]["kvco_ghz_per_v"] == -2.9


def test_a_missing_figure_fails(tmp_path):
    with pytest.raises(table.TableError, match="N = 17 lacks peaking_db_n17"):
        table.table_rows(table.read_figures(write(tmp_path, log_text(skip=("peaking_db_n17",)))))


def test_a_missing_band_fails(tmp_path):
    with pytest.raises(table.TableError, match="N = 12"):
        table.table_rows(table.read_figures(write(tmp_path, log_text(skip=("band_n12",)))))


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(table.TableError, match="not a number"):
        table.read_figures(write(tmp_path, log_text(extra=["count_n20 = twelve"])))


def test_a_figure_printed_twice_apart_fails(tmp_path):
    with pytest.raises(table.TableError, match="twice"):
        table.read_figures(write(tmp_path, log_text(extra=["bw_high_mhz_n12 = 99"])))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(table.TableError, match="no bench log"):
        table.read_figures(tmp_path / "absent.log")
    assert table.main([str(tmp_path), "--corners", "tt"]) == 1
