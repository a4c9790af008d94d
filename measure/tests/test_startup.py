import math

import numpy as np
import pytest

from measure.startup import DESIGN_IREF, LEAST_HOLD, startup_time
from measure.tests.runner import run_measure


STEP = 10e-9
VDD = 1.8


def record(current, ramp=100e-6, hold=50e-6):
    """Supply ramp, hold and a current waveform of time since the ramp end, sourced (negative) as in the bench."""
    time = np.arange(0, ramp + hold + STEP / 2, STEP)
    vdd = np.minimum(time / ramp, 1) * VDD
    after = np.maximum(time - ramp, 0)
    return time, vdd, -current(after)


def settling(tau, final=DESIGN_IREF):
    return lambda after: final * (1 - np.exp(-after / tau))


def bumps(first, second, final=DESIGN_IREF):
    """Inside the band, then out by first from 10 to 12 us and by second from 20 to 22 us."""
    def current(after):
        shape = np.full_like(after, final)
        shape[(after >= 10e-6) & (after < 12e-6)] *= 1 + first
        shape[(after >= 20e-6) & (after < 22e-6)] *= 1 + second
        return shape
    return current


def run_script(folder):
    return run_measure("startup", folder)


def write_record(folder, time, vdd, iref):
    rows = "".join(f" {t:.9e} {v:.9e} {i:.9e}\n" for t, v, i in zip(time, vdd, iref))
    (folder / "startup.dat").write_text(" time v(vdd) i(viref)\n" + rows)


def test_exponential_settling_after_the_ramp():
    print("settling with a 2 us time constant from the ramp end")
    found = startup_time(*record(settling(2e-6)))
    assert found == pytest.approx(2e-6 * math.log(20), abs=0.03e-6)


def test_ramp_end_comes_from_the_data():
    print("settling after a 40 us ramp")
    found = startup_time(*record(settling(1e-6), ramp=40e-6))
    assert found == pytest.approx(1e-6 * math.log(20), abs=0.03e-6)


def test_supply_drop_under_load_does_not_move_the_ramp_end():
    print("settling with the supply wandering 0.5 mV below its ramp end")
    time, vdd, iref = record(settling(2e-6))
    after = time > 100e-6
    vdd[after] -= 0.5e-3 * (1 + np.sin(2 * np.pi * time[after] / 7e-6)) / 2
    found = startup_time(time, vdd, iref)
    assert found == pytest.approx(2e-6 * math.log(20), abs=0.05e-6)


def test_supply_that_never_settles_fails():
    print("a supply still ramping at the end of the record")
    time = np.arange(0, 150e-6, STEP)
    with pytest.raises(ValueError):
        startup_time(time, time / 150e-6 * VDD, np.full_like(time, DESIGN_IREF))


def test_sign_of_the_current_does_not_matter():
    print("the same waveform sunk and sourced")
    time, vdd, iref = record(settling(2e-6))
    assert startup_time(time, vdd, -iref) == pytest.approx(startup_time(time, vdd, iref))


def test_already_inside_at_the_ramp_end_reads_zero():
    print("a current that is settled before the ramp ends")
    assert startup_time(*record(lambda after: np.full_like(after, DESIGN_IREF))) == 0.0


@pytest.mark.parametrize("first, second", [(0.20, -0.10), (-0.10, 0.20)])
def test_last_entry_counts(first, second):
    print(f"leaving the band by {first:+.0%} and then by {second:+.0%}")
    found = startup_time(*record(bumps(first, second)))
    assert found == pytest.approx(22e-6, abs=0.03e-6)


def test_dead_reference_reads_the_time_after_the_ramp(capsys):
    print("a reference that never starts, as with its start-up device on the wrong node")
    found = startup_time(*record(lambda after: np.full_like(after, 2.3e-12)))
    assert found == pytest.approx(50e-6, abs=0.1e-6)
    assert "below half" in capsys.readouterr().err


def test_low_final_value_reads_the_time_after_the_ramp(capsys):
    print("a reference that settles at 40% of its design value")
    found = startup_time(*record(settling(1e-6, final=0.4 * DESIGN_IREF)))
    assert found == pytest.approx(50e-6, abs=0.1e-6)
    assert "lower bound" in capsys.readouterr().err


def test_final_value_just_above_half_is_timed():
    print("a reference that settles at 60% of its design value")
    found = startup_time(*record(settling(2e-6, final=0.6 * DESIGN_IREF)))
    assert found == pytest.approx(2e-6 * math.log(20), abs=0.03e-6)


def test_current_that_never_settles_reads_the_time_after_the_ramp(capsys):
    print("a current that rings 20% about its mean to the end")
    ringing = lambda after: DESIGN_IREF * (1 + 0.2 * np.sign(np.sin(2 * np.pi * after / 1e-6)))
    found = startup_time(*record(ringing, hold=70e-6))
    assert found == pytest.approx(70e-6, abs=0.1e-6)
    assert "never enters" in capsys.readouterr().err


def test_record_too_short_for_a_lower_bound_fails():
    print(f"a dead reference held for less than {LEAST_HOLD * 1e6:g} us after the ramp")
    with pytest.raises(ValueError, match="record ends"):
        startup_time(*record(lambda after: np.zeros_like(after), hold=LEAST_HOLD - 5e-6))


def test_supply_that_never_ramps_fails():
    print("a supply that stays at 0 V")
    time = np.arange(0, 150e-6, STEP)
    with pytest.raises(ValueError, match="final supply"):
        startup_time(time, np.zeros_like(time), np.zeros_like(time))


def test_script_prints_the_figure(tmp_path):
    print("the script on a written record")
    time, vdd, iref = record(settling(2e-6))
    write_record(tmp_path, time[::10], vdd[::10], iref[::10])
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "time_us"
    assert float(value) == pytest.approx(2 * math.log(20), abs=0.2)


def test_script_prints_a_lower_bound_for_a_dead_reference(tmp_path):
    print("the script on a record of a reference that never starts")
    time, vdd, iref = record(lambda after: np.zeros_like(after))
    write_record(tmp_path, time[::10], vdd[::10], iref[::10])
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "time_us"
    assert float(value) == pytest.approx(50, abs=0.2)
    assert "lower bound" in result.stderr


def test_script_fails_on_a_missing_record(tmp_path):
    print("the script with no record")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_garbled_record(tmp_path):
    print("the script on a record with a broken row")
    (tmp_path / "startup.dat").write_text(" time v(vdd) i(viref)\n 0 0 0\n 1e-6 x 0\n 2e-6 1.8 -5e-6\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
