"""Output noise density of the buffer at VREF, from the noise bench."""

import sys

from measure.common import read_wrdata
from measure.runs import pick, printed, run_folders
from plotting import CORNER_COLOURS, dress, figure, save

CASES = [("tt", 4.7e-9, "-"), ("tt", 100e-9, "--"), ("slow", 4.7e-9, "-"), ("fast", 4.7e-9, "-")]


def main(spec, target):
    runs = run_folders(spec, "noise")
    plot, axis = figure()

    # density of each case, the integral in the legend
    for corner, load, line in CASES:
        run = pick(runs, corner, cload=load, esr=5e-3)
        data = read_wrdata(f"{run.folder}/noise.dat", ["frequency", "onoise_spectrum"])
        total = printed(run.folder, "noise_rms_uv")
        axis.loglog(data["frequency"], data["onoise_spectrum"] * 1e9, line, color=CORNER_COLOURS[corner],
                    label=f"{corner}, {load * 1e9:g} nF: {total:.0f} uV rms, 10 Hz to 1 MHz")

    dress(axis, "frequency (Hz)", "VREF noise (nV/rtHz)", "upper right", title="Buffer output noise, source resistor silent, extracted OTA")
    save(plot, target, "noise_plot")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
