"""Phase margin of the buffer against load from 4.7 nF to 1 uF at each corner, with the largest loads."""

import sys

import numpy as np

from measure.load_margin import largest_load
from measure.runs import pick, printed, run_folders
from plotting import CORNER_COLOURS, dress, figure, save

# E6 values from 4.7 nF to 1 uF, so the sweep is log spaced
LOADS = ["4.7n", "6.8n", "10n", "15n", "22n", "33n", "47n", "68n", "100n", "150n", "220n", "330n", "470n", "680n", "1u"]
CORNERS = ["tt", "slow", "fast"]
LIMIT_DEG = 50.0


def main(spec, target):
    runs = run_folders(spec, "loop")
    loads = np.array([float(text[:-1]) * {"n": 1e-9, "u": 1e-6}[text[-1]] for text in LOADS])
    plot, axis = figure()

    # margin at each load, and where it falls to the limit and to zero
    print("margin_load_plot: corner, phase margin (deg) at " + ", ".join(LOADS))
    for corner in CORNERS:
        margins = np.array([printed(pick(runs, corner, cload=load, esr=5e-3).folder, "pm_deg") for load in loads])
        kept = largest_load(loads, margins, LIMIT_DEG)
        # A margin above zero at every load of the sweep bounds the stable range only from below.
        if margins.min() > 0.0:
            stable = f"stable beyond {loads[-1] * 1e9:.0f} nF, the sweep's end"
        else:
            stable = f"stable up to {largest_load(loads, margins, 0.0) * 1e9:.0f} nF"
        print(f"margin_load_plot: {corner}, " + ", ".join(f"{margin:.1f}" for margin in margins))
        print(f"margin_load_plot: {corner}, {LIMIT_DEG:g} deg kept up to {kept * 1e9:.0f} nF, {stable}")
        axis.semilogx(loads, margins, "o-", markersize=3, color=CORNER_COLOURS[corner],
                      label=f"{corner}: 50 deg to {kept * 1e9:.0f} nF, {stable}")

    axis.axhline(LIMIT_DEG, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.axvspan(4.7e-9, 100e-9, color="tab:green", alpha=0.08, label="specified load range")
    dress(axis, "load capacitance (F), ESR 5 mohm", "phase margin (deg)", "lower left", (-10, 95),
          "Phase margin against load, extracted OTA")
    save(plot, target, "margin_load_plot")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
