import math

import numpy as np
import pytest

from measure.load_margin import largest_load


def falling(loads, at_one_nf=100.0, slope=40.0):
    """A margin that falls by slope for each decade of load, linear in the log as the function assumes."""
    return at_one_nf - slope * np.log10(np.asarray(loads) / 1e-9)


def test_known_crossing_between_grid_points():
    print("a margin of 100 - 40 log10(C/1 nF) on a grid of 4.7 nF to 1 uF")
    loads = np.array([4.7e-9, 10e-9, 22e-9, 47e-9, 100e-9, 220e-9, 470e-9, 1e-6])
    assert largest_load(loads, falling(loads), 50) == pytest.approx(10 ** (50 / 40) * 1e-9, rel=1e-9)
    assert largest_load(loads, falling(loads), 0) == pytest.approx(10 ** (100 / 40) * 1e-9, rel=1e-9)


def test_a_steeper_fall_gives_a_smaller_load():
    print("the same margin falling twice as fast")
    loads = np.logspace(-9, -6, 13)
    assert largest_load(loads, falling(loads, slope=80), 50) == pytest.approx(10 ** (50 / 80) * 1e-9, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_sweep_in_either_order(reverse):
    print(f"the sweep given {'falling' if reverse else 'rising'} in load")
    loads = np.logspace(-8.5, -6, 11)
    margins = falling(loads)
    if reverse:
        loads, margins = loads[::-1], margins[::-1]
    assert largest_load(loads, margins, 50) == pytest.approx(10 ** 1.25 * 1e-9, rel=1e-9)


@pytest.mark.parametrize("first, second", [(30.0, 45.0), (45.0, 30.0)])
def test_first_dip_counts_whichever_is_deeper(first, second):
    print(f"a margin that dips to {first} at 20 nF and to {second} at 200 nF, recovering between")
    loads = [10e-9, 20e-9, 50e-9, 200e-9, 500e-9]
    margins = [60.0, first, 60.0, second, 60.0]
    found = largest_load(loads, margins, 50)
    assert 10e-9 < found < 20e-9
    share = 10 / (60 - first)
    assert found == pytest.approx(10e-9 * 2 ** share, rel=1e-9)


def test_smallest_load_already_under_fails():
    print("a sweep whose first load misses the margin")
    with pytest.raises(ValueError, match="smallest load"):
        largest_load([1e-9, 1e-8], [40.0, 30.0], 50)


def test_no_crossing_fails():
    print("a sweep that keeps the margin at every load")
    with pytest.raises(ValueError, match="lower bound"):
        largest_load([1e-9, 1e-8, 1e-7], [80.0, 70.0, 60.0], 50)


@pytest.mark.parametrize("loads, margins", [
    ([], []),
    ([1e-9], [60.0]),
    ([1e-9, 1e-8], [60.0]),
    ([1e-9, math.nan], [60.0, 40.0]),
    ([1e-9, 1e-8], [60.0, math.inf]),
    ([0.0, 1e-8], [60.0, 40.0]),
    ([1e-9, 1e-9], [60.0, 40.0]),
])
def test_unusable_sweep_fails(loads, margins):
    print(f"loads {loads} with margins {margins}")
    with pytest.raises(ValueError):
        largest_load(loads, margins, 50)


def test_text_in_the_sweep_fails():
    print("a margin given as text")
    with pytest.raises(ValueError):
        largest_load([1e-9, 1e-8], [60.0, "forty"], 50)
