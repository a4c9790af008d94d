"""Figures of the sequencer's routed layout from the stock flow's reports."""

import json
import os
import re
import sys

CORNERS = ["slow", "fast"]
DESIGN_PATH = os.path.join("sky130hd", "wake_seq", "base")

GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (.+)$")
TABLE_HEADER = [
    re.compile(r"^\s+Required\s+Actual$"),
    re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
    re.compile(r"^-+$"),
]
NUMBER = r"-?\d+(?:\.\d+)?"
ROW = re.compile(rf"^(?P<endpoint>\S+(?: \([^)]*\))?)\s+(?P<required>{NUMBER}|INF)\s+"
                 rf"(?P<actual>{NUMBER}|INF)\s+(?P<slack>{NUMBER}|INF) \((?P<state>MET|VIOLATED)\)$")

# Rounding of three printed digits in each of required, actual and slack
TOLERANCE = 0.002

DRC_LINES = [
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\tsrcs: .*$"),
    re.compile(r"^\tbbox = \(.*\) - \(.*\) on Layer \S+$"),
]


def read_text(path):
    """Text of a report; raises ValueError when it is missing."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: report not found")
    with open(path) as handle:
        return handle.read()


def parse_check_setup(lines):
    """Index of the line after check_setup's section; raises ValueError unless it is there and empty."""
    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise ValueError("no check_setup section") from None
    if begin != 0 or end < begin:
        raise ValueError("check_setup section out of place")
    found = [line for line in lines[begin + 1:end] if line.strip()]
    if found:
        raise ValueError("check_setup found: " + " | ".join(found))
    return end + 1


def parse_row(text, number, check):
    """Slack of one endpoint row; raises ValueError for a row that does not add up."""
    match = ROW.match(text)
    if not match:
        raise ValueError(f"line {number} is not an endpoint row: {text!r}")
    if "INF" in (match["required"], match["actual"], match["slack"]):
        raise ValueError(f"line {number}: {match['endpoint']} is unconstrained")
    required, actual, slack = (float(match[key]) for key in ("required", "actual", "slack"))

    # slack from required and actual, by the kind of check
    expected = required - actual if check == "max_delay/setup" else actual - required
    if abs(expected - slack) > TOLERANCE:
        raise ValueError(f"line {number}: slack {slack} does not match required {required} and actual {actual}")
    if (slack < 0) != (match["state"] == "VIOLATED"):
        raise ValueError(f"line {number}: slack {slack} marked {match['state']}")
    return slack


def parse_sta(text):
    """Worst setup and hold slack, in ns, of an end-format OpenSTA report.

    Every line must be understood. A finding of check_setup, an unconstrained
    endpoint, a missing check kind or any other line raises ValueError.
    """
    lines = text.splitlines()
    index = parse_check_setup(lines)
    worst = {"max_delay/setup": None, "min_delay/hold": None}

    while index < len(lines):
        line = lines[index]
        if not line.strip():
            index += 1
            continue

        # group header
        match = GROUP.match(line)
        if not match:
            raise ValueError(f"line {index + 1} is not understood: {line!r}")
        check, group = match.groups()
        if group == "unconstrained":
            raise ValueError(f"line {index + 1}: unconstrained paths are reported")
        index += 1

        # blank line, then the column heads
        if index >= len(lines) or lines[index].strip():
            raise ValueError(f"line {index + 1}: no blank line after the group header")
        index += 1
        for pattern in TABLE_HEADER:
            if index >= len(lines) or not pattern.match(lines[index]):
                raise ValueError(f"line {index + 1}: table header not found")
            index += 1

        # endpoint rows up to a blank line
        rows = 0
        while index < len(lines) and lines[index].strip():
            slack = parse_row(lines[index], index + 1, check)
            if worst[check] is None or slack < worst[check]:
                worst[check] = slack
            rows += 1
            index += 1
        if rows == 0:
            raise ValueError(f"group {group} has no endpoint")

    if worst["max_delay/setup"] is None:
        raise ValueError("no setup check in the report")
    if worst["min_delay/hold"] is None:
        raise ValueError("no hold check in the report")
    return worst["max_delay/setup"], worst["min_delay/hold"]


def count_drc(text):
    """Number of violations in the detailed router's DRC report."""
    count = 0
    expected = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        kind = next((position for position, pattern in enumerate(DRC_LINES) if pattern.match(line)), None)
        if kind != expected:
            raise ValueError(f"DRC report line {number} is not understood: {line!r}")
        if kind == 0:
            count += 1
        expected = (expected + 1) % len(DRC_LINES)
    if expected != 0:
        raise ValueError("DRC report ends inside a violation")
    return count


def read_route_metrics(text):
    """DRC errors and antenna-violating nets from the router's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"route metrics are not JSON: {error}") from None
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ValueError(f"route metrics have no count {key}")
        counts.append(value)
    return counts


def figures(work):
    """Violations and the four slacks from a flow work folder, as a dict in print order."""
    reports = os.path.join(work, "reports", DESIGN_PATH)
    logs = os.path.join(work, "logs", DESIGN_PATH)

    # routed DRC and antenna
    drc = count_drc(read_text(os.path.join(reports, "5_route_drc.rpt")))
    drc_metric, antenna = read_route_metrics(read_text(os.path.join(logs, "5_2_route.json")))
    if drc != drc_metric:
        raise ValueError(f"DRC report lists {drc} violations, the route metrics {drc_metric}")
    found = {"violations": drc + antenna}

    # slack at each corner
    for corner in CORNERS:
        setup, hold = parse_sta(read_text(os.path.join(work, "sta", f"{corner}.rpt")))
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    return found


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        sys.exit("usage: python3 -m measure.flow WORK_FOLDER")
    print(f"flow: reading the reports in {arguments[0]}", file=sys.stderr)
    try:
        found = figures(arguments[0])
    except ValueError as error:
        sys.exit(f"flow: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
