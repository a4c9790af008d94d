import pytest

from measure.common import read_wrdata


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
