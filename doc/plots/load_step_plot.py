"""VREF through 100 uA load steps drawn and returned at tt, from the load_step bench, with the load regulation."""

import sys

from measure.common import read_wrdata
from measure.load_step import COLUMNS, load_edges, window_mean
from measure.runs import pick, printed, run_folders
from plotting import dress, figure, save

# settled windows, the last 5 us before each of the four edges and before the end
SETTLED = 5e-6


def main(spec, target):
    runs = run_folders(spec, "load_step")
    plot, (load, output) = figure(2, sharex=True, height_ratios=[0.6, 1.4])

    # each load capacitance, VREF against its level before the first edge
    for cload, colour in ((4.7e-9, "tab:blue"), (100e-9, "tab:orange")):
        run = pick(runs, "tt", cload=cload, esr=5e-3)
        data = read_wrdata(f"{run.folder}/load_step.dat", COLUMNS)
        time, vref, current = data["time"], data["v(vref)"], data["@iload[current]"]
        edges = load_edges(time, current)
        # The hold capacitor droops all along, so each loaded level is read against the mean of the
        # unloaded windows on either side of it, whose centres straddle its own by 20 us each way.
        levels = [window_mean(time, vref, t - SETTLED, t) for t in (*edges, time[-1])]
        base = levels[0]
        drawn = levels[1] - (levels[0] + levels[2]) / 2
        returned = levels[3] - (levels[2] + levels[4]) / 2
        peak = printed(run.folder, "peak_mv")
        load.plot(time * 1e6, current * 1e6, color="black", linewidth=1)
        output.plot(time * 1e6, (vref - base) * 1e3, color=colour, linewidth=1,
                    label=f"{cload * 1e9:g} nF: peak {peak:.2f} mV")
        print(f"load_step_plot: tt, {cload * 1e9:g} nF, peak_mv {peak:.3f}, "
              f"settled shift {drawn * 1e6:+.1f} uV drawn and {returned * 1e6:+.1f} uV returned for 100 uA")

    dress(load, ylabel="load (uA)")
    dress(output, "time (us)", "VREF less its level (mV)", legend="lower right", ylim=(-1.2, 1.2))
    output.set_xlim(25, 110)
    save(plot, target, "load_step_plot", "Load steps of 100 uA with 10 ns edges while holding, tt, extracted OTA")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
