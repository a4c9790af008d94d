"""Wake-up settling and settled refresh period."""

import numpy as np

from measure.common import print_figures

COLUMNS = ["time", "v(pd)", "v(sclk)", "v(smp)", "v(vref)", "v(refsrc)", "i(vdd)"]

BAND = 0.5e-3
FIRST_REFRESH_EARLIEST = 25e-6
SHORTEST_PERIOD = 90e-6


def level_of(values, supply):
    """Half of the column's own maximum, or None for a column that never comes near the supply."""
    top = float(np.max(values))
    return 0.5 * top if top > 0.5 * supply else None


def edges(time, values, level, rising):
    """Times where values crosses level, rising or falling, interpolated."""
    if level is None:
        return np.array([])
    high = values > level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def clip(time, values, start, stop):
    """Samples between start and stop, with both ends added by interpolation."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def window_mean(time, values, start, stop):
    """Time-weighted (trapezoid) mean of values from start to stop."""
    t, v = clip(time, values, start, stop)
    return float(np.trapezoid(v, t) / (stop - start))


def high_time(time, values, level, start, stop):
    """How long values is above level between start and stop."""
    t, v = clip(time, values, start, stop)
    total = 0.0
    for k in range(t.size - 1):
        a, b = v[k] - level, v[k + 1] - level
        step = t[k + 1] - t[k]
        if a > 0 and b > 0:
            total += step
        elif a > 0 or b > 0:
            total += step * max(a, b) / abs(b - a)
    return total


def settle_time(time, vref, release, refresh, final):
    """Seconds from release to the last instant before refresh at which VREF lies outside the band."""
    t, v = clip(time, vref, release, refresh)
    outside = np.flatnonzero(np.abs(v - final) > BAND)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        return refresh - release

    # interpolate on the band edge that was crossed
    edge = final + BAND if v[last] > final else final - BAND
    share = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + share * (t[last + 1] - t[last]) - release)


def timing(time, pd, sclk, smp):
    """Release, first refresh, end of the settled period, end of the first refresh pulse and the SMP
    threshold, in seconds and volts; raises ValueError when an event is missing."""
    # thresholds of the digital columns
    supply = max(float(np.max(x)) for x in (pd, sclk, smp))
    if supply <= 0:
        raise ValueError("no digital column ever goes high")
    pd_level, sclk_level, smp_level = (level_of(x, supply) for x in (pd, sclk, smp))
    if smp_level is None:
        raise ValueError("SMP never goes high, so there was no wake sample")

    # release
    falls = edges(time, pd, pd_level, rising=False)
    if falls.size == 0:
        raise ValueError("PD never falls, so there is no release")
    release = float(falls[0])

    # settled refresh period
    rises = edges(time, sclk, sclk_level, rising=True)
    rises = rises[(rises > release) & (rises >= FIRST_REFRESH_EARLIEST)]
    if rises.size == 0:
        raise ValueError(f"no SCLK rising edge after the release and after {FIRST_REFRESH_EARLIEST * 1e6:g} us")
    refresh = float(rises[0])
    stop = float(rises[1]) if rises.size > 1 else float(time[-1])
    if stop - refresh < SHORTEST_PERIOD:
        raise ValueError(f"the settled refresh period is {(stop - refresh) * 1e6:.3g} us, "
                         f"shorter than {SHORTEST_PERIOD * 1e6:g} us")

    # end of the first refresh pulse
    sclk_falls = edges(time, sclk, sclk_level, rising=False)
    sclk_falls = sclk_falls[sclk_falls > refresh]
    if sclk_falls.size == 0:
        raise ValueError("SCLK never falls after the first refresh edge")
    return release, refresh, stop, float(sclk_falls[0]), smp_level


def settled(time, vref, refsrc, release, refresh, stop):
    """Settle time (s), signed VREF error (V) and refresh step (V) of one wake-up and its settled period."""
    final = window_mean(time, vref, refresh, stop)
    source = window_mean(time, refsrc, refresh, stop)
    t, v = clip(time, vref, refresh, stop)
    return (settle_time(time, vref, release, refresh, final), final - source,
            float(np.max(np.abs(v - final))))


def figures(time, pd, sclk, smp, vref, refsrc, idd):
    """Wake figures in the printed units; raises ValueError when an event is missing."""
    time = np.asarray(time, dtype=float)
    pd, sclk, smp = (np.asarray(x, dtype=float) for x in (pd, sclk, smp))
    vref, refsrc, idd = (np.asarray(x, dtype=float) for x in (vref, refsrc, idd))

    release, refresh, stop, pulse_end, smp_level = timing(time, pd, sclk, smp)
    settle, error, step = settled(time, vref, refsrc, release, refresh, stop)
    return {
        "settle_us": settle * 1e6,
        "vref_error_mv": abs(error) * 1e3,
        "refresh_step_mv": step * 1e3,
        "refresh_pulse_us": high_time(time, smp, smp_level, refresh, pulse_end) * 1e6,
        "idd_active_ua": -window_mean(time, idd, refresh, stop) * 1e6,
    }


def main():
    print_figures("wake", COLUMNS, figures)


if __name__ == "__main__":
    main()
