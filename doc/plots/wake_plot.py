"""Plot of a wake bench record: VREF, the sample clock, SMP and the enables."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.common import read_wrdata

DIGITAL = ["v(pd)", "v(en_bias)", "v(en_ota)", "v(smp)", "v(en_out)", "v(sclk)"]


def main(source, target):
    data = read_wrdata(source, ["time", "v(vref)", *DIGITAL])
    time = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True, height_ratios=[2, 1.4])

    # VREF with the settling band
    top.plot(time, data["v(vref)"] * 1e3, color="tab:blue", linewidth=1)
    top.axhspan(899.5, 900.5, color="tab:green", alpha=0.15, label="900 mV, 0.5 mV band")
    top.set_ylim(790, 1000)
    top.set_ylabel("VREF (mV)")
    top.legend(loc="lower right")
    top.grid(alpha=0.3)

    # digital nets, stacked
    supply = max(float(data[name].max()) for name in DIGITAL)
    for row, name in enumerate(DIGITAL):
        level = len(DIGITAL) - 1 - row
        bottom.plot(time, level * 1.5 + data[name] / supply, linewidth=1)
        bottom.text(-1, level * 1.5 + 0.3, name[2:-1].upper(), ha="right", fontsize=8)
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(-1, time[-1])
    figure.suptitle("Wake-up from power-down and the first refresh, tt, 4.7 nF")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wake_plot: wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
