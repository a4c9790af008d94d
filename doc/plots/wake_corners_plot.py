"""Wake-up of VREF from power-down at tt, slow and fast on 4.7 nF, from the wake bench."""

import sys

from measure.common import read_wrdata
from measure.runs import pick, printed, run_folders
from plotting import CORNER_COLOURS, dress, figure, save


def main(spec, target):
    runs = run_folders(spec, "wake")
    plot, (whole, close) = figure(2, sharex=True, height_ratios=[1.4, 1])

    # VREF at each corner, the settling time in the legend
    for corner in ("tt", "slow", "fast"):
        run = pick(runs, corner, cload=4.7e-9, esr=5e-3)
        data = read_wrdata(f"{run.folder}/wake.dat", ["time", "v(vref)", "v(refsrc)"])
        settle = printed(run.folder, "settle_us")
        time = data["time"] * 1e6
        millivolts = data["v(vref)"] * 1e3
        whole.plot(time, millivolts, color=CORNER_COLOURS[corner], linewidth=1, label=f"{corner}: settled in {settle:.2f} us")
        close.plot(time, millivolts - data["v(refsrc)"] * 1e3, color=CORNER_COLOURS[corner], linewidth=1)
        print(f"wake_corners_plot: {corner}, settle_us {settle:.3f}")

    whole.axvline(1, color="grey", linewidth=0.8)
    dress(whole, ylabel="VREF (mV)", legend="lower right", ylim=(790, 960))
    close.axhspan(-0.5, 0.5, color="tab:green", alpha=0.15, label="0.5 mV band")
    dress(close, "time (us), PD released at 1 us, first refresh at 30 us", "VREF - REFIN (mV)", "lower right", (-2, 2))
    close.set_xlim(0, 40)
    save(plot, target, "wake_corners_plot", "Wake-up on 4.7 nF, ESR 5 mohm, extracted OTA")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
