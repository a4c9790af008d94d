"""Loop gain figures from the Tian probe run of the loop bench."""

import numpy as np

from measure.common import print_figures

# A DC gain is only read where the sweep has reached the flat part.
DC_PHASE_DEG = 10.0


def _log_cross(frequency, values, level, index):
    """Log-frequency interpolation of where values crosses level between index and index + 1."""
    low, high = values[index], values[index + 1]
    share = (level - low) / (high - low)
    return float(10 ** (np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])))


def _interpolate(frequency, values, at):
    return float(np.interp(np.log10(at), np.log10(frequency), values))


def figures(frequency, gain):
    """pm_deg, gm_db, ugf_khz and dc_gain_db of a complex loop gain; raises ValueError where one is missing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the frequency column is not a rising positive sweep")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ValueError("the loop gain holds a zero or a value that is not finite")

    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # flat part at the bottom of the sweep, with negative feedback
    if abs(phase[0]) > DC_PHASE_DEG:
        raise ValueError(f"the phase at {frequency[0]:g} Hz is {phase[0]:.1f} deg, so the sweep does not reach DC "
                         "or the feedback is not negative")
    phase -= 360 * np.round(phase[0] / 360)

    # unity-gain crossings, falling
    falling = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if falling.size == 0:
        raise ValueError("the loop gain never falls through 0 dB")
    crossings = [_log_cross(frequency, magnitude, 0.0, index) for index in falling]
    margins = [180 + _interpolate(frequency, phase, at) for at in crossings]

    # phase crossovers at -180 deg (and each further turn) above the first unity crossing
    gains = []
    for turn in range(1, int(np.ceil(-phase.min() / 360)) + 2):
        level = 180 - 360 * turn
        below = np.flatnonzero((phase[:-1] > level) & (phase[1:] <= level))
        for index in below:
            at = _log_cross(frequency, phase, level, index)
            if at > crossings[0]:
                gains.append(-_interpolate(frequency, magnitude, at))
    if not gains:
        raise ValueError(f"the phase never reaches -180 deg below {frequency[-1]:g} Hz, so the gain margin is not measured")

    return {
        "pm_deg": min(margins),
        "gm_db": min(gains),
        "ugf_khz": crossings[0] / 1e3,
        "dc_gain_db": float(magnitude[0]),
    }


def main():
    print_figures("loop", ["frequency", "gain_re", "gain_im"], lambda frequency, real, imaginary: figures(frequency, real + 1j * imaginary))


if __name__ == "__main__":
    main()
