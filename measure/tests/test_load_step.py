import math

import numpy as np
import pytest

from measure.load_step import figures
from measure.tests.runner import run_measure


STEP = 5e-9
RAMP = 10e-9
LENGTH = 110e-6
LEVEL = 0.9
LOAD = 100e-6
STARTS = [30e-6, 50e-6, 70e-6, 90e-6]
LEVELS = [1, 0, -1, 0]
# half of the 10 ns ramp, where the script times each edge
EDGES = [start + RAMP / 2 for start in STARTS]


def load_current(time, starts=STARTS, levels=LEVELS, size=LOAD):
    """Load current stepping to each level in turn with a RAMP edge."""
    current = np.zeros_like(time)
    previous = 0
    for start, level in zip(starts, levels):
        current += (level - previous) * size * np.clip((time - start) / RAMP, 0, 1)
        previous = level
    return current


def record(responses, length=LENGTH, time=None, ramp=0.0):
    """Time, VREF, source and load current, with VREF as LEVEL plus each edge's response(time since the edge)
    from that edge to the next.

    ramp adds a straight droop (V/s) over the whole record.
    """
    if time is None:
        time = np.arange(0, length + STEP / 2, STEP)
    vref = LEVEL + ramp * time
    ends = EDGES[1:] + [np.inf]
    for edge, end, response in zip(EDGES, ends, responses):
        after = time - edge
        held = (after >= 0) & (time < end)
        vref = vref + np.where(held, response(np.maximum(after, 0)), 0.0)
    return time, vref, np.full_like(time, LEVEL), load_current(time)


def decay(size, tau=1e-6, shift=0.0):
    """Jump by size at the edge, decaying with tau to a level shift away from the one before."""
    return lambda after: shift + (size - shift) * np.exp(-after / tau)


def cosine(amplitude, frequency=2e6, start=10e-6):
    """Cosine that starts at its peak at start after the edge, so a whole number of periods fits the window."""
    return lambda after: amplitude * np.cos(2 * math.pi * frequency * (after - start))


def quiet(after):
    return np.zeros_like(after)


def test_first_order_recovery():
    print("four edges that jump by 5 mV and decay with 1 us")
    found = figures(*record([decay(-5e-3), decay(5e-3), decay(5e-3), decay(-5e-3)]))
    assert found["recover_us"] == pytest.approx(math.log(10), rel=1e-3)
    assert found["peak_mv"] == pytest.approx(5.0, rel=1e-3)
    assert found["ripple_mv"] < 1e-3


def test_recovery_is_to_the_settled_level():
    print("a 5 mV jump with 1 us that settles 0.3 mV below the level before it")
    responses = [decay(-5e-3, shift=-0.3e-3), quiet, quiet, quiet]
    found = figures(*record(responses))
    assert found["recover_us"] == pytest.approx(math.log(4.7 / 0.5), rel=1e-3)
    assert found["peak_mv"] == pytest.approx(5.0, rel=1e-3)


def test_no_excursion_gives_zero_recovery():
    print("VREF that stays within 0.2 mV at every edge")
    found = figures(*record([decay(-0.2e-3), decay(0.2e-3), decay(0.2e-3), decay(-0.2e-3)]))
    assert found["recover_us"] == 0
    assert found["peak_mv"] == pytest.approx(0.2, rel=1e-3)


def test_peak_is_the_largest_excursion_from_the_level_before():
    print("a 7 mV peak that rises over 0.5 us and settles back")
    def response(after):
        return -7e-3 * (after / 0.5e-6) * np.exp(1 - after / 0.5e-6)
    found = figures(*record([response, quiet, quiet, quiet]))
    assert found["peak_mv"] == pytest.approx(7.0, rel=1e-3)


def test_sine_gives_its_peak_to_peak():
    print("a 20 uV cosine at 2 MHz after the drawn edge")
    found = figures(*record([cosine(20e-6), quiet, quiet, quiet]))
    assert found["ripple_mv"] == pytest.approx(0.04, rel=1e-3)


def test_ramp_gives_no_ripple():
    print("a hold droop of 2 mV/ms and no response to the load")
    found = figures(*record([quiet] * 4, ramp=-2.0))
    assert found["ripple_mv"] < 1e-9
    assert found["recover_us"] == 0


def test_sine_on_a_ramp_gives_its_peak_to_peak():
    print("the 20 uV cosine on a droop of 2 mV/ms, which adds 16 uV across the window")
    found = figures(*record([quiet, quiet, cosine(20e-6), quiet], ramp=-2.0))
    assert found["ripple_mv"] == pytest.approx(0.04, rel=1e-3)


def test_sustained_oscillation_never_recovers():
    print("1 mV of 7.5 MHz oscillation through the whole drawn level")
    def response(after):
        return 1e-3 * np.sin(2 * math.pi * 7.5e6 * after)
    found = figures(*record([response, quiet, quiet, quiet]))
    assert 19.9 - 0.14 < found["recover_us"] <= 19.9
    # the straight line takes up to 3% of a sine that does not fill the window in whole periods
    assert found["ripple_mv"] == pytest.approx(2.0, rel=0.03)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_four_edges_in_either_order(reverse):
    print(f"unequal peaks, time constants and ripples over the edges, {'reversed' if reverse else 'in order'}")
    peaks = [3e-3, 6e-3, 4e-3, 5e-3]
    taus = [0.5e-6, 0.7e-6, 2e-6, 1.5e-6]
    ripples = [10e-6, 30e-6, 20e-6, 5e-6]
    if reverse:
        peaks, taus, ripples = peaks[::-1], taus[::-1], ripples[::-1]

    def response(peak, tau, amplitude):
        return lambda after: decay(peak, tau)(after) + cosine(amplitude)(after) * (after >= 10e-6)
    found = figures(*record([response(*values) for values in zip(peaks, taus, ripples)]))
    assert found["peak_mv"] == pytest.approx(6.0, rel=1e-3)
    assert found["recover_us"] == pytest.approx(2 * math.log(4e-3 / 0.5e-3), rel=1e-3)
    assert found["ripple_mv"] == pytest.approx(0.06, rel=1e-3)


def test_uneven_time_steps_give_the_same_figures():
    print("the first-order record on a grid that is dense at each edge, as ngspice writes it")
    responses = [decay(-5e-3), decay(5e-3), decay(5e-3, tau=2e-6), decay(-5e-3)]
    even = figures(*record(responses))
    dense = [np.arange(start - 5e-9, start + 2e-6, 1e-9) for start in STARTS]
    time = np.unique(np.concatenate([np.arange(0, LENGTH, 20e-9), [LENGTH], *dense]))
    uneven = figures(*record(responses, time=time))
    for name in ["peak_mv", "recover_us", "ripple_mv"]:
        assert uneven[name] == pytest.approx(even[name], rel=2e-3)


def with_current(current):
    time, vref, source, _ = record([decay(-5e-3)] * 4)
    return time, vref, source, current(time)


def test_returned_first_fails():
    print("a load that is returned first and drawn second")
    with pytest.raises(ValueError, match="edge 1"):
        figures(*with_current(lambda time: load_current(time, levels=[-1, 0, 1, 0])))


def test_swapped_sign_of_one_edge_fails():
    print("a load whose third edge draws instead of returning")
    with pytest.raises(ValueError, match="edge 3"):
        figures(*with_current(lambda time: load_current(time, levels=[1, 0, 1, 0])))


def test_missing_edge_fails():
    print("a load that is never released after it is returned")
    with pytest.raises(ValueError, match="3 edges"):
        figures(*with_current(lambda time: load_current(time, starts=STARTS[:3], levels=LEVELS[:3])))


def test_direct_step_from_drawn_to_returned_fails():
    print("a load that goes from drawn to returned in one edge")
    with pytest.raises(ValueError, match="drawn off edge"):
        figures(*with_current(lambda time: load_current(time, starts=[30e-6, 50e-6, 90e-6], levels=[1, -1, 0])))


def test_no_load_current_fails():
    print("a load current that stays at zero")
    with pytest.raises(ValueError, match="no step"):
        figures(*with_current(np.zeros_like))


def test_short_hold_fails():
    print("a returned level held 12 us")
    current = lambda time: load_current(time, starts=[30e-6, 50e-6, 70e-6, 82e-6])
    with pytest.raises(ValueError, match="returned edge"):
        figures(*with_current(current))


def test_record_cut_short_fails():
    print("a record that ends 15 us after the last edge")
    with pytest.raises(ValueError, match="end of the record"):
        figures(*record([decay(-5e-3)] * 4, length=105e-6))


def test_first_edge_at_the_start_fails():
    print("a record that starts 0.3 us before the first edge")
    time, vref, source, current = record([decay(-5e-3)] * 4)
    kept = time >= STARTS[0] - 0.3e-6
    with pytest.raises(ValueError, match="before it"):
        figures(time[kept], vref[kept], source[kept], current[kept])


@pytest.mark.parametrize("level", [0.2, 1.6])
def test_railed_buffer_fails(level):
    print(f"VREF held at {level} V")
    time, vref, source, current = record([quiet] * 4)
    with pytest.raises(ValueError, match="not balanced"):
        figures(time, np.full_like(vref, level), source, current)


def run_script(folder):
    return run_measure("load_step", folder)


def write_record(folder, time, vref, source, current):
    rows = "".join(f" {t:.9e} {v:.12e} {s:.12e} {i:.12e}\n" for t, v, s, i in zip(time, vref, source, current))
    (folder / "load_step.dat").write_text(" time v(vref) v(refsrc) @iload[current]\n" + rows)


def test_script_prints_the_three_figures(tmp_path):
    print("the script on a written record of four first-order edges")
    write_record(tmp_path, *record([decay(-5e-3), decay(5e-3), decay(5e-3), decay(-5e-3)]))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert list(found) == ["peak_mv", "recover_us", "ripple_mv"]
    assert float(found["recover_us"]) == pytest.approx(math.log(10), rel=1e-3)
    assert float(found["peak_mv"]) == pytest.approx(5.0, rel=1e-3)


def test_script_fails_on_a_missing_record(tmp_path):
    print("the script with no record")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_garbled_record(tmp_path):
    print("the script on a record with a broken row")
    write_record(tmp_path, *record([decay(-5e-3)] * 4))
    with open(tmp_path / "load_step.dat", "a") as stream:
        stream.write(" 1.2e-4 0.9 0.9 amps\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_missing_column(tmp_path):
    print("the script on a record without the load current")
    time, vref, source, _ = record([decay(-5e-3)] * 4)
    rows = "".join(f" {t:.9e} {v:.12e} {s:.12e}\n" for t, v, s in zip(time, vref, source))
    (tmp_path / "load_step.dat").write_text(" time v(vref) v(refsrc)\n" + rows)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_missing_edge(tmp_path):
    print("the script on a record whose load is never returned")
    time, vref, source, _ = record([decay(-5e-3)] * 4)
    write_record(tmp_path, time, vref, source, load_current(time, starts=STARTS[:2], levels=LEVELS[:2]))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
