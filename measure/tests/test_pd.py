import numpy as np
import pytest

from measure.pd import COLUMNS, figures
from measure.tests.runner import run_measure


VREF = 0.9


def grid(end=50e-6):
    """Uneven steps: 1 ns over the entry transient and around 20 to 25 us, 0.5 us elsewhere."""
    pieces = [np.arange(0, end, 0.5e-6), np.arange(0, 2e-6, 1e-9), np.arange(19.9e-6, 25.1e-6, 1e-9), [end]]
    time = np.unique(np.round(np.concatenate(pieces) * 1e12) / 1e12)
    return time[time <= end]


def record(slope=-1.5, current=None, end=50e-6):
    """Power-down record: an entry transient before 10 us, then VREF moving at slope mV/ms (V/s)."""
    time = grid(end)
    vref = VREF + slope * time + 5e-3 * np.exp(-time / 0.5e-6)
    idd = np.where(time < 10e-6, -50e-6, -0.2e-6) if current is None else current(time)
    return time, vref, idd


def write_record(folder, columns, header=COLUMNS):
    rows = "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in zip(*columns))
    (folder / "pd.dat").write_text(" " + " ".join(header) + "\n" + rows)


def run_script(folder):
    return run_measure("pd", folder)


@pytest.mark.parametrize("slope", [-1.5, 0.7])
def test_known_slope(slope):
    print(f"VREF moving at {slope:+.1f} mV/ms after the entry transient")
    found = figures(*record(slope=slope))
    assert found["droop_mv_per_ms"] == pytest.approx(abs(slope), rel=1e-3)


def test_slope_is_time_weighted():
    print("a 1 mV/ms droop to 22.5 us and a flat VREF after it, sampled finely from 20 to 25 us")
    time = grid()
    vref = VREF - 1e-3 * np.minimum(time, 22.5e-6) / 1e-3
    found = figures(time, vref, np.full_like(time, -0.2e-6))
    # continuous least squares of the same ramp-then-flat shape on a uniform grid
    uniform = np.linspace(10e-6, 50e-6, 40001)
    expected = np.polyfit(uniform, VREF - 1e-3 * np.minimum(uniform, 22.5e-6) / 1e-3, 1)[0]
    assert found["droop_mv_per_ms"] == pytest.approx(abs(expected), rel=2e-3)


def test_known_current():
    print("0.2 uA after a 50 uA entry transient")
    found = figures(*record())
    assert found["idd_ua"] == pytest.approx(0.2, rel=1e-3)


def test_current_is_a_time_weighted_mean():
    print("1 uA over the finely sampled 20 to 25 us and 0.2 uA elsewhere in the window")
    current = lambda time: np.where((time >= 20e-6) & (time < 25e-6), -1e-6, -0.2e-6)
    found = figures(*record(current=current))
    assert found["idd_ua"] == pytest.approx(0.2 + 0.8 * 5 / 40, rel=2e-3)


def test_short_record_fails():
    print("a record that stops at 40 us")
    with pytest.raises(ValueError, match="do not cover"):
        figures(*record(end=40e-6))


def test_late_start_fails():
    print("a record that starts at 12 us")
    time, vref, idd = record()
    keep = time >= 12e-6
    with pytest.raises(ValueError, match="do not cover"):
        figures(time[keep], vref[keep], idd[keep])


def test_script_prints_both_figures(tmp_path):
    print("the script on a written record")
    write_record(tmp_path, record())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert sorted(found) == ["droop_mv_per_ms", "idd_ua"]
    assert float(found["idd_ua"]) == pytest.approx(0.2, rel=1e-3)
    assert float(found["droop_mv_per_ms"]) == pytest.approx(1.5, rel=1e-3)


def test_script_fails_on_a_short_record(tmp_path):
    print("the script on a record that stops at 40 us")
    write_record(tmp_path, record(end=40e-6))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_missing_file(tmp_path):
    print("the script with no record")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_missing_column(tmp_path):
    print("the script on a record without v(vref)")
    time, _, idd = record()
    write_record(tmp_path, (time, idd), header=["time", "i(vdd)"])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_garbled_row(tmp_path):
    print("the script on a record with a broken row")
    write_record(tmp_path, record())
    path = tmp_path / "pd.dat"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
