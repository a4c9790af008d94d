import numpy as np
import pytest

from measure.common import last_entry, read_wrdata


def write(folder, text):
    path = folder / "run.dat"
    path.write_text(text)
    return str(path)


def check_fails(path, columns, words):
    with pytest.raises(SystemExit) as caught:
        read_wrdata(path, columns)
    assert caught.value.code not in (None, 0)
    assert words in str(caught.value.code)


def test_reads_columns_by_name(tmp_path):
    print("reading a three-column file")
    path = write(tmp_path, " time v(vdd) i(viref)\n 0 0 -1e-6\n 1e-6 1.8 -5e-6\n 2e-6 1.8 -4e-6\n")
    data = read_wrdata(path, ["i(viref)", "time"])
    assert sorted(data) == ["i(viref)", "time"]
    assert list(data["time"]) == [0, 1e-6, 2e-6]
    assert list(data["i(viref)"]) == [-1e-6, -5e-6, -4e-6]


def test_missing_file_fails(tmp_path):
    print("reading a file that is not there")
    check_fails(str(tmp_path / "absent.dat"), ["time"], "not found")


def test_missing_column_fails(tmp_path):
    print("asking for a column that the header lacks")
    path = write(tmp_path, "time v(vdd)\n0 0\n1 1\n")
    check_fails(path, ["time", "i(viref)"], "i(viref)")


def test_non_numeric_row_fails(tmp_path):
    print("reading a row with text in it")
    path = write(tmp_path, "time v(vdd)\n0 0\n1 one\n2 1\n")
    check_fails(path, ["time", "v(vdd)"], "line 3")


def test_ragged_row_fails(tmp_path):
    print("reading a row with a field missing")
    path = write(tmp_path, "time v(vdd)\n0 0\n1\n2 1\n")
    check_fails(path, ["time", "v(vdd)"], "line 3")


def test_single_row_fails(tmp_path):
    print("reading a file with one data row")
    path = write(tmp_path, "time v(vdd)\n0 0\n")
    check_fails(path, ["time"], "at least 2")


def test_header_only_fails(tmp_path):
    print("reading a file with a header and no rows")
    path = write(tmp_path, "time v(vdd)\n")
    check_fails(path, ["time"], "at least 2")


@pytest.mark.parametrize("scale", ["0 2 1", "0 1 1"])
def test_scale_that_does_not_rise_fails(tmp_path, scale):
    print(f"reading a scale of {scale}")
    rows = "".join(f"{value} 0\n" for value in scale.split())
    path = write(tmp_path, "time v(vdd)\n" + rows)
    check_fails(path, ["time"], "does not rise")


def test_not_finite_value_fails(tmp_path):
    print("reading a value that is nan")
    path = write(tmp_path, "time v(vdd)\n0 0\n1 nan\n")
    check_fails(path, ["time", "v(vdd)"], "not finite")


def exponential(tau, start=1e-6, step=1e-9, stop=20e-6, sign=1):
    time = np.arange(0, stop, step)
    values = 1.0 + sign * np.where(time > start, np.exp(-(time - start) / tau), 1.0)
    return time, values


@pytest.mark.parametrize("sign", [1, -1])
def test_last_entry_of_an_exponential(sign):
    print(f"an exponential from {'above' if sign > 0 else 'below'} its final value")
    time, values = exponential(1e-6, sign=sign)
    found = last_entry(time, values, 1e-6, 1.0, 0.01)
    assert found == pytest.approx(1e-6 * np.log(100), rel=1e-3)


def test_last_entry_takes_the_later_of_two_excursions():
    print("two excursions, the larger first, then the smaller")
    time = np.arange(0, 10e-6, 1e-9)
    values = np.zeros_like(time)
    values[(time > 2e-6) & (time < 3e-6)] = 0.5
    values[(time > 6e-6) & (time < 7e-6)] = -0.2
    assert last_entry(time, values, 1e-6, 0.0, 0.1) == pytest.approx(6e-6, abs=2e-9)


def test_last_entry_is_zero_inside_and_none_outside_at_the_end():
    print("a flat record inside the band, and one that leaves it for good")
    time = np.arange(0, 10e-6, 1e-9)
    assert last_entry(time, np.zeros_like(time), 1e-6, 0.0, 0.1) == 0.0
    assert last_entry(time, np.where(time > 5e-6, 1.0, 0.0), 1e-6, 0.0, 0.1) is None


def test_last_entry_ignores_what_came_before_the_start():
    print("an excursion before the start")
    time = np.arange(0, 10e-6, 1e-9)
    values = np.where(time < 2e-6, 1.0, 0.0)
    assert last_entry(time, values, 3e-6, 0.0, 0.1) == 0.0
