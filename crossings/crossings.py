"""Corner crossings of tough-hold."""

import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

OUT = Path("build/crossings")
PARALLEL = 4

BLOCKS = ["startup", "loop", "step", "load_step", "psrr", "sampler_step", "wake_osc_clock", "wake"]
CROSSINGS = [
    ("slow and hot", ["slow_hot"], BLOCKS),
    ("fast and hot at low supply", ["fast_hot_low_vdd"], BLOCKS),
    ("fast and cold", ["fast_cold"], BLOCKS),
    ("passives against transistors, slow", ["slow_rc_low"], BLOCKS),
    ("passives against transistors, fast", ["fast_rc_high"], BLOCKS),
    ("slowest wake clock", ["slow", "slow_high_vdd"], BLOCKS),
    ("fastest wake clock", ["fast_hot_low_vdd"], ["wake_osc_clock", "wake"]),
    ("start-up with a 1 ms supply ramp", ["tt", "slow", "fast"], ["startup_ramp"]),
]

# Figures that no row holds
EXTRA = {
    "sampler_step": ["tau_ns", "track_mv", "kick_mv", "idd_ua"],
    "wake_osc_clock": ["idd_run_ua"],
}

# A sample step of six cycles must hold eleven time constants of (10 kohm + Ron) Ch.
SAMPLE_CYCLES = 6
SAMPLE_TAUS = 11

ROW = re.compile(r"^row (\S+), (met|missed) on the ([^:]+): (.*)$")


def load(path):
    """Tables of a configuration and of its includes, the includes first."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        yield from load(name)
    yield table


def rows_of(config):
    """Row name to (stretch, corners or None) over the configuration and its includes."""
    rows = {}
    for table in load(config):
        for spec in table.get("spec", []):
            rows[spec["name"]] = (spec.get("stretch", False), spec.get("corners"))
    return rows


def corners_of(config):
    """Corner name to a short description."""
    found = {}
    for table in load(config):
        for corner in table.get("corner", []):
            passives = f", res {corner['res']}, cap {corner['cap']}" if "res" in corner else ""
            found[corner["name"]] = f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C{passives}"
    return found


def simulate(config, corner, bench):
    """One signoff sim run of one bench at one corner, with its output parsed."""
    out = OUT / corner / bench
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    start = time.monotonic()
    run = subprocess.run(command, capture_output=True, text=True)
    lines = (run.stdout + run.stderr).splitlines()

    # Parse the figure lines and row verdicts
    figures = {}
    rows = []
    unread = []
    figure_line = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (.*)$")
    for line in lines:
        found = figure_line.match(line)
        if found:
            for pair in found.group(1).split(", "):
                name, _, value = pair.partition("=")
                figures.setdefault(name, []).append(value)
        match = ROW.match(line)
        if match:
            name, verdict, source, text = match.groups()
            text = text.split(";")[0].replace(f" at {corner}", "")
            rows.append((name, verdict, source, text))
        elif line.startswith("row ") or "ERROR" in line:
            unread.append(line)

    # A run with no figure, a verdict other than met or missed, or a failed run with no
    # missed row did not run through.
    missed = any(row[1] == "missed" for row in rows)
    failed = not figures or bool(unread) or (run.returncode != 0 and not missed)
    seconds = time.monotonic() - start
    print(f"crossings: {bench} at {corner}, {'FAILED' if failed else 'done'} in {seconds:.0f} s", flush=True)
    return {"figures": figures, "rows": rows, "failed": failed, "log": unread or lines[-8:]}


def describe(result, corner, bench, rows, results):
    """One line of figures and row verdicts; returns the line and the binding rows missed."""
    if result["failed"]:
        return "run FAILED: " + " / ".join(result["log"]), []
    sources = sorted({source for _, _, source, _ in result["rows"]})
    parts, missed = [], []
    for name, verdict, _, text in result["rows"]:
        stretch, corners = rows.get(name, (False, None))
        note = ""
        if stretch:
            note = " (stretch)"
        elif corners and corner not in corners:
            note = f" (row for {' and '.join(corners)} only)"
        elif verdict == "missed":
            missed.append(name)
        parts.append(f"{name} {text} {verdict.upper() if verdict == 'missed' else verdict}{note}")
    for name in EXTRA.get(bench, []):
        parts.append(f"{name} {'/'.join(result['figures'].get(name, ['none']))}")

    # Compare the sample step with the same corner's wake clock
    clock = results.get((corner, "wake_osc_clock"))
    if bench == "sampler_step" and clock and "period_ns" in clock["figures"] and "tau_ns" in result["figures"]:
        tau = float(result["figures"]["tau_ns"][0])
        period = float(clock["figures"]["period_ns"][0])
        parts.append(f"{SAMPLE_TAUS} tau {SAMPLE_TAUS * tau / 1e3:.2f} us in {SAMPLE_CYCLES} WCLK cycles "
                     f"{SAMPLE_CYCLES * period / 1e3:.2f} us")
    return f"[{', '.join(sources) or 'no rows'}] " + "; ".join(parts), missed


def main():
    config = sys.argv[1] if len(sys.argv) > 1 else "crossings/tough_hold_crossings.toml"
    rows = rows_of(config)
    corners = corners_of(config)

    # List one run for each corner and bench, the wake deck first because it is the longest
    jobs = []
    for _, names, benches in CROSSINGS:
        for corner in names:
            if corner not in corners:
                sys.exit(f"crossings: corner {corner} is not in {config}")
            jobs += [(corner, bench) for bench in benches if (corner, bench) not in jobs]
    jobs.sort(key=lambda job: job[1] != "wake")
    print(f"crossings: {len(jobs)} runs of {config}, {PARALLEL} at a time", flush=True)

    # Run them four at a time
    start = time.monotonic()
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {job: pool.submit(simulate, config, *job) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Print the table
    failures, missed = [], []
    print()
    for crossing, names, benches in CROSSINGS:
        print(f"{crossing}")
        for corner in names:
            for bench in benches:
                result = results[(corner, bench)]
                line, bench_missed = describe(result, corner, bench, rows, results)
                print(f"  {corner:17} {corners[corner]:38} {bench:15} {line}")
                if result["failed"]:
                    failures.append(f"{bench} at {corner}")
                missed += [f"{name} ({bench} at {corner}, {crossing})" for name in bench_missed]

    # Print the summary
    print()
    print(f"crossings: {len(jobs)} runs, {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    for item in dict.fromkeys(failures):
        print(f"crossings: run failed: {item}")
    for item in dict.fromkeys(missed):
        print(f"crossings: row missed: {item}")
    if failures or missed:
        sys.exit(1)
    print("crossings: every binding row met")


if __name__ == "__main__":
    main()
