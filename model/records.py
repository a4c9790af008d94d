"""Ten-millisecond model records"""

import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import model, wake
from model.bench import PARAMETERS, START, WAKE, WAKE_COLUMNS, run_model

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "records"
CORNERS = ["tt", "slow", "fast"]
COLUMNS = WAKE_COLUMNS + ["v(vhold)"]

# Records: 10 ms held in power-down from 0.9 V, and a wake-up followed by 100 refresh periods
POWER_DOWN = {**START, "vref_start_v": 0.9, "vhold_start_v": 0.9, "release_us": 20000.0, "sclk_first_us": 30.0,
              "sclk_period_us": 100.0, "sclk_width_us": 2.01, "stop_us": 10000.0, "sample_ns": 100.0}
REFRESH = {**START, **WAKE, "stop_us": 10030.0, "sample_ns": 20.0}


def fit(corner):
    """Parameters at one corner, from the model bench run by signoff."""
    folder = OUT / corner
    print(f"records: fitting the model at {corner} (signoff sim ... model)", flush=True)
    run = subprocess.run(["signoff", "sim", "signoff/tough_hold.toml", "model", "--corner", corner, "--out", str(folder)],
                         cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{corner}.fit.log").write_text(run.stdout + run.stderr)
    log = folder / "spec" / "model" / corner / "command.log"
    if run.returncode != 0 or not log.is_file():
        raise RuntimeError(f"the model bench failed at {corner}, see {OUT / (corner + '.fit.log')}")
    return model.read_values(log.read_text(), PARAMETERS)


def power_down(parameters, corner):
    """Droop of VREF and VHOLD from 0.1 to 10 ms of power-down, in mV/ms, and the record."""
    data = run_model(parameters, POWER_DOWN, OUT / f"{corner}.pd.dat", COLUMNS)
    time = data["time"]
    return {
        "pd_droop_vref_mv_per_ms": model.slope(time, data["v(vref)"], 0.1e-3, 10e-3),
        "pd_droop_vhold_mv_per_ms": model.slope(time, data["v(vhold)"], 0.1e-3, 10e-3),
        "pd_vref_change_mv": (data["v(vref)"][-1] - data["v(vref)"][0]) * 1e3,
    }, data


def refresh(parameters, corner):
    """VREF error over the 100 refresh periods and the largest step within one, in mV, and the record."""
    data = run_model(parameters, REFRESH, OUT / f"{corner}.refresh.dat")
    time, vref, sclk = data["time"], data["v(vref)"], data["v(sclk)"]
    rises = wake.edges(time, sclk, 0.9, rising=True)
    rises = rises[rises >= wake.FIRST_REFRESH_EARLIEST]
    if rises.size < 101:
        raise RuntimeError(f"the refresh record at {corner} holds {rises.size} refresh edges, not 101")
    means, steps = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        mean = wake.window_mean(time, vref, start, stop)
        t, v = wake.clip(time, vref, start, stop)
        means.append(mean)
        steps.append(float(np.max(np.abs(v - mean))))
    return {
        "refresh_error_mv": (wake.window_mean(time, vref, rises[0], rises[-1]) - 0.9) * 1e3,
        "refresh_drift_mv": (means[-1] - means[0]) * 1e3,
        "refresh_step_largest_mv": max(steps) * 1e3,
    }, data


def plot(records, name, title, column, scale, unit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, data in records.items():
        axes.plot(data["time"] * 1e3, (data[column] - 0.9) * scale, label=corner, linewidth=0.8)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel(f"{column[2:-1].upper()} - 0.9 V ({unit})")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)
    print(f"records: plot in {OUT / name}", flush=True)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    lines, failures = [], []
    held, refreshed = {}, {}
    for corner in CORNERS:
        try:
            parameters = fit(corner)
            print(f"records: 10 ms power-down and 10 ms refresh records at {corner}", flush=True)
            figures, held[corner] = power_down(parameters, corner)
            more, refreshed[corner] = refresh(parameters, corner)
            figures.update(more)
        except (RuntimeError, ValueError, SystemExit) as error:
            failures.append(f"{corner}: {error}")
            print(f"records: {corner} failed: {error}", flush=True)
            continue
        for name, value in figures.items():
            lines.append(f"{corner} {name} = {value:.6g}")
            print(lines[-1], flush=True)

    if held:
        plot(held, "pd_record.png", "Model: 10 ms in power-down, CL 4.7 nF", "v(vref)", 1e3, "mV")
    if refreshed:
        plot(refreshed, "refresh_record.png", "Model: wake-up and 100 refresh periods, CL 4.7 nF", "v(vref)", 1e3, "mV")
    (OUT / "records.txt").write_text("\n".join(lines + [f"failed {line}" for line in failures]) + "\n")
    print(f"records: figures in {OUT / 'records.txt'}")
    if failures:
        sys.exit(f"records: {len(failures)} corner(s) failed")


if __name__ == "__main__":
    main()
