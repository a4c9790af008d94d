"""Reference restart after an enable edge at full supply."""

import numpy as np

from measure.common import print_figures
from measure.startup import DESIGN_IREF, settling
from measure.wake import edges


def enable_edge(time, enable):
    """Time of the enable's first rise through half its top; the enable must start low."""
    top = float(np.max(enable))
    if top <= 0:
        raise ValueError("the enable never rises above 0 V")
    if enable[0] > 0.5 * top:
        raise ValueError("the enable is high from the start, so there is no restart to time")
    rising = edges(time, enable, 0.5 * top, rising=True)
    if rising.size == 0:
        raise ValueError("the enable never rises")
    return float(rising[0])


def restart(time, enable, iref, design=DESIGN_IREF):
    """Seconds from the enable edge to where |IREF| last enters the band about its final value, and
    the final current in amperes; a dead reference reads as the time simulated after the edge."""
    start = enable_edge(np.asarray(time, dtype=float), np.asarray(enable, dtype=float))
    return settling(time, iref, start, design, "restart", "the enable edge")


def figures(time, enable, iref):
    found, final = restart(time, enable, iref)
    return {"time_us": found * 1e6, "iref_ua": final * 1e6}


def main():
    print_figures("restart", ["time", "v(en_bias)", "i(viref)"], figures)


if __name__ == "__main__":
    main()
