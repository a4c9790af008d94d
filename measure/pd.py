"""Power-down current and VREF droop."""

import numpy as np

from measure.common import print_figures

COLUMNS = ["time", "v(vref)", "i(vdd)"]

# The window starts after the entry transient.
START = 10e-6
STOP = 50e-6


def clip(time, values, start, stop):
    """Samples between start and stop, with both ends added by interpolation."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def trapezoid_weights(time):
    """Weight of each sample in a trapezoid integral over time."""
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def figures(time, vref, idd, start=START, stop=STOP):
    """idd_ua and droop_mv_per_ms over start to stop; raises ValueError when the data do not cover it."""
    time = np.asarray(time, dtype=float)
    vref = np.asarray(vref, dtype=float)
    idd = np.asarray(idd, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"the data run from {time[0] * 1e6:.3g} to {time[-1] * 1e6:.3g} us "
                         f"and do not cover {start * 1e6:g} to {stop * 1e6:g} us")

    # time-weighted mean current
    t, i = clip(time, idd, start, stop)
    current = float(np.trapezoid(i, t) / (stop - start))

    return {"idd_ua": -current * 1e6, "droop_mv_per_ms": abs(slope(time, vref, start, stop))}


def slope(time, values, start, stop):
    """Signed, time-weighted least-squares slope of values over start to stop, per second.

    Weighting each sample by its share of the window keeps dense steps at an edge from steering the fit.
    """
    t, v = clip(time, values, start, stop)
    weights = trapezoid_weights(t)
    centre = np.sum(weights * t) / np.sum(weights)
    level = np.sum(weights * v) / np.sum(weights)
    return float(np.sum(weights * (t - centre) * (v - level)) / np.sum(weights * (t - centre) ** 2))


def main():
    print_figures("pd", COLUMNS, figures)


if __name__ == "__main__":
    main()
