import math

import numpy as np
import pytest

from measure.rewake import figures
from measure.tests.runner import run_measure

VDD = 1.8


def record(second_dip=2e-3, pd_current=0.2e-6, run_current=200e-6, first_tau=1e-6, second_release=40e-6):
    """PD released at 1 us, down from 30 us, released again at second_release; ends at 75 us."""
    time = np.linspace(0, 75e-6, 75001)
    pd = np.full_like(time, VDD)
    pd[(time > 1e-6) & (time < 30e-6)] = 0.0
    pd[time > second_release] = 0.0

    # first wake from 0.8 V, then a dip and recovery after the second release
    vref = np.full_like(time, 0.8)
    rising = time >= 3e-6
    vref[rising] = 0.9 - 0.1 * np.exp(-(time[rising] - 3e-6) / first_tau)
    after = time >= second_release + 5e-6
    vref[after] = 0.9003 - second_dip * np.exp(-(time[after] - second_release - 5e-6) / 0.5e-6)

    # ngspice gives the supply current negative; an entry transient is left out of the window
    idd = np.full_like(time, -run_current)
    down = (time > 30e-6) & (time < second_release)
    idd[down] = -pd_current
    idd[(time > 30e-6) & (time < 33e-6)] = -50e-6
    return time, pd, vref, idd


def test_known_answers():
    found = figures(*record())
    assert found["settle_first_us"] == pytest.approx(2 + math.log(200), abs=0.01)
    assert found["idd_pd_ua"] == pytest.approx(0.2, rel=0.01)
    assert found["settle_us"] == pytest.approx(5 + 0.5 * math.log(2e-3 / 0.5e-3), abs=0.01)
    assert found["vref_shift_mv"] == pytest.approx(0.3, abs=0.01)


def test_factor_of_two_moves_each_figure():
    base = figures(*record())
    slower = figures(*record(first_tau=2e-6))
    assert slower["settle_first_us"] - 2 == pytest.approx(2 * (base["settle_first_us"] - 2), rel=0.01)
    assert figures(*record(pd_current=0.4e-6))["idd_pd_ua"] == pytest.approx(0.4, rel=0.01)


def test_current_sign_is_the_supply_delivering():
    assert figures(*record())["idd_pd_ua"] > 0


def test_a_dip_or_a_peak_after_the_second_release():
    down = figures(*record(second_dip=2e-3))["settle_us"]
    up = figures(*record(second_dip=-2e-3))["settle_us"]
    assert down == pytest.approx(up, abs=0.01)


def test_missing_second_release_fails():
    time, pd, vref, idd = record()
    pd[time > 30e-6] = VDD
    with pytest.raises(ValueError, match="falls 1 times"):
        figures(time, pd, vref, idd)


def test_short_power_down_fails():
    with pytest.raises(ValueError, match="power-down lasts"):
        figures(*record(second_release=32e-6))


def run_main(folder):
    return run_measure("rewake", folder)


def write(folder, columns):
    with open(folder / "rewake.dat", "w") as stream:
        stream.write(" time v(pd) v(vref) i(vdd)\n")
        for row in zip(*columns):
            stream.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def test_main_prints_figures(tmp_path):
    time, pd, vref, idd = record()
    step = slice(None, None, 10)
    write(tmp_path, (time[step], pd[step], vref[step], idd[step]))
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == ["settle_first_us", "idd_pd_ua", "settle_us", "vref_shift_mv"]


def test_main_fails_on_missing_file(tmp_path):
    done = run_main(tmp_path)
    assert done.returncode != 0 and " = " not in done.stdout


def test_main_fails_on_garbled_row(tmp_path):
    time, pd, vref, idd = record()
    write(tmp_path, (time[::100], pd[::100], vref[::100], idd[::100]))
    with open(tmp_path / "rewake.dat", "a") as stream:
        stream.write(" 1e-3 0.0 garbage\n")
    done = run_main(tmp_path)
    assert done.returncode != 0 and " = " not in done.stdout
