"""Histogram of the buffer's input offset over the fixed-seed mismatch samples at each corner."""

import statistics
import sys

import numpy as np

from measure.runs import printed_samples
from plotting import CORNER_COLOURS, dress, figure, save


def main(spec, target):
    plot, axis = figure()
    bins = np.arange(-7, 7.01, 0.5)

    # one histogram a corner, outlined so that all three show
    for corner in ("tt", "slow", "fast"):
        offsets = list(printed_samples(spec, "offset", corner, "vos_mv").values())
        sigma = statistics.stdev(offsets)
        label = f"{corner}: {len(offsets)} samples, mean {statistics.fmean(offsets):+.2f} mV, sigma {sigma:.2f} mV"
        axis.hist(offsets, bins=bins, histtype="step", linewidth=1.5, color=CORNER_COLOURS[corner], label=label)
        print(f"offset_histogram: {label}, from {min(offsets):.2f} to {max(offsets):.2f} mV")

    dress(axis, "input offset, VREF - REFIN (mV)", "samples", "upper left", title="Offset over fixed-seed mismatch samples, extracted OTA")
    save(plot, target, "offset_histogram")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
