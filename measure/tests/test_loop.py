import math

import numpy as np
import pytest
from scipy.optimize import brentq

from measure.loop import figures
from measure.tests.runner import run_measure



def three_pole(a0, poles):
    """Loop gain A0 / prod(1 + s/p), poles in Hz."""
    def gain(f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        out = a0 * np.ones_like(s)
        for pole in poles:
            out = out / (1 + s / (2 * np.pi * pole))
        return out
    return gain


def sweep(points_per_decade=20):
    return np.logspace(-6, 9, 15 * points_per_decade + 1)


def exact(gain):
    """Margins of a loop gain by root finding on the formula itself."""
    def magnitude(f):
        return 20 * math.log10(abs(gain(f)))

    def phase(f):
        return math.degrees(sum(-math.atan(f / pole) for pole in gain.poles))

    unity = brentq(magnitude, 1e-3, 1e9)
    crossover = brentq(lambda f: phase(f) + 180, unity, 1e9)
    return unity, 180 + phase(unity), -magnitude(crossover)


@pytest.fixture
def loop():
    poles = (1e-3, 2e6, 8e6)
    gain = three_pole(1e9, poles)
    gain.poles = poles
    return gain


def test_known_three_pole_loop(loop):
    found = figures(sweep(), loop(sweep()))
    unity, margin, gain_margin = exact(loop)
    assert found["ugf_khz"] == pytest.approx(unity / 1e3, rel=0.01)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert found["gm_db"] == pytest.approx(gain_margin, abs=0.2)
    assert found["dc_gain_db"] == pytest.approx(180.0, abs=0.01)


def test_gain_of_two_moves_unity_and_margins(loop):
    base = figures(sweep(), loop(sweep()))
    doubled = figures(sweep(), 2 * loop(sweep()))
    assert doubled["ugf_khz"] > 1.6 * base["ugf_khz"]
    assert doubled["gm_db"] == pytest.approx(base["gm_db"] - 20 * math.log10(2), abs=0.2)
    assert doubled["pm_deg"] < base["pm_deg"] - 5
    assert doubled["dc_gain_db"] == pytest.approx(base["dc_gain_db"] + 6.02, abs=0.01)


def test_positive_feedback_fails(loop):
    with pytest.raises(ValueError, match="not negative"):
        figures(sweep(), -loop(sweep()))


def test_sweep_that_misses_dc_fails(loop):
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(ValueError, match="does not reach DC"):
        figures(frequency, loop(frequency))


def test_no_phase_crossover_fails():
    frequency = sweep()
    gain = three_pole(1e9, (1e-3,))(frequency)
    with pytest.raises(ValueError, match="-180"):
        figures(frequency, gain)


def test_falling_frequency_fails(loop):
    frequency = sweep()[::-1]
    with pytest.raises(ValueError, match="rising"):
        figures(frequency, loop(frequency))


def two_crossovers(first_depth, second_depth):
    """A loop whose phase dips through -180 deg twice, near 2 MHz and 20 MHz, with the magnitudes given there."""
    frequency = np.logspace(0, 9, 901)
    magnitude = 120 - 20 * np.log10(frequency)
    magnitude[(frequency > 1e6) & (frequency < 4e6)] = -first_depth
    magnitude[(frequency > 1e7) & (frequency < 4e7)] = -second_depth
    phase = np.where(frequency < 10, 0.0, -90.0)
    phase[(frequency > 1.5e6) & (frequency < 3e6)] = -200.0
    phase[(frequency > 1.5e7) & (frequency < 3e7)] = -200.0
    return frequency, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("depths", [(8.0, 14.0), (14.0, 8.0)])
def test_worst_gain_margin_in_either_order(depths):
    frequency, gain = two_crossovers(*depths)
    assert figures(frequency, gain)["gm_db"] == pytest.approx(8.0, abs=0.01)


def run_main(folder):
    return run_measure("loop", folder)


def write(folder, frequency, gain):
    with open(folder / "loop.dat", "w") as stream:
        stream.write(" frequency gain_re gain_im\n")
        for f, value in zip(frequency, gain):
            stream.write(f" {f:.8e} {value.real:.8e} {value.imag:.8e}\n")


def test_main_prints_figures(tmp_path, loop):
    write(tmp_path, sweep(), loop(sweep()))
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["pm_deg", "gm_db", "ugf_khz", "dc_gain_db"]


def test_main_fails_on_missing_file(tmp_path):
    done = run_main(tmp_path)
    assert done.returncode != 0 and " = " not in done.stdout


def test_main_fails_on_garbled_row(tmp_path, loop):
    write(tmp_path, sweep(), loop(sweep()))
    with open(tmp_path / "loop.dat", "a") as stream:
        stream.write(" 2e9 nonsense\n")
    done = run_main(tmp_path)
    assert done.returncode != 0 and " = " not in done.stdout
