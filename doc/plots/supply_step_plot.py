"""VREF and VHOLD through a 100 mV supply step and back at tt, from the supply_step bench."""

import sys

from measure.common import read_wrdata
from measure.runs import pick, printed, run_folders
from plotting import dress, figure, save

COLUMNS = ["time", "v(vdd)", "v(vref)", "v(xdut.vhold)"]


def main(spec, target):
    runs = run_folders(spec, "supply_step")
    plot, (supply, output, hold) = figure(3, sharex=True, height_ratios=[0.7, 1.3, 1])

    # each load, VHOLD against its level before the step
    for load, colour in ((4.7e-9, "tab:blue"), (100e-9, "tab:orange")):
        run = pick(runs, "tt", cload=load, esr=5e-3)
        data = read_wrdata(f"{run.folder}/supply_step.dat", COLUMNS)
        time = data["time"] * 1e6
        peak = printed(run.folder, "peak_mv")
        before = (time > 25) & (time < 30)
        supply.plot(time, data["v(vdd)"], color="black", linewidth=1)
        output.plot(time, data["v(vref)"] * 1e3, color=colour, linewidth=1, label=f"{load * 1e9:g} nF: peak {peak:.1f} mV")
        hold.plot(time, (data["v(xdut.vhold)"] - data["v(xdut.vhold)"][before].mean()) * 1e3, color=colour, linewidth=1)
        print(f"supply_step_plot: tt, {load * 1e9:g} nF, peak_mv {peak:.2f}, hold_step_mv {printed(run.folder, 'hold_step_mv'):.3f}")

    dress(supply, ylabel="VDD (V)")
    dress(output, ylabel="VREF (mV)", legend="lower right")
    dress(hold, "time (us), refresh from 1 to 3 us, holding after", "VHOLD shift (mV)", ylim=(-0.8, 0.8))
    hold.set_xlim(20, 90)
    save(plot, target, "supply_step_plot", "Supply step of 100 mV with 10 ns edges while holding, tt, extracted OTA")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
