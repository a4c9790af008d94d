"""Model parameters from the block decks, and the model against the transistors."""

import math
import re

import numpy as np
from scipy.optimize import least_squares

from measure import pd, wake

# ngspice prints a measure as "name = value", sometimes followed by more text
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)")
FAILED = re.compile(r"(error: measure\s+(\S+))|(meas\w*\s+\w+\s+(\S+).*failed)", re.IGNORECASE)

# fitting windows
DROOP_START = 10e-6
DROOP_STOP = 50e-6
DEPARTURE = 0.02
FIT_LEVELS = [0.5, 0.2, 0.1, 0.05, 0.02, 0.01, 0.005]


def read_values(text, names):
    """Values printed as 'name = number' for each of names; raises ValueError when one is missing or failed."""
    found = {}
    for line in text.splitlines():
        failed = FAILED.search(line)
        if failed:
            name = (failed.group(2) or failed.group(4) or "").lower()
            if name in names:
                raise ValueError(f"the measure {name} failed")
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{match.group(1)} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is not finite")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value printed for {', '.join(missing)}")
    return found


def slope(time, values, start=DROOP_START, stop=DROOP_STOP):
    """Signed slope of values over start to stop, in units per second."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"the data run from {time[0] * 1e6:.3g} to {time[-1] * 1e6:.3g} us "
                         f"and do not cover {start * 1e6:g} to {stop * 1e6:g} us")
    return pd.slope(time, values, start, stop)


def droop(time, vref, vhold):
    """pd_vref_mv_per_ms and pd_vhold_mv_per_ms of the power-down deck, signed."""
    return {"pd_vref_mv_per_ms": slope(time, vref), "pd_vhold_mv_per_ms": slope(time, vhold)}


def step_times(error, slew_rate, rate):
    """Seconds for a slew-limited first-order loop to bring a step's error down to each of error's levels.

    The loop slews at slew_rate (V/s) while the error exceeds slew_rate / rate, then the error decays
    as exp(-rate t). error holds the step first, then the levels.
    """
    step, levels = error[0], np.asarray(error[1:], dtype=float)
    knee = slew_rate / rate
    if step <= knee:
        return np.log(step / levels) / rate
    handover = (step - knee) / slew_rate
    return np.where(levels >= knee, (step - levels) / slew_rate, handover + np.log(knee / np.minimum(levels, knee)) / rate)


def slew(time, vout, enable):
    """output_delay_ns, slew_v_per_us and settle_khz of a large step that starts when enable rises.

    The step runs from VREF at the enable edge to its mean over the last tenth of the record. The
    delay ends where VREF has moved 2% of the step. The slew rate and the closed-loop rate
    (2 pi settle_khz) are fitted so that a slew-limited first-order loop crosses the same error
    levels (50% down to 0.5% of the step) at the same times after the delay.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    enable = np.asarray(enable, dtype=float)
    rises = wake.edges(time, enable, wake.level_of(enable, float(np.max(enable))), rising=True)
    if rises.size == 0:
        raise ValueError("the enable never rises")
    edge = float(rises[0])
    start = float(np.interp(edge, time, vout))
    tail = time >= time[-1] - 0.1 * (time[-1] - edge)
    final = float(np.mean(vout[tail]))
    step = final - start
    if abs(step) < 10e-3:
        raise ValueError(f"the output moves {step * 1e3:.3g} mV after the enable, too little for a slew")

    # last time the error exceeds each level, after the edge
    after = time >= edge
    t, error = time[after], np.abs((final - vout[after]) / step)

    def last_above(share):
        above = np.flatnonzero(error > share)
        if above.size == 0 or above[-1] == error.size - 1:
            raise ValueError(f"the output never settles within {share * 100:g}% of its step")
        k = above[-1]
        return float(t[k] + (error[k] - share) / (error[k] - error[k + 1]) * (t[k + 1] - t[k]))

    moved = np.flatnonzero(error < 1 - DEPARTURE)
    if moved.size == 0 or moved[0] == 0:
        raise ValueError("the output never leaves its start after the enable")
    k = moved[0]
    delay = float(t[k - 1] + (error[k - 1] - 1 + DEPARTURE) / (error[k - 1] - error[k]) * (t[k] - t[k - 1])) - edge
    levels = np.array(FIT_LEVELS)
    crossings = np.array([last_above(share) for share in levels]) - edge - delay

    # least squares on the crossing times in microseconds, in log parameters
    def misfit(logs):
        return (step_times(np.concatenate(([1 - DEPARTURE], levels)), np.exp(logs[0]), np.exp(logs[1])) - crossings) * 1e6

    guess = np.log([(1 - DEPARTURE - 0.5) / max(crossings[0], 1e-9), np.log(0.5 / levels[-1]) / max(crossings[-1] - crossings[0], 1e-9)])
    result = least_squares(misfit, guess, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise ValueError(f"the slew fit did not converge: {result.message}")
    slew_rate, rate = np.exp(result.x) * [abs(step), 1.0]
    return {
        "output_delay_ns": delay * 1e9,
        "slew_v_per_us": float(slew_rate) / 1e6,
        "settle_khz": float(rate) / (2 * np.pi) / 1e3,
    }


def wake_figures(time, pd, sclk, smp, vref, refsrc):
    """settle_us, vref_error_mv (signed) and refresh_step_mv of a wake record, model or transistors."""
    time = np.asarray(time, dtype=float)
    columns = [np.asarray(x, dtype=float) for x in (pd, sclk, smp, vref, refsrc)]
    release, refresh, stop, _, _ = wake.timing(time, *columns[:3])
    settle, error, step = wake.settled(time, columns[3], columns[4], release, refresh, stop)
    return {"settle_us": settle * 1e6, "vref_error_mv": error * 1e3, "refresh_step_mv": step * 1e3}


def compare(model, transistors):
    """The model's settle time, refresh step and VREF error against the transistors'."""
    if transistors["settle_us"] <= 0:
        raise ValueError("the transistors' settle time is not positive, so no relative error exists")
    return {
        "wake_error_pct": abs(model["settle_us"] - transistors["settle_us"]) / transistors["settle_us"] * 100,
        "refresh_step_difference_mv": abs(model["refresh_step_mv"] - transistors["refresh_step_mv"]),
        "vref_error_difference_mv": abs(model["vref_error_mv"] - transistors["vref_error_mv"]),
    }
