"""Recovery of VREF from steps of its load current."""

import sys

import numpy as np

from measure.common import print_figures

COLUMNS = ["time", "v(vref)", "v(refsrc)", "@iload[current]"]

BAND = 0.5e-3
RECOVERY_LIMIT = 10e-6
RIPPLE_END = 18e-6
SETTLED_WINDOW = 1.5e-6
BEFORE_WINDOW = 0.5e-6

# Windows stop this far short of the next edge, so that no part of its ramp falls inside.
GUARD = 0.1e-6

# Same test as the operating point's: farther than this from the source, the buffer is railed.
BALANCE = 0.02
LEAST_STEP = 1e-6

# Load levels in units of the step (drawn is positive), before and after each edge in turn
SEQUENCE = [(0, 1), (1, 0), (0, -1), (-1, 0)]
NAMES = ["drawn", "drawn off", "returned", "returned off"]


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


def window_mean(time, values, start, stop):
    """Time-weighted mean of values from start to stop."""
    t, v = clip(time, values, start, stop)
    return float(np.trapezoid(v, t) / (stop - start))


def load_edges(time, current):
    """Times of the four edges of the load current, at half the step, checked against SEQUENCE."""
    size = float(np.max(np.abs(current)))
    if size < LEAST_STEP:
        raise ValueError(f"the load current stays within {size * 1e6:.3g} uA, so it holds no step")

    # levels and their changes
    levels = np.where(current > size / 2, 1, np.where(current < -size / 2, -1, 0))
    changes = np.flatnonzero(levels[:-1] != levels[1:])
    found = [(int(levels[index]), int(levels[index + 1])) for index in changes]
    if len(found) != len(SEQUENCE):
        raise ValueError(f"the load current has {len(found)} edges, not {len(SEQUENCE)}")
    for number, (seen, wanted, name) in enumerate(zip(found, SEQUENCE, NAMES), start=1):
        if seen != wanted:
            raise ValueError(f"edge {number} of the load current goes from level {seen[0]:+d} to {seen[1]:+d}, "
                             f"where the {name} edge goes from {wanted[0]:+d} to {wanted[1]:+d}")

    # interpolate on the half-step level that was crossed
    times = []
    for index, (before, after) in zip(changes, found):
        level = (before + after) * size / 2
        share = (level - current[index]) / (current[index + 1] - current[index])
        times.append(float(time[index] + share * (time[index + 1] - time[index])))
    return times


def recovery(time, vref, edge, stop, settled):
    """Seconds from edge to the last instant before stop at which VREF lies outside the band about settled."""
    t, v = clip(time, vref, edge, stop)
    outside = np.flatnonzero(np.abs(v - settled) > BAND)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        return stop - edge

    # interpolate on the band edge that was crossed
    limit = settled + BAND if v[last] > settled else settled - BAND
    share = (limit - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + share * (t[last + 1] - t[last]) - edge)


def ripple(time, vref, start, stop):
    """Peak to peak of VREF over start to stop about its time-weighted least-squares line."""
    t, v = clip(time, vref, start, stop)
    weights = trapezoid_weights(t)
    centre = np.sum(weights * t) / np.sum(weights)
    level = np.sum(weights * v) / np.sum(weights)
    slope = np.sum(weights * (t - centre) * (v - level)) / np.sum(weights * (t - centre) ** 2)
    return float(np.ptp(v - level - slope * (t - centre)))


def edge_figures(time, vref, source, current):
    """Edge time, peak, recovery and ripple of each edge in turn, in seconds and volts."""
    time = np.asarray(time, dtype=float)
    vref = np.asarray(vref, dtype=float)
    source = np.asarray(source, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = load_edges(time, current)

    # window before the first edge, with the buffer balanced
    start = edges[0] - GUARD - BEFORE_WINDOW
    if start < time[0]:
        raise ValueError(f"the first edge at {edges[0] * 1e6:.4g} us leaves less than "
                         f"{(GUARD + BEFORE_WINDOW) * 1e6:g} us before it")
    error = window_mean(time, vref, start, edges[0] - GUARD) - window_mean(time, source, start, edges[0] - GUARD)
    if abs(error) > BALANCE:
        raise ValueError(f"VREF sits {error * 1e3:.4g} mV from the source before the first edge, "
                         "so the buffer is not balanced")

    results = []
    for number, edge in enumerate(edges):
        stop = edges[number + 1] - GUARD if number + 1 < len(edges) else float(time[-1])
        if stop - edge < RIPPLE_END + SETTLED_WINDOW:
            held = "the next edge" if number + 1 < len(edges) else "the end of the record"
            raise ValueError(f"the {NAMES[number]} edge at {edge * 1e6:.4g} us is held {(stop - edge) * 1e6:.4g} us "
                             f"until {held}, less than the {(RIPPLE_END + SETTLED_WINDOW) * 1e6:g} us "
                             "that its windows need")

        # levels before the edge and settled after it
        before = window_mean(time, vref, edge - GUARD - BEFORE_WINDOW, edge - GUARD)
        settled = window_mean(time, vref, stop - SETTLED_WINDOW, stop)
        t, v = clip(time, vref, edge, stop)
        results.append({
            "edge": edge,
            "peak": float(np.max(np.abs(v - before))),
            "recover": recovery(time, vref, edge, stop, settled),
            "ripple": ripple(time, vref, edge + RECOVERY_LIMIT, edge + RIPPLE_END),
        })
    return results


def figures(time, vref, source, current):
    """peak_mv, recover_us and ripple_mv, each the worst over the four edges; raises ValueError where one is missing."""
    results = edge_figures(time, vref, source, current)
    return {
        "peak_mv": max(result["peak"] for result in results) * 1e3,
        "recover_us": max(result["recover"] for result in results) * 1e6,
        "ripple_mv": max(result["ripple"] for result in results) * 1e3,
    }


def report(time, vref, source, current):
    """figures, with each edge's own values on standard error."""
    for name, result in zip(NAMES, edge_figures(time, vref, source, current)):
        print(f"load_step: {name} edge at {result['edge'] * 1e6:.4f} us: peak {result['peak'] * 1e3:.4g} mV, "
              f"recovered in {result['recover'] * 1e6:.4g} us, ripple {result['ripple'] * 1e3:.4g} mV", file=sys.stderr)
    return figures(time, vref, source, current)


def main():
    print_figures("load_step", COLUMNS, report)


if __name__ == "__main__":
    main()
