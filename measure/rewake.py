"""Wake, power-down from run and second wake of the macro."""

import numpy as np

from measure.common import print_figures
from measure.wake import edges, level_of, settle_time, window_mean

COLUMNS = ["time", "v(pd)", "v(vref)", "i(vdd)"]

# windows, in seconds
SETTLED = 5e-6
PD_WINDOW = 3e-6
BEFORE_RELEASE = 0.1e-6
SHORTEST_RUN = 20e-6
SHORTEST_DOWN = 5e-6
SHORTEST_TAIL = 20e-6


def figures(time, pd, vref, idd):
    """Rewake figures in the printed units; raises ValueError when an event is missing."""
    time, pd, vref, idd = (np.asarray(x, dtype=float) for x in (time, pd, vref, idd))

    # release, entry into power-down, second release
    level = level_of(pd, float(np.max(pd)))
    falls = edges(time, pd, level, rising=False)
    rises = edges(time, pd, level, rising=True)
    if falls.size < 2:
        raise ValueError(f"PD falls {falls.size} times, a wake and a second wake need 2")
    release, second = float(falls[0]), float(falls[1])
    entries = rises[(rises > release) & (rises < second)]
    if entries.size != 1:
        raise ValueError(f"PD rises {entries.size} times between the two releases, not once")
    entry, end = float(entries[0]), float(time[-1])
    for name, span, least in (("the first run", entry - release, SHORTEST_RUN),
                              ("the power-down", second - entry, SHORTEST_DOWN),
                              ("the second run", end - second, SHORTEST_TAIL)):
        if span < least:
            raise ValueError(f"{name} lasts {span * 1e6:.3g} us, less than {least * 1e6:g} us")

    # each wake against the level that it settles to
    first = window_mean(time, vref, entry - SETTLED, entry)
    final = window_mean(time, vref, end - SETTLED, end)
    return {
        "settle_first_us": settle_time(time, vref, release, entry, first) * 1e6,
        "idd_pd_ua": -window_mean(time, idd, second - BEFORE_RELEASE - PD_WINDOW, second - BEFORE_RELEASE) * 1e6,
        "settle_us": settle_time(time, vref, second, end, final) * 1e6,
        "vref_shift_mv": abs(final - first) * 1e3,
    }


def main():
    print_figures("rewake", COLUMNS, figures)


if __name__ == "__main__":
    main()
