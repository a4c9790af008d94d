"""Late ripple and overshoot of the buffer after a small step at REFIN."""

import numpy as np

from measure.common import print_figures

COLUMNS = ["time", "v(out)", "v(refsrc)"]

# The slowest load (100 nF at slow) is within 1 uV of its final value 9 us after the step.
SETTLE_TIME = 10e-6
LATE_WINDOW = 6e-6
BEFORE_WINDOW = 0.5e-6

# Same test as the operating point's: farther than this from the source, the buffer is railed.
BALANCE = 0.02
LEAST_STEP = 0.1e-3


def step_edge(time, source):
    """Time and signed size of the one step in the source, with the time interpolated at half the step."""
    size = float(source[-1] - source[0])
    if abs(size) < LEAST_STEP:
        raise ValueError(f"the source moves by {size * 1e3:.3g} mV, so it holds no step")

    # single crossing of the half-way level
    above = (source - source[0] - size / 2) * np.sign(size) > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size != 1:
        raise ValueError(f"the source crosses half its step {crossings.size} times, not once")
    index = int(crossings[0])
    level = source[0] + size / 2
    share = (level - source[index]) / (source[index + 1] - source[index])
    return float(time[index] + share * (time[index + 1] - time[index])), size


def time_mean(time, values, start, stop):
    """Mean of values over start to stop, weighted by time, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return float(np.trapezoid(v, t) / (stop - start))


def figures(time, vref, source):
    """ripple_mv and overshoot_mv of VREF after the step in the source; raises ValueError where one is missing."""
    time = np.asarray(time, dtype=float)
    vref = np.asarray(vref, dtype=float)
    source = np.asarray(source, dtype=float)
    edge, size = step_edge(time, source)

    # windows before the step and at the end
    if edge - time[0] < BEFORE_WINDOW:
        raise ValueError(f"the step at {edge * 1e6:.3g} us leaves less than {BEFORE_WINDOW * 1e6:g} us before it")
    if time[-1] - edge < SETTLE_TIME + LATE_WINDOW:
        raise ValueError(f"the record ends {(time[-1] - edge) * 1e6:.3g} us after the step, "
                         f"less than the {(SETTLE_TIME + LATE_WINDOW) * 1e6:g} us that the late window needs")
    late_start = time[-1] - LATE_WINDOW

    # balanced before and after
    for name, start, stop in (("before the step", edge - BEFORE_WINDOW, edge), ("in the late window", late_start, time[-1])):
        error = time_mean(time, vref, start, stop) - time_mean(time, source, start, stop)
        if abs(error) > BALANCE:
            raise ValueError(f"VREF sits {error * 1e3:.4g} mV from the source {name}, so the buffer is not balanced")

    # ripple in the late window, overshoot beyond its mean
    late = time >= late_start
    final = time_mean(time, vref, late_start, time[-1])
    overshoot = float(np.max(np.sign(size) * (vref[time >= edge] - final)))
    return {"ripple_mv": float(np.ptp(vref[late])) * 1e3, "overshoot_mv": overshoot * 1e3}


def main():
    print_figures("step", COLUMNS, figures)


if __name__ == "__main__":
    main()
