"""Run folders that signoff sim leaves, and the figures that their logs print."""

import collections
import math
import os
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE value such as 4.7n, 1u or 5m as a float; raises ValueError on anything else."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


Run = collections.namedtuple("Run", "corner parameters folder")


def run_folders(spec_folder, bench):
    """A Run (corner, {parameter: value}, folder) for each run of a bench under a spec folder.

    Folder names are the corner and then parameter and value pairs joined by underscores, as in
    tt_cload_4.7n_esr_5m; a mismatch run ends in _sample_N and is left to printed_samples.
    """
    folder = os.path.join(spec_folder, bench)
    if not os.path.isdir(folder):
        raise SystemExit(f"{bench}: no run folder at {folder}")
    found = []
    for name in sorted(os.listdir(folder)):
        words = name.split("_")
        if len(words) % 2 == 0 or "sample" in words:
            continue
        corner, pairs = words[0], dict(zip(words[1::2], words[2::2]))
        try:
            parameters = {key: spice_number(value) for key, value in pairs.items()}
        except ValueError as error:
            raise SystemExit(f"{bench}: run folder {name}: {error}") from None
        found.append(Run(corner, parameters, os.path.join(folder, name)))
    if not found:
        raise SystemExit(f"{bench}: {folder} holds no run folder")
    return found


def pick(runs, corner, **parameters):
    """The one run of this corner whose parameters match these values; exits when there is not exactly one."""
    chosen = [run for run in runs if run.corner == corner and all(
        name in run.parameters and math.isclose(run.parameters[name], value, rel_tol=1e-9) for name, value in parameters.items())]
    if len(chosen) != 1:
        raise SystemExit(f"{len(chosen)} runs at {corner} with {parameters}, not one")
    return chosen[0]


def printed(folder, name, logs=("run.log", "post.log")):
    """The last value printed as 'name = number' in a run folder's logs; exits when there is none."""
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)\s*$")
    values = []
    for log in logs:
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                values += [match[1] for match in map(pattern.match, handle) if match]
    if not values:
        raise SystemExit(f"{folder}: no line '{name} = number' in {', '.join(logs)}")
    try:
        value = float(values[-1])
    except ValueError:
        raise SystemExit(f"{folder}: {name} = {values[-1]} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SystemExit(f"{folder}: {name} = {values[-1]} is not finite")
    return value


def printed_samples(spec_folder, bench, corner, name):
    """{sample: value} of a figure over the mismatch runs of one corner, in sample order."""
    folder = os.path.join(spec_folder, bench)
    pattern = re.compile(rf"^{re.escape(corner)}(?:_\w+?)?_sample_(\d+)$")
    runs = {int(match[1]): os.path.join(folder, entry) for entry in (os.listdir(folder) if os.path.isdir(folder) else [])
            if (match := pattern.match(entry))}
    if not runs:
        raise SystemExit(f"{bench}: no mismatch run of corner {corner} under {folder}")
    return {sample: printed(runs[sample], name) for sample in sorted(runs)}
