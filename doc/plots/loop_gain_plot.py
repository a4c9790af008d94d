"""Loop gain of the buffer at 4.7 and 100 nF, tt and fast, from the load sweep of the loop bench."""

import sys

import numpy as np

from measure.common import read_wrdata
from measure.loop import figures
from measure.runs import pick, run_folders
from plotting import CORNER_COLOURS, dress, figure, save

CASES = [("tt", 4.7e-9, "-"), ("tt", 100e-9, "--"), ("fast", 4.7e-9, "-"), ("fast", 100e-9, "--")]


def main(spec, target):
    runs = run_folders(spec, "loop")
    plot, (magnitude_axis, phase_axis) = figure(2, sharex=True)

    # magnitude and phase of each case, margins in the legend
    for corner, load, line in CASES:
        data = read_wrdata(f"{pick(runs, corner, cload=load, esr=5e-3).folder}/loop.dat", ["frequency", "gain_re", "gain_im"])
        gain = data["gain_re"] + 1j * data["gain_im"]
        found = figures(data["frequency"], gain)
        label = f"{corner}, {load * 1e9:g} nF: PM {found['pm_deg']:.1f} deg, GM {found['gm_db']:.1f} dB"
        keep = data["frequency"] >= 10
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360 * np.round(phase[0] / 360)
        magnitude_axis.semilogx(data["frequency"][keep], 20 * np.log10(np.abs(gain[keep])), line, color=CORNER_COLOURS[corner], label=label)
        phase_axis.semilogx(data["frequency"][keep], phase[keep], line, color=CORNER_COLOURS[corner])
        print(f"loop_gain_plot: {label}, UGF {found['ugf_khz']:.1f} kHz")

    magnitude_axis.axhline(0, color="grey", linewidth=0.8)
    dress(magnitude_axis, ylabel="gain (dB)", legend="lower left", ylim=(-60, 120))
    phase_axis.axhline(-180, color="grey", linewidth=0.8)
    dress(phase_axis, "frequency (Hz)", "phase (deg)", ylim=(-300, 0))
    phase_axis.set_xlim(10, 1e8)
    save(plot, target, "loop_gain_plot", "Loop gain at the feedback input, extracted OTA, ESR 5 mohm")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
