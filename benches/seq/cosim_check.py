#!/usr/bin/env python3
"""Sequencer output edges from an ngspice run"""

import sys

OUTPUTS = ["en_bias", "osc_en", "en_ota", "smp", "en_out"]
OTA_EDGE, SAMPLE_EDGE, OUTPUT_EDGE, RUN_EDGE = 4, 6, 12, 24
TOLERANCE = 5e-9
SETTLE = 100e-9


def fail(message):
    print(f"cosim-check: {message}", file=sys.stderr)
    sys.exit(1)


def read_columns(path):
    try:
        with open(path) as data:
            names = data.readline().split()
            rows = [[float(field) for field in line.split()] for line in data if line.strip()]
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    columns = {}
    for index, name in enumerate(names):
        key = name.lower().removeprefix("v(").removesuffix(")")
        columns[key] = [row[index] for row in rows]
    for needed in ["time", "pd", "sclk", "wclk", *OUTPUTS]:
        if needed not in columns or len(columns[needed]) < 100:
            fail(f"{path} lacks the trace {needed}")
    return columns


def crossings(time, values, threshold):
    """Return (time, direction) at each crossing of threshold, interpolated."""
    edges = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < threshold) != (after < threshold):
            fraction = (threshold - before) / (after - before)
            at = time[index - 1] + fraction * (time[index] - time[index - 1])
            if at > SETTLE:
                edges.append((at, "rise" if after > before else "fall"))
    return edges


def expected_edges(pd_edges, sclk_edges, clock_rises):
    """Model the sequence from the input edges: output -> [(time, direction, cause)]."""
    expected = {name: [] for name in OUTPUTS}
    pd_falls = [time for time, direction in pd_edges if direction == "fall"]
    pd_rises = [time for time, direction in pd_edges if direction == "rise"]
    if len(pd_falls) != 1 or len(pd_rises) != 1 or pd_rises[0] < pd_falls[0]:
        fail("the run needs one PD release and one later power-down")
    release, power_down = pd_falls[0], pd_rises[0]
    clocks = [time for time in clock_rises if release < time < power_down]
    if len(clocks) < RUN_EDGE:
        fail(f"only {len(clocks)} WCLK edges between release and power-down")

    def edge(number):
        return clocks[number - 1], f"WCLK edge {number}"

    expected["en_bias"] = [(release, "rise", "PD fall"), (power_down, "fall", "PD rise")]
    expected["osc_en"] = [(release, "rise", "PD fall"), (edge(RUN_EDGE)[0], "fall", edge(RUN_EDGE)[1])]
    expected["en_ota"] = [(edge(OTA_EDGE)[0], "rise", edge(OTA_EDGE)[1]), (power_down, "fall", "PD rise")]
    expected["en_out"] = [(edge(OUTPUT_EDGE)[0], "rise", edge(OUTPUT_EDGE)[1]), (power_down, "fall", "PD rise")]

    # The wake sample, then refreshes once SCLK has been low in run
    entry = edge(RUN_EDGE)[0]
    smp = [(edge(SAMPLE_EDGE)[0], "rise", edge(SAMPLE_EDGE)[1]), (entry, "fall", edge(RUN_EDGE)[1])]
    before_entry = [direction for at, direction in sclk_edges if at < entry]
    sclk_high = bool(before_entry) and before_entry[-1] == "rise"
    armed = not sclk_high
    following = False
    for at, direction in sclk_edges:
        if at <= entry or at >= power_down:
            continue
        if direction == "fall":
            if following:
                smp.append((at, "fall", "SCLK fall"))
                following = False
            armed = True
        elif armed:
            smp.append((at, "rise", "SCLK rise"))
            following = True
    if following:
        smp.append((power_down, "fall", "PD rise"))
    expected["smp"] = smp
    return expected, clocks


def main():
    if len(sys.argv) != 3:
        fail("usage: cosim_check.py EDGES.dat NETLIST")
    path, netlist = sys.argv[1:]
    columns = read_columns(path)
    time = columns["time"]
    threshold = max(columns["pd"]) / 2.0
    if threshold < 0.5:
        fail(f"PD never reaches a supply level in {path}")

    # Find the input edges and model the outputs
    pd_edges = crossings(time, columns["pd"], threshold)
    sclk_edges = crossings(time, columns["sclk"], threshold)
    clock_rises = [at for at, direction in crossings(time, columns["wclk"], threshold) if direction == "rise"]
    expected, clocks = expected_edges(pd_edges, sclk_edges, clock_rises)

    # Compare every output edge with its cause
    failures = 0
    for name in OUTPUTS:
        seen = crossings(time, columns[name], threshold)
        wanted = expected[name]
        for index in range(max(len(seen), len(wanted))):
            if index >= len(seen):
                print(f"cosim-check {netlist}: FAIL {name.upper()} missing {wanted[index][1]} after {wanted[index][2]}")
                failures += 1
                continue
            at, direction = seen[index]
            if index >= len(wanted):
                print(f"cosim-check {netlist}: FAIL {name.upper()} extra {direction} at {at * 1e6:.4f} us")
                failures += 1
                continue
            cause_time, wanted_direction, cause = wanted[index]
            delay = at - cause_time
            verdict = "ok" if direction == wanted_direction and 0.0 <= delay <= TOLERANCE else "FAIL"
            if verdict == "FAIL":
                failures += 1
            print(f"cosim-check {netlist}: {verdict} {name.upper()} {direction} at {at * 1e6:.4f} us, "
                  f"{delay * 1e9:.2f} ns after {cause} ({cause_time * 1e6:.4f} us)")
    if failures:
        fail(f"{failures} output edges of the {netlist} sequencer out of order")
    print(f"cosim-check {netlist}: every output edge in order, {len(clocks)} WCLK edges seen")


if __name__ == "__main__":
    main()
