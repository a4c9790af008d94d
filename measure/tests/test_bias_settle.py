import numpy as np
import pytest

from measure.bias_settle import BAND, LINES, settling
from measure.tests.runner import run_measure

STEP = 2e-9
VDD = 1.8
EDGE = 4e-6
PERIOD = 250e-9


def record(taus, kicks, stop=14e-6, period=PERIOD):
    """EN_OTA rising at 4 us, a wake clock of the given period starting at 0.1 us, and four lines
    at 0.5 to 0.8 V kicked at the edge and settling with the given time constants."""
    time = np.arange(0, stop, STEP)
    enable = np.where(time > EDGE, VDD, 0.0)
    phase = ((time - 0.1e-6) % period) / period
    wclk = np.where((time > 0.1e-6) & (phase < 0.5), VDD, 0.0)
    after = np.maximum(time - EDGE, 0)
    lines = {}
    for index, (name, tau, kick) in enumerate(zip(LINES, taus, kicks)):
        lines[name] = 0.5 + 0.1 * index + np.where(time > EDGE, kick * np.exp(-after / tau), 0.0)
    return time, enable, wclk, lines


def expected(tau, kick):
    return tau * np.log(abs(kick) / BAND)


def test_slowest_line_sets_the_time():
    print("four lines kicked by 100 mV, time constants 0.2 to 0.5 us")
    taus = [0.2e-6, 0.3e-6, 0.5e-6, 0.4e-6]
    worst, cycles, kick = settling(*record(taus, [0.1] * 4))
    assert worst == pytest.approx(expected(0.5e-6, 0.1), abs=5e-9)
    assert kick == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)])
def test_kick_of_either_sign(order):
    print(f"lines kicked by {order[0] * 50:+d} and {order[1] * 200:+d} mV")
    taus = [0.2e-6, 0.2e-6, 0.4e-6, 0.2e-6]
    kicks = [order[0] * 0.05, 0.01, order[1] * 0.2, 0.01]
    worst, _, kick = settling(*record(taus, kicks))
    assert worst == pytest.approx(expected(0.4e-6, 0.2), abs=5e-9)
    assert kick == pytest.approx(0.2, rel=1e-3)


def test_cycles_follow_the_clock():
    print("the same settling counted with a 250 ns and a 500 ns clock")
    taus, kicks = [0.5e-6] * 4, [0.1] * 4
    worst, fast, _ = settling(*record(taus, kicks, period=250e-9))
    _, slow, _ = settling(*record(taus, kicks, period=500e-9))
    assert fast == pytest.approx(worst / 250e-9, abs=0.05)
    assert slow == pytest.approx(worst / 500e-9, abs=0.05)


def test_line_that_never_settles_fails():
    print("a line ringing 5 mV to the end")
    time, enable, wclk, lines = record([0.2e-6] * 4, [0.1] * 4)
    lines["v(vb2)"] = lines["v(vb2)"] + 5e-3 * np.sign(np.sin(2 * np.pi * time / 1e-6))
    with pytest.raises(ValueError, match="v\\(vb2\\)"):
        settling(time, enable, wclk, lines)


def test_stopped_clock_fails():
    print("a wake clock that stops before the lines settle")
    time, enable, wclk, lines = record([0.5e-6] * 4, [0.1] * 4)
    wclk[time > 5e-6] = 0.0
    with pytest.raises(ValueError, match="wake clock"):
        settling(time, enable, wclk, lines)


def test_clock_that_starts_after_the_edge_fails():
    print("a wake clock that starts only after EN_OTA rises")
    time, enable, wclk, lines = record([0.5e-6] * 4, [0.1] * 4)
    wclk[time < 4.5e-6] = 0.0
    with pytest.raises(ValueError, match="before EN_OTA"):
        settling(time, enable, wclk, lines)


def test_enable_high_from_the_start_fails():
    print("EN_OTA high from the start")
    time, enable, wclk, lines = record([0.5e-6] * 4, [0.1] * 4)
    with pytest.raises(ValueError, match="high from the start"):
        settling(time, np.full_like(enable, VDD), wclk, lines)


def write_record(folder, time, enable, wclk, lines):
    columns = [time, enable, wclk] + [lines[name] for name in LINES]
    rows = "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in zip(*columns))
    (folder / "bias_settle.dat").write_text(" time v(en_ota) v(wclk) " + " ".join(LINES) + "\n" + rows)


def test_script_prints_the_figures(tmp_path):
    print("the script on a written record")
    time, enable, wclk, lines = record([0.5e-6] * 4, [0.1] * 4)
    write_record(tmp_path, time[::5], enable[::5], wclk[::5], {name: values[::5] for name, values in lines.items()})
    result = run_measure("bias_settle", tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(found["settle_us"]) == pytest.approx(expected(0.5e-6, 0.1) * 1e6, abs=0.02)
    assert float(found["settle_cycles"]) == pytest.approx(expected(0.5e-6, 0.1) / PERIOD, abs=0.1)
    assert float(found["kick_mv"]) == pytest.approx(100, rel=1e-2)


def test_script_fails_on_a_missing_column(tmp_path):
    print("the script on a record without the wake clock")
    (tmp_path / "bias_settle.dat").write_text(" time v(en_ota) v(vb1)\n 0 0 0.5\n 1e-6 1.8 0.5\n")
    result = run_measure("bias_settle", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_missing_record(tmp_path):
    print("the script with no record")
    result = run_measure("bias_settle", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
