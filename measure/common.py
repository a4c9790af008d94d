"""Reading ngspice wrdata files."""

import os
import sys

import numpy as np


def read_wrdata(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as numpy arrays by name.

    The first column is the scale (time or frequency) and must rise from row to row.
    Every failure raises SystemExit with a message, so a script exits non-zero.
    """
    name = os.path.basename(path)
    if not os.path.isfile(path):
        raise SystemExit(f"{name}: file not found at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SystemExit(f"{name}: file is empty")

    # header of vector names
    header = lines[0]
    missing = [column for column in columns if column not in header]
    if missing:
        raise SystemExit(f"{name}: no column {', '.join(missing)} (header has {' '.join(header)})")

    # rows of numbers
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SystemExit(f"{name}: line {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SystemExit(f"{name}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise SystemExit(f"{name}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SystemExit(f"{name}: a value is not finite")

    # rising scale
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SystemExit(f"{name}: the {header[0]} column does not rise from row to row")

    return {column: table[:, header.index(column)] for column in columns}


def print_figures(bench, columns, figures):
    """Read $SIGNOFF_DIR/BENCH.dat, pass its columns to figures and print each as 'name = value'.

    figures raises ValueError where an event is missing; then nothing is printed and the script exits non-zero.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{bench}: SIGNOFF_DIR is not set")
    path = os.path.join(folder, f"{bench}.dat")
    print(f"{bench}: reading {path}", file=sys.stderr)
    data = read_wrdata(path, columns)
    try:
        found = figures(*(data[column] for column in columns))
    except ValueError as error:
        sys.exit(f"{bench}: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def last_entry(time, values, start, final, band):
    """Seconds from start to where values last enters final +- band, interpolated on the edge crossed.

    0 where values stays inside the band from start on, None where it is still outside at the end.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    after = time >= start
    t, v = time[after], values[after]
    if t.size == 0 or t[0] > start:
        t = np.insert(t, 0, start)
        v = np.insert(v, 0, np.interp(start, time, values))
    outside = np.flatnonzero(np.abs(v - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        return None

    # interpolate on the edge that was crossed
    edge = final + band if v[last] > final else final - band
    share = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + share * (t[last + 1] - t[last]) - start)
