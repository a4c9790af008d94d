"""Model bench"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import loop, model
from measure.common import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "model" / "th_model.vvp"
CELLS = ["beta_ref", "bias_gen", "ota", "sampler", "wake_osc"]
LOAD = {"cload": "4.7n", "esr": "5m", "iload": "0"}
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PARALLEL = 3

# Lines of an ngspice log that void a run
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                   r"no such command|undefined parameter|could not find a valid modelname", re.IGNORECASE)

# Wake deck's stimulus, repeated for the model
WAKE = {"release_us": 1.0, "sclk_first_us": 30.0, "sclk_period_us": 100.0, "sclk_width_us": 2.01,
        "stop_us": 130.0, "sample_ns": 10.0}
START = {"refin_v": 0.9, "vref_start_v": 0.8, "vhold_start_v": 0.0, "step_ns": 1.0}

# Columns that the wake measurement reads, in the wake deck's and the model's records alike
WAKE_COLUMNS = ["time", "v(pd)", "v(sclk)", "v(smp)", "v(vref)", "v(refsrc)"]

# Model parameters, in the order fit() returns them
PARAMETERS = ["first_edge_us", "wclk_period_ns", "stall_ns", "track_tau_ns", "kick_mv", "inject_mv",
              "hold_droop_mv_per_ms", "offset_mv", "output_delay_ns", "slew_v_per_us", "settle_khz", "pm_deg",
              "pd_vref_mv_per_ms", "pd_vhold_mv_per_ms"]


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"model: {', '.join(missing)} not set; run this bench through signoff")
    return {name: os.environ[name] for name in names}


def compose(deck, folder, settings):
    """Copy a block deck into folder with the corner's header and netlist in place of its own cells."""
    lines = (ROOT / deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            path = include.group(1).strip("\"'")
            if path in {f"ip/{cell}.spice" for cell in CELLS}:
                continue
            if path == "benches/seq_cosim.spice":
                # The wrapper names the image through $ROOT, which no simulator fills in.
                copy = folder / "seq_cosim.spice"
                copy.write_text((ROOT / path).read_text().replace("$ROOT", str(ROOT)))
                path = str(copy)
            elif not path.startswith("/"):
                path = str(ROOT / path)
            body.append(f".include {path}")
        elif re.match(r"\s*\.param\s", line, re.IGNORECASE):
            continue
        else:
            body.append(line)
    # The netlist of a command bench holds only its listed blocks, so the kit's cells are included here.
    head = [lines[0], f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}",
            f".include {settings['PDK_ROOT']}/{KIT_CELLS}",
            ".param " + " ".join(f"{name}={value}" for name, value in LOAD.items())]
    (folder / "deck.sp").write_text("\n".join(head + body) + "\n")


def simulate(name, deck, settings):
    """Run one block deck in its own folder and return the folder and the log's text."""
    folder = Path(settings["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    compose(deck, folder, settings)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")
    print(f"model: ngspice {deck} at {settings['SIGNOFF_CORNER']}", file=sys.stderr, flush=True)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    text = run.stdout + run.stderr
    (folder / "run.log").write_text(text)
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if run.returncode != 0 or errors:
        raise RuntimeError(f"{deck} failed (exit {run.returncode}): {errors[0] if errors else 'see ' + str(folder / 'run.log')}")
    return folder, text


def fit(results):
    """Model parameters from the block decks' results."""
    clock = model.read_values(results["clock"][1], ["first_edge_us", "period_ns", "stall_ns"])
    sampler = model.read_values(results["sampler"][1], ["tau_ns", "kick_mv", "inject_mv", "droop_mv_per_ms"])
    offset = model.read_values(results["offset"][1], ["vos_mv"])
    data = read_wrdata(str(results["slew"][0] / "slew.dat"), ["time", "v(out)", "v(en_out)"])
    slew = model.slew(data["time"], data["v(out)"], data["v(en_out)"])
    data = read_wrdata(str(results["loop"][0] / "loop.dat"), ["frequency", "gain_re", "gain_im"])
    margins = loop.figures(data["frequency"], data["gain_re"] + 1j * data["gain_im"])
    data = read_wrdata(str(results["droop"][0] / "droop.dat"), ["time", "v(vref)", "v(xdut.vhold)"])
    droop = model.droop(data["time"], data["v(vref)"], data["v(xdut.vhold)"])

    # slopes in V/s are the same numbers in mV/ms
    values = [clock["first_edge_us"], clock["period_ns"], clock["stall_ns"], sampler["tau_ns"], sampler["kick_mv"],
              sampler["inject_mv"], sampler["droop_mv_per_ms"], offset["vos_mv"], slew["output_delay_ns"],
              slew["slew_v_per_us"], slew["settle_khz"], margins["pm_deg"], droop["pd_vref_mv_per_ms"],
              droop["pd_vhold_mv_per_ms"]]
    return dict(zip(PARAMETERS, values, strict=True))


def run_model(parameters, stimulus, record, columns=WAKE_COLUMNS):
    """Run the model image with these plusargs and return the record's columns."""
    if not IMAGE.is_file():
        raise RuntimeError(f"no model image at {IMAGE}; run make first")
    arguments = [f"+{name}={value:.9g}" for name, value in {**parameters, **stimulus}.items()]
    run = subprocess.run(["vvp", "-n", str(IMAGE), *arguments, f"+record={record}"], capture_output=True, text=True)
    (record.parent / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"error|fatal", run.stdout + run.stderr, re.IGNORECASE) or not record.is_file():
        raise RuntimeError(f"the model run failed (exit {run.returncode}): {(run.stdout + run.stderr).strip()[-300:]}")
    return read_wrdata(str(record), columns)


def main():
    settings = environment()
    decks = {
        "wake": "benches/wake.spice",
        "sampler": "benches/blocks/sampler_step.spice",
        "clock": "benches/blocks/wake_osc_clock.spice",
        "slew": "benches/blocks/ota_slew.spice",
        "loop": "benches/loop.spice",
        "offset": "benches/offset.spice",
        "droop": "benches/blocks/pd_droop.spice",
    }
    try:
        # block decks and the transistors' wake-up, longest first
        with ThreadPoolExecutor(PARALLEL) as pool:
            futures = {name: pool.submit(simulate, name, deck, settings) for name, deck in decks.items()}
            results = {name: future.result() for name, future in futures.items()}
        parameters = fit(results)

        # transistors' wake-up figures
        data = read_wrdata(str(results["wake"][0] / "wake.dat"), WAKE_COLUMNS)
        transistors = model.wake_figures(*(data[column] for column in WAKE_COLUMNS))

        # model's wake-up at the same corner
        folder = Path(settings["SIGNOFF_DIR"]) / "model"
        folder.mkdir(exist_ok=True)
        print(f"model: real-number model at {settings['SIGNOFF_CORNER']}", file=sys.stderr, flush=True)
        data = run_model(parameters, {**START, **WAKE}, folder / "wake.dat")
        predicted = model.wake_figures(*(data[column] for column in WAKE_COLUMNS))
        agreement = model.compare(predicted, transistors)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"model: {error}")

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name in ["settle_us", "refresh_step_mv", "vref_error_mv"]:
        stem, unit = name.rsplit("_", 1)
        print(f"{stem}_model_{unit} = {predicted[name]:.6g}")
        print(f"{stem}_transistors_{unit} = {transistors[name]:.6g}")
    for name, value in agreement.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
