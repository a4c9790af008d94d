import math

import numpy as np
import pytest

from measure.wake import COLUMNS, figures
from measure.tests.runner import run_measure


VDD = 1.8
EDGE = 2e-9
RELEASE = 1e-6
REFRESH = 30e-6
NEXT_REFRESH = 130e-6
SOURCE = 0.9
TAU = 1e-6


def pulse(time, start, stop):
    """0 to VDD between start and stop, with linear edges of EDGE."""
    rise = np.clip((time - start) / EDGE, 0, 1)
    fall = np.clip((time - stop) / EDGE, 0, 1)
    return VDD * (rise - fall)


def grid(end, edges):
    """Uneven steps: 1 ns around every edge, 20 ns during the wake, 0.5 us elsewhere."""
    pieces = [np.arange(0, end, 0.5e-6), np.arange(RELEASE, 20e-6, 20e-9), [end]]
    for edge in edges:
        pieces.append(np.arange(edge - 50e-9, edge + 50e-9, 1e-9))
    time = np.unique(np.round(np.concatenate(pieces) * 1e12) / 1e12)
    return time[(time >= 0) & (time <= end)]


def record(final=SOURCE, settle=None, steps=(), smp_in_run=True, current=None, end=NEXT_REFRESH + 1e-6,
           next_refresh=NEXT_REFRESH, release=RELEASE, fine=None, smp_stop=REFRESH + 2e-6):
    """A wake record: VREF starts 100 mV low at the release, settles with TAU and takes the given steps.

    steps holds (start, stop, size) rectangles added to VREF, settle replaces the default VREF waveform,
    and fine adds a (start, stop) span sampled every 10 ns.
    """
    edges = [release, 5e-6, 12e-6, REFRESH, REFRESH + 0.2e-6, REFRESH + 2e-6, next_refresh, next_refresh + 2e-6]
    edges += [edge for start, stop, _ in steps for edge in (start, stop)]
    time = grid(end, edges)
    if fine is not None:
        time = np.unique(np.round(np.concatenate((time, np.arange(*fine, 10e-9))) * 1e12) / 1e12)
    pd = VDD - pulse(time, release, 1.0)
    sclk = pulse(time, REFRESH, REFRESH + 2e-6) + pulse(time, next_refresh, next_refresh + 2e-6)
    smp = pulse(time, 5e-6, 12e-6)
    if smp_in_run:
        smp = smp + pulse(time, REFRESH + 0.2e-6, smp_stop)
    if settle is None:
        vref = final - 0.1 * np.exp(-np.maximum(time - release, 0) / TAU)
    else:
        vref = settle(time)
    for start, stop, size in steps:
        vref = vref + size * ((time >= start) & (time < stop))
    refsrc = np.full_like(time, SOURCE)
    idd = -100e-6 * np.ones_like(time) if current is None else current(time)
    return time, pd, sclk, smp, vref, refsrc, idd


def expected_settle(shift=0.0):
    """Release to where VREF, 0.1 exp(-t / TAU) below its final level, enters the band about that level + shift."""
    return TAU * math.log(0.1 / (0.5e-3 - shift))


def write_record(folder, columns, header=COLUMNS):
    rows = "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in zip(*columns))
    (folder / "wake.dat").write_text(" " + " ".join(header) + "\n" + rows)


def run_script(folder):
    return run_measure("wake", folder)


def test_exponential_settle_crossing():
    print("VREF settling from 100 mV low with a 1 us time constant")
    found = figures(*record())
    assert found["settle_us"] == pytest.approx(expected_settle() * 1e6, abs=0.005)
    assert found["vref_error_mv"] == pytest.approx(0, abs=1e-6)


def test_settle_counts_from_the_release():
    print("the same settling released at 3 us")
    found = figures(*record(release=3e-6))
    assert found["settle_us"] == pytest.approx(expected_settle() * 1e6, abs=0.005)


def test_inside_from_the_release_reads_zero():
    print("VREF already at its final value at the release")
    found = figures(*record(settle=lambda time: np.full_like(time, SOURCE)))
    assert found["settle_us"] == 0.0


@pytest.mark.parametrize("first, second", [(0.8e-3, -0.6e-3), (-0.6e-3, 0.8e-3)])
def test_last_exit_before_the_refresh_counts(first, second):
    print(f"excursions of {first * 1e3:+.1f} mV at 10 us and {second * 1e3:+.1f} mV at 18 us")
    found = figures(*record(steps=[(10e-6, 11e-6, first), (18e-6, 19e-6, second)]))
    assert found["settle_us"] == pytest.approx((19e-6 - RELEASE) * 1e6, abs=0.005)


def test_refresh_step_does_not_extend_the_settle_time():
    print("a 1 mV step at the refresh after a settled wake-up")
    found = figures(*record(steps=[(REFRESH + 0.2e-6, REFRESH + 2e-6, 1e-3)]))
    shift = 1e-3 * 1.8e-6 / (NEXT_REFRESH - REFRESH)
    assert found["settle_us"] == pytest.approx(expected_settle(shift) * 1e6, abs=0.005)


@pytest.mark.parametrize("first, second", [(0.3e-3, -0.4e-3), (-0.4e-3, 0.3e-3)])
def test_refresh_step_is_the_largest_excursion(first, second):
    print(f"refresh excursions of {first * 1e3:+.1f} and {second * 1e3:+.1f} mV")
    found = figures(*record(steps=[(REFRESH + 0.2e-6, REFRESH + 1.2e-6, first),
                                   (REFRESH + 1.2e-6, REFRESH + 2.2e-6, second)]))
    shift = (first + second) * 1e-6 / (NEXT_REFRESH - REFRESH)
    assert found["refresh_step_mv"] == pytest.approx(max(abs(first - shift), abs(second - shift)) * 1e3, rel=1e-3)


@pytest.mark.parametrize("offset", [1.2e-3, -1.2e-3])
def test_error_is_a_magnitude(offset):
    print(f"VREF settling {offset * 1e3:+.1f} mV from the source")
    found = figures(*record(final=SOURCE + offset))
    assert found["vref_error_mv"] == pytest.approx(1.2, rel=1e-4)


def test_final_value_is_time_weighted():
    print("a 2 mV error over the finely sampled half of the period only")
    half = (REFRESH + 0.2e-6, REFRESH + 50.2e-6)
    found = figures(*record(steps=[(*half, 2e-3)], fine=half))
    assert found["vref_error_mv"] == pytest.approx(1.0, rel=1e-3)


def test_active_current_is_a_time_weighted_mean():
    print("300 uA over the finely sampled half of the period, 500 uA over the rest, 50 uA before it")
    def current(time):
        value = np.where(time < REFRESH + 50e-6, -300e-6, -500e-6)
        return np.where(time < REFRESH, -50e-6, value)
    found = figures(*record(current=current, fine=(REFRESH, REFRESH + 50e-6)))
    assert found["idd_active_ua"] == pytest.approx(400, rel=1e-3)


def test_refresh_pulse_follows_smp():
    print("SMP high for the last 1.8 us of the 2 us SCLK pulse")
    found = figures(*record())
    assert found["refresh_pulse_us"] == pytest.approx(1.8, abs=0.005)


def test_refresh_pulse_ends_with_sclk():
    print("SMP that stays high 1 us past the SCLK pulse")
    found = figures(*record(smp_stop=REFRESH + 3e-6))
    assert found["refresh_pulse_us"] == pytest.approx(1.8, abs=0.005)


def test_refresh_pulse_reads_zero_when_smp_ignores_sclk():
    print("SMP that stays low in the run step")
    found = figures(*record(smp_in_run=False))
    assert found["refresh_pulse_us"] == 0.0


def test_period_may_end_with_the_data():
    print("a record that stops at the next refresh edge")
    found = figures(*record(end=NEXT_REFRESH))
    assert found["settle_us"] == pytest.approx(expected_settle() * 1e6, abs=0.005)


def test_missing_release_fails():
    print("PD held high for the whole record")
    time, pd, sclk, smp, vref, refsrc, idd = record()
    with pytest.raises(ValueError, match="release"):
        figures(time, np.full_like(time, VDD), sclk, smp, vref, refsrc, idd)


def test_missing_refresh_fails():
    print("SCLK that never rises after 25 us")
    time, pd, sclk, smp, vref, refsrc, idd = record()
    with pytest.raises(ValueError, match="SCLK rising edge"):
        figures(time, pd, pulse(time, 10e-6, 12e-6), smp, vref, refsrc, idd)


def test_short_period_fails():
    print("the next refresh 80 us after the first")
    with pytest.raises(ValueError, match="shorter"):
        figures(*record(next_refresh=REFRESH + 80e-6))


def test_missing_wake_sample_fails():
    print("SMP low for the whole record")
    time, pd, sclk, smp, vref, refsrc, idd = record()
    with pytest.raises(ValueError, match="SMP"):
        figures(time, pd, sclk, np.zeros_like(time), vref, refsrc, idd)


def test_script_prints_every_figure(tmp_path):
    print("the script on a written record")
    write_record(tmp_path, record())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert sorted(found) == sorted(["settle_us", "vref_error_mv", "refresh_step_mv", "refresh_pulse_us",
                                    "idd_active_ua"])
    assert float(found["settle_us"]) == pytest.approx(expected_settle() * 1e6, abs=0.005)
    assert float(found["idd_active_ua"]) == pytest.approx(100, rel=1e-6)


def test_script_fails_without_a_release(tmp_path):
    print("the script on a record with PD held high")
    columns = list(record())
    columns[1] = np.full_like(columns[0], VDD)
    write_record(tmp_path, columns)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_without_a_refresh(tmp_path):
    print("the script on a record that ends before the first refresh")
    write_record(tmp_path, record(end=25e-6))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_missing_file(tmp_path):
    print("the script with no record")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_missing_column(tmp_path):
    print("the script on a record without i(vdd)")
    write_record(tmp_path, record()[:-1], header=COLUMNS[:-1])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_garbled_row(tmp_path):
    print("the script on a record with a broken row")
    write_record(tmp_path, record())
    path = tmp_path / "wake.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
