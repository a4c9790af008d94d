import math

import numpy as np
import pytest

from measure.step import figures
from measure.tests.runner import run_measure


STEP = 5e-9
EDGE = 1e-6
RISE = 10e-9
LENGTH = 18e-6
LEVEL = 0.9


def record(response, size=1e-3, length=LENGTH, time=None):
    """Source stepping by size at EDGE with a RISE ramp, and VREF as LEVEL plus response(time since the step)."""
    if time is None:
        time = np.arange(0, length + STEP / 2, STEP)
    source = LEVEL + size * np.clip((time - EDGE) / RISE, 0, 1)
    after = np.maximum(time - EDGE, 0)
    return time, LEVEL + response(after, size), source


def first_order(tau=0.5e-6):
    return lambda after, size: size * (1 - np.exp(-after / tau))


def second_order(damping, natural=2 * math.pi * 1e6):
    """Unit-step response of an underdamped two-pole system, scaled by the step."""
    def response(after, size):
        ringing = natural * math.sqrt(1 - damping ** 2)
        decay = damping * natural
        return size * (1 - np.exp(-decay * after) * (np.cos(ringing * after) + decay / ringing * np.sin(ringing * after)))
    return response


def overshoot_of(damping):
    return math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def with_sine(response, amplitude, frequency=3.4e6):
    return lambda after, size: response(after, size) + amplitude * np.sin(2 * math.pi * frequency * after)


def test_first_order_step_has_no_ripple_or_overshoot():
    print("a first-order step of 1 mV with 0.5 us time constant")
    found = figures(*record(first_order()))
    assert found["ripple_mv"] < 1e-6
    assert found["overshoot_mv"] < 1e-6


@pytest.mark.parametrize("size", [1e-3, -1e-3, 2e-3, -2e-3])
def test_damped_sine_overshoot(size):
    print(f"a two-pole step of {size * 1e3:+g} mV with damping 0.3")
    found = figures(*record(second_order(0.3), size=size))
    assert found["overshoot_mv"] == pytest.approx(abs(size) * 1e3 * overshoot_of(0.3), rel=0.01)
    assert found["ripple_mv"] < 1e-6


@pytest.mark.parametrize("size", [1e-3, -1e-3])
def test_sustained_oscillation_reads_as_ripple(size):
    print(f"a step of {size * 1e3:+g} mV with 1 mV of 3.4 MHz oscillation on top")
    found = figures(*record(with_sine(first_order(), 1e-3), size=size))
    assert found["ripple_mv"] == pytest.approx(2.0, rel=0.01)
    assert found["overshoot_mv"] == pytest.approx(1.0, rel=0.02)


def test_small_oscillation_is_not_lost():
    print("a 20 uV oscillation at 7.3 MHz after a damped step")
    found = figures(*record(with_sine(second_order(0.5), 20e-6, frequency=7.3e6)))
    assert found["ripple_mv"] == pytest.approx(0.04, rel=0.03)


def bumps(first, second):
    """First-order step with a bump of first at 3 us and one of second at 5 us after the step."""
    def response(after, size):
        shape = first_order(0.2e-6)(after, size)
        shape += first * size * np.exp(-((after - 3e-6) / 0.2e-6) ** 2)
        shape += second * size * np.exp(-((after - 5e-6) / 0.2e-6) ** 2)
        return shape
    return response


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_largest_overshoot_in_either_order(first, second):
    print(f"overshoots of {first:.0%} and {second:.0%}, in that order")
    assert figures(*record(bumps(first, second)))["overshoot_mv"] == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("growing", [True, False])
def test_ripple_is_the_whole_late_swing(growing):
    print(f"a {'growing' if growing else 'decaying'} oscillation in the late window")
    def response(after, size):
        envelope = np.clip((after - 11e-6) / 6e-6, 0, 1)
        if not growing:
            envelope = 1 - envelope
        return size + 0.5e-3 * envelope * np.sin(2 * math.pi * 3.4e6 * after)
    found = figures(*record(response))
    assert found["ripple_mv"] == pytest.approx(1.0, rel=0.05)


def test_uneven_time_steps_give_the_same_figures():
    print("the damped step on a grid that is dense at the edge, as ngspice writes it")
    even = figures(*record(second_order(0.3)))
    time = np.unique(np.concatenate((np.arange(0, LENGTH, 20e-9), np.arange(EDGE - 5e-9, EDGE + 3e-6, 1e-9), [LENGTH])))
    uneven = figures(*record(second_order(0.3), time=time))
    assert uneven["overshoot_mv"] == pytest.approx(even["overshoot_mv"], rel=0.01)
    assert uneven["ripple_mv"] < 1e-6


def test_source_without_a_step_fails():
    print("a source that stays at 0.9 V")
    time, vref, source = record(first_order())
    with pytest.raises(ValueError, match="no step"):
        figures(time, vref, np.full_like(source, LEVEL))


def test_source_with_two_steps_fails():
    print("a source that steps up and back down and up again")
    time, vref, source = record(first_order())
    source = np.where((time > 6e-6) & (time < 8e-6), LEVEL, source)
    with pytest.raises(ValueError, match="2 times|3 times"):
        figures(time, vref, source)


def test_record_too_short_fails():
    print("a record that ends 10 us after the step")
    with pytest.raises(ValueError, match="record ends"):
        figures(*record(first_order(), length=11e-6))


def test_step_at_the_start_fails():
    print("a record that starts 0.2 us before the step")
    time, vref, source = record(first_order())
    kept = time >= EDGE - 0.2e-6
    with pytest.raises(ValueError, match="before it"):
        figures(time[kept], vref[kept], source[kept])


@pytest.mark.parametrize("level", [0.2, 1.6])
def test_railed_buffer_fails(level):
    print(f"VREF held at {level} V")
    time, vref, source = record(first_order())
    with pytest.raises(ValueError, match="not balanced"):
        figures(time, np.full_like(vref, level), source)


def run_script(folder):
    return run_measure("step", folder)


def write_record(folder, time, vref, source):
    rows = "".join(f" {t:.9e} {v:.12e} {s:.12e}\n" for t, v, s in zip(time, vref, source))
    (folder / "step.dat").write_text(" time v(out) v(refsrc)\n" + rows)


def test_script_prints_both_figures(tmp_path):
    print("the script on a written record of a damped step")
    write_record(tmp_path, *record(second_order(0.3)))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert list(found) == ["ripple_mv", "overshoot_mv"]
    assert float(found["overshoot_mv"]) == pytest.approx(overshoot_of(0.3), rel=0.01)


def test_script_fails_on_a_missing_record(tmp_path):
    print("the script with no record")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_garbled_record(tmp_path):
    print("the script on a record with a broken row")
    time, vref, source = record(first_order())
    write_record(tmp_path, time, vref, source)
    with open(tmp_path / "step.dat", "a") as stream:
        stream.write(" 1.9e-5 0.901 volts\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_missing_column(tmp_path):
    print("the script on a record without the source")
    time, vref, _ = record(first_order())
    rows = "".join(f" {t:.9e} {v:.12e}\n" for t, v in zip(time, vref))
    (tmp_path / "step.dat").write_text(" time v(out)\n" + rows)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_railed_record(tmp_path):
    print("the script on a record with VREF at the rail")
    time, vref, source = record(first_order())
    write_record(tmp_path, time, np.full_like(vref, 1.7), source)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
