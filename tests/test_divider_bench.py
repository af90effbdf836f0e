import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
FF = 1e-15


def clock(period, count, start=0.0):
    return start + period * np.arange(count)


# division counts

def test_counts_every_n():
    ck = clock(185 * PS, 200)
    div = ck[5::17][:6] + 60 * PS
    counts = divider.division_counts(ck, div)
    assert list(counts) == [17] * 5
    assert divider.divides(counts, 17, 5)


def test_counts_catch_twice_the_ratio():
    ck = clock(185 * PS, 200)
    counts = divider.division_counts(ck, ck[3::24][:5] + 20 * PS)
    assert not divider.divides(counts, 12, 4)
    assert list(counts) == [24] * 4


def test_counts_catch_one_odd_interval():
    ck = clock(185 * PS, 200)
    div = ck[[4, 20, 37, 53, 70]] + 10 * PS
    counts = divider.division_counts(ck, div)
    assert list(counts) == [16, 17, 16, 17]
    assert not divider.divides(counts, 16, 4)
    assert not divider.divides(counts, 17, 4)


def test_divides_needs_enough_periods():
    assert not divider.divides([18, 18], 18, 3)


def test_counts_need_two_div_edges():
    with pytest.raises(MeasureError):
        divider.division_counts(clock(185 * PS, 50), [1e-9])


def test_counts_need_ck_around_div():
    ck = clock(185 * PS, 20)
    with pytest.raises(MeasureError):
        divider.division_counts(ck, [ck[2], ck[-1] + 1e-9])


def test_counts_reject_garbled_edges():
    ck = clock(185 * PS, 50)
    with pytest.raises(MeasureError):
        divider.division_counts(ck, [ck[30], ck[10]])
    with pytest.raises(MeasureError):
        divider.division_counts(ck, [ck[10], np.nan])


# release

def test_release_counts_edges_before_first_div():
    ck = clock(100 * PS, 40)
    div = np.array([0.05, 1.02, 2.22]) * 1e-9
    assert divider.release_edges(ck, 0.83e-9, div) == 2
    assert divider.release_edges(ck, 0.93e-9, div) == 1


def test_release_without_div_edge_fails():
    with pytest.raises(MeasureError):
        divider.release_edges(clock(100 * PS, 40), 5e-9, [1e-9, 2e-9])


# clock load

def trapezoid(period, edge, count, high, step=0.5 * PS):
    t = np.arange(0, period * count, step)
    phase = np.mod(t, period)
    v = np.interp(phase, [0, edge, period / 2, period / 2 + edge, period], [0, high, high, 0, 0])
    return t, v


def test_load_of_a_capacitor():
    t, v = trapezoid(200 * PS, 50 * PS, 12, 0.5)
    i = 1.3 * FF * np.gradient(v, t)
    load = divider.load_capacitance(t, i, v, 0.5, 0.1e-9, 2.3e-9)
    assert load == pytest.approx(1.3 * FF, rel=0.03)


def test_load_catches_a_swapped_current():
    t, v = trapezoid(200 * PS, 50 * PS, 12, 0.5)
    i = 1.3 * FF * np.gradient(v, t)
    with pytest.raises(MeasureError):
        divider.load_capacitance(t, -i, v, 0.5, 0.1e-9, 2.3e-9)


def test_load_needs_a_rising_edge():
    t, v = trapezoid(200 * PS, 50 * PS, 12, 0.5)
    with pytest.raises(MeasureError):
        divider.load_capacitance(t, np.zeros_like(t), v, 0.5, 1.11e-9, 1.19e-9)


def test_load_rejects_bad_swing():
    t, v = trapezoid(200 * PS, 50 * PS, 4, 0.5)
    with pytest.raises(MeasureError):
        divider.load_capacitance(t, np.zeros_like(t), v, 0.0, 0, 0.7e-9)
