"""Largest load that keeps a margin, from a sweep of margins over loads."""

import math

import numpy as np


def largest_load(loads, margins, least):
    """The load at which the margin first falls to least, going up from the smallest load.

    Between two swept loads the margin is taken as linear in the logarithm of the load. Raises
    ValueError when the sweep is not usable, when the smallest load already misses least, and when
    no load in the sweep falls to it, since the figure would then be only a bound.
    """
    loads = np.asarray(loads, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if loads.ndim != 1 or loads.shape != margins.shape or loads.size < 2:
        raise ValueError(f"{loads.size} loads and {margins.size} margins, so there is no sweep to read")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(margins))) or np.any(loads <= 0):
        raise ValueError("a load or a margin is not a finite number, or a load is not positive")

    # sweep in rising load
    order = np.argsort(loads)
    loads, margins = loads[order], margins[order]
    if np.any(np.diff(loads) == 0):
        raise ValueError("a load appears twice in the sweep")
    if margins[0] < least:
        raise ValueError(f"the smallest load, {loads[0]:g} F, already has {margins[0]:.4g}, under {least:g}")

    # first fall through least
    below = np.flatnonzero(margins < least)
    if below.size == 0:
        raise ValueError(f"every load up to {loads[-1]:g} F keeps {least:g}, so the sweep gives only a lower bound")
    index = int(below[0])
    share = (margins[index - 1] - least) / (margins[index - 1] - margins[index])
    return float(math.exp(math.log(loads[index - 1]) + share * math.log(loads[index] / loads[index - 1])))
