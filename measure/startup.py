"""Bias start-up time after a supply ramp."""

import sys

import numpy as np

from measure.common import last_entry, print_figures

# IREF that beta_ref delivers into bias_gen at typical
DESIGN_IREF = 5e-6

BAND = 0.05
FINAL_WINDOW = 10e-6

# A dead reference reads as the time simulated after the ramp, a lower bound. The record must
# run twice the specification's 20 us start-up limit past the ramp, so that bound always fails.
LEAST_HOLD = 40e-6

RAMP_LOW = 0.9
RAMP_TOP = 0.99


def ramp_end(time, vdd):
    """End of the supply ramp, extrapolated from its top tenth (90 to 99%) onto the final VDD.

    A level test alone would move with the small drop that the load draws through the source.
    """
    final = np.mean(vdd[time >= time[-1] - FINAL_WINDOW])
    if final <= 0:
        raise ValueError(f"the final supply is {final:.3g} V")
    if vdd[0] >= RAMP_TOP * final:
        return float(time[0])

    # crossings of the top tenth
    crossings = []
    for level in (RAMP_LOW * final, RAMP_TOP * final):
        if not np.any(vdd >= level):
            raise ValueError(f"the supply never reaches {level:.3g} V")
        index = int(np.argmax(vdd >= level))
        if index == 0:
            crossings.append(float(time[0]))
            continue
        share = (level - vdd[index - 1]) / (vdd[index] - vdd[index - 1])
        crossings.append(float(time[index - 1] + share * (time[index] - time[index - 1])))
    low, top = crossings
    start_level = max(RAMP_LOW * final, float(vdd[0]))
    if top <= low:
        raise ValueError("the supply ramp has no measurable slope near its end")
    slope = (RAMP_TOP * final - start_level) / (top - low)
    return top + (1 - RAMP_TOP) * final / slope


def lower_bound(simulated, reason, bench, event):
    """The time simulated after the event, reported as a lower bound of the start-up time."""
    print(f"{bench}: {reason}, so time_us is the {simulated * 1e6:.4g} us simulated after {event}, "
          "a lower bound", file=sys.stderr)
    return float(simulated)


def settling(time, iref, start, design, bench, event):
    """Seconds from start, the end of the ramp or an enable edge, to where |IREF| last enters the band
    about its final value, and the final current in amperes.

    A reference that never enters the band, or settles below half its design value, has no start-up
    time, and gets the time simulated after start instead, so that its row fails.
    """
    time = np.asarray(time, dtype=float)
    current = np.abs(np.asarray(iref, dtype=float))
    simulated = time[-1] - start
    if simulated < LEAST_HOLD:
        raise ValueError(f"the record ends {simulated * 1e6:.3g} us after {event}, "
                         f"less than the {LEAST_HOLD * 1e6:g} us that a dead reference needs to fail its row")

    # final value and the design floor
    final = float(np.mean(current[time >= time[-1] - FINAL_WINDOW]))
    if final < 0.5 * design:
        reason = f"IREF settles at {final * 1e6:.3g} uA, below half the design value of {design * 1e6:g} uA"
        return lower_bound(simulated, reason, bench, event), final

    # last entry into the band after start
    found = last_entry(time, current, start, final, BAND * final)
    if found is None:
        return lower_bound(simulated, "IREF never enters the band about its final value", bench, event), final
    return found, final


def startup_time(time, vdd, iref, design=DESIGN_IREF):
    """Time in seconds from the ramp end to where |IREF| last enters the band about its final value."""
    start = ramp_end(np.asarray(time, dtype=float), np.asarray(vdd, dtype=float))
    return settling(time, iref, start, design, "startup", "the ramp")[0]


def main():
    print_figures("startup", ["time", "v(vdd)", "i(viref)"], lambda time, vdd, iref: {"time_us": startup_time(time, vdd, iref) * 1e6})


if __name__ == "__main__":
    main()
