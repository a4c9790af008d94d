"""Bias lines settling after EN_OTA rises."""

import numpy as np

from measure.common import last_entry, print_figures
from measure.restart import enable_edge
from measure.wake import edges

LINES = ["v(vb1)", "v(vb2)", "v(vb3)", "v(vb4)"]
COLUMNS = ["time", "v(en_ota)", "v(wclk)"] + LINES

BAND = 1e-3
FINAL_WINDOW = 2e-6


def in_cycles(time, wclk, start, instant):
    """Wake clock cycles from start to instant, counted on the clock's rising edges and interpolated
    within a cycle, so that a stretched cycle counts once; the clock must run across both instants."""
    top = float(np.max(wclk))
    rising = edges(time, wclk, 0.5 * top, rising=True) if top > 0 else np.array([])
    if rising.size < 2 or rising[0] > start:
        raise ValueError("the wake clock has no rising edge before EN_OTA rises")
    if rising[-1] < instant:
        raise ValueError("the wake clock has no rising edge after the bias lines settle")
    count = np.arange(rising.size)
    return float(np.interp(instant, rising, count) - np.interp(start, rising, count))


def settling(time, enable, wclk, lines):
    """Worst time of the lines to enter BAND about their final values after EN_OTA rises, in seconds
    and in wake clock cycles, and the largest excursion in volts."""
    time = np.asarray(time, dtype=float)
    start = enable_edge(time, np.asarray(enable, dtype=float))
    if time[-1] - FINAL_WINDOW <= start:
        raise ValueError("the record ends before a settled window after the EN_OTA edge")

    late = time >= time[-1] - FINAL_WINDOW
    after = time >= start
    worst, kick = 0.0, 0.0
    for name, values in lines.items():
        values = np.asarray(values, dtype=float)
        final = float(np.mean(values[late]))
        found = last_entry(time, values, start, final, BAND)
        if found is None:
            raise ValueError(f"{name} is still outside {BAND * 1e3:g} mV of its final value at the end")
        worst = max(worst, found)
        kick = max(kick, float(np.max(np.abs(values[after] - final))))
    return worst, in_cycles(time, np.asarray(wclk, dtype=float), start, start + worst), kick


def figures(time, enable, wclk, *lines):
    worst, cycles, kick = settling(time, enable, wclk, dict(zip(LINES, lines)))
    return {"settle_us": worst * 1e6, "settle_cycles": cycles, "kick_mv": kick * 1e3}


def main():
    print_figures("bias_settle", COLUMNS, figures)


if __name__ == "__main__":
    main()
