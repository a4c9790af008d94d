"""Supply rejection from VDD to VREF at tt on 4.7 and 100 nF, from the psrr bench."""

import sys

from measure.common import read_wrdata
from measure.runs import pick, run_folders
from plotting import dress, figure, save


def main(spec, target):
    runs = run_folders(spec, "psrr")
    plot, axis = figure()

    # holding from 1 kHz up, where the refresh stand-in no longer acts; refreshed over the whole sweep
    for load, colour in ((4.7e-9, "tab:blue"), (100e-9, "tab:orange")):
        data = read_wrdata(f"{pick(runs, 'tt', cload=load, esr=5e-3).folder}/psrr.dat", ["frequency", "hold_db", "refreshed_db"])
        holding = data["frequency"] >= 1e3
        axis.semilogx(data["frequency"][holding], -data["hold_db"][holding], color=colour, label=f"{load * 1e9:g} nF, holding")
        axis.semilogx(data["frequency"], -data["refreshed_db"], "--", color=colour, label=f"{load * 1e9:g} nF, VHOLD refreshed")

    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlim(1, 1e8)
    dress(axis, "frequency (Hz)", "supply rejection (dB)", "upper right", (-10, 130), "Supply rejection, VDD to VREF, tt, extracted OTA")
    save(plot, target, "psrr_plot")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
