import math

import numpy as np
import pytest

from measure.restart import restart
from measure.startup import DESIGN_IREF, LEAST_HOLD
from measure.tests.runner import run_measure

STEP = 5e-9
VDD = 1.8
EDGE = 2e-6


def record(current, hold=42e-6):
    """Enable rising at 2 us through 10 ns, and a current waveform of time since the edge, sourced (negative)."""
    time = np.arange(0, EDGE + hold, STEP)
    enable = np.clip((time - EDGE + 5e-9) / 10e-9, 0, 1) * VDD
    after = np.maximum(time - EDGE, 0)
    return time, enable, -current(after)


def settling(tau, final=DESIGN_IREF):
    return lambda after: final * (1 - np.exp(-after / tau))


def write_record(folder, time, enable, iref):
    rows = "".join(f" {t:.9e} {e:.9e} {i:.9e}\n" for t, e, i in zip(time, enable, iref))
    (folder / "restart.dat").write_text(" time v(en_bias) i(viref)\n" + rows)


@pytest.mark.parametrize("tau", [0.5e-6, 1e-6])
def test_exponential_restart(tau):
    print(f"IREF settling with a {tau * 1e6:g} us time constant from the enable edge")
    found, final = restart(*record(settling(tau)))
    assert found == pytest.approx(tau * math.log(20), abs=0.02e-6)
    assert final == pytest.approx(DESIGN_IREF, rel=1e-3)


def test_overshoot_on_either_side():
    print("IREF overshooting by 20% and then undershooting by 10%, and the reverse")
    def shaped(first, second):
        def current(after):
            shape = np.full_like(after, DESIGN_IREF)
            shape[(after > 1e-6) & (after < 2e-6)] *= 1 + first
            shape[(after > 3e-6) & (after < 4e-6)] *= 1 + second
            return shape
        return current
    for first, second in ((0.2, -0.1), (-0.1, 0.2)):
        found, _ = restart(*record(shaped(first, second)))
        assert found == pytest.approx(4e-6, abs=0.02e-6)


def test_dead_reference_reads_the_time_after_the_edge(capsys):
    print("a reference that stays off, as with its start-up device on the wrong node")
    found, final = restart(*record(lambda after: np.full_like(after, 1e-12)))
    assert found == pytest.approx(42e-6, abs=0.1e-6)
    assert final < 1e-9
    assert "lower bound" in capsys.readouterr().err


def test_enable_high_from_the_start_fails():
    print("an enable that never falls, so no restart")
    time, enable, iref = record(settling(1e-6))
    with pytest.raises(ValueError, match="high from the start"):
        restart(time, np.full_like(enable, VDD), iref)


def test_enable_that_never_rises_fails():
    print("an enable held at 0 V")
    time, enable, iref = record(settling(1e-6))
    with pytest.raises(ValueError, match="never rises"):
        restart(time, np.zeros_like(enable), iref)


def test_record_too_short_for_a_lower_bound_fails():
    print(f"a record that ends less than {LEAST_HOLD * 1e6:g} us after the edge")
    with pytest.raises(ValueError, match="record ends"):
        restart(*record(settling(1e-6), hold=LEAST_HOLD - 5e-6))


def test_script_prints_both_figures(tmp_path):
    print("the script on a written record")
    time, enable, iref = record(settling(1e-6))
    write_record(tmp_path, time[::4], enable[::4], iref[::4])
    result = run_measure("restart", tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(found["time_us"]) == pytest.approx(math.log(20), abs=0.05)
    assert float(found["iref_ua"]) == pytest.approx(DESIGN_IREF * 1e6, rel=1e-3)


def test_script_fails_on_a_missing_record(tmp_path):
    print("the script with no record")
    result = run_measure("restart", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_garbled_record(tmp_path):
    print("the script on a record with a broken row")
    (tmp_path / "restart.dat").write_text(" time v(en_bias) i(viref)\n 0 0 0\n 1e-6 zero 0\n 2e-6 1.8 -5e-6\n")
    result = run_measure("restart", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
