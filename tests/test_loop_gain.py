"""Per-N figures of the loop-gain bench from its loop rows."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_gain  # noqa: E402


def row(n, code, bandwidth_mhz, peaking_db, band=5, kvco=-2e9):
    return {"n": n, "band": band, "vctrl": 0.28, "kvco": kvco, "chord": -1.8e9, "count": 13.4,
            "count_from_v": 0.25, "code": code, "kpd": 0.5e-6, "bandwidth_hz": bandwidth_mhz * 1e6,
            "peaking_db": peaking_db}


@pytest.mark.parametrize("flip", [False, True])
def test_row_figures_take_each_n_extremes_in_either_order(flip):
    rows = [row(12, 3, 14.0, 0.6), row(12, 4, 17.5, 0.4), row(16, 4, 9.0, 0.9)]
    if flip:
        rows = rows[::-1]
    figures = loop_gain.row_figures({"rows": rows, "bw_min_mhz": 9.0, "bw_max_mhz": 17.5,
                                       "peaking_db": 0.9})
    assert figures["bw_low_mhz_n12"] == pytest.approx(14.0)
    assert figures["bw_high_mhz_n12"] == pytest.approx(17.5)
    assert figures["peaking_db_n12"] == pytest.approx(0.6)
    assert (figures["gm_low_n12"], figures["gm_high_n12"]) == (3, 4)
    assert figures["bw_low_mhz_n16"] == figures["bw_high_mhz_n16"] == pytest.approx(9.0)
    assert figures["kvco_ghz_per_v_n16"] == pytest.approx(-2.0)
    assert figures["chord_ghz_per_v_n16"] == pytest.approx(-1.8)
    assert (figures["band_n16"], figures["vctrl_v_n16"], figures["count_n16"]) == (5, 0.28, 13.4)
    assert figures["count_from_v_n16"] == 0.25


@pytest.mark.parametrize("flip", [False, True])
def test_row_figures_name_a_second_band(flip):
    rows = [row(15, 4, 6.1, 1.2, band=3, kvco=-1.0e9), row(15, 4, 9.5, 0.8, band=4, kvco=-2.5e9)]
    if flip:
        rows = rows[::-1]
    figures = loop_gain.row_figures({"rows": rows, "bw_min_mhz": 6.1, "bw_max_mhz": 9.5,
                                       "peaking_db": 1.2})
    first, second = (4, 3) if flip else (3, 4)
    assert (figures["band_n15"], figures["second_band_n15"]) == (first, second)
    assert figures["kvco_ghz_per_v_n15"] == pytest.approx(-1.0 if first == 3 else -2.5)
    assert figures["bw_low_mhz_n15"] == pytest.approx(6.1)
    assert figures["bw_high_mhz_n15"] == pytest.approx(9.5)
    assert figures["peaking_db_n15"] == pytest.approx(1.2)


def test_row_figures_fail_on_a_row_without_its_band():
    broken = row(16, 4, 9.0, 0.9)
    del broken["band"]
    with pytest.raises(KeyError):
        loop_gain.row_figures({"rows": [broken], "bw_min_mhz": 9.0, "bw_max_mhz": 9.0,
                                 "peaking_db": 0.9})
