# tough-hold

tough-hold is a sampled and buffered 0.9 V reference macro for an optical-transceiver PHY on SKY130. Every 100 us a bootstrapped NMOS switch samples the reference input onto a 5 pF MIM hold capacitor, and a four-stage OTA with hybrid cascode compensation buffers the held voltage onto VREF, which carries 4.7 nF to 100 nF of decoupling. In power-down every branch is cut. When PD is released, a small sequencer brings the macro back up in order (bias, OTA, sample, output) within the specification's 20 us.

```
 REFIN --[ sampler: bootstrapped NMOS, dummy, Ch ]-- VHOLD --(+)[ ota: 4-stage HCFC ]--+-- VREF -- ESR -- CL
                 ^ SMP                                     (-)-----------------------+
 [ beta_ref ]-IREF->[ bias_gen ]--VB1..VB4--> ota        ^ EN_OTA, EN_OUT
        ^ EN_BIAS        |--IOSC--> [ wake_osc ]--WCLK--> [ wake_seq ] <-- PD, SCLK
```

## Results

The datasheet, `doc/datasheet.rst`, gives every figure as min, typical and max over the corners, with the curves, the noise estimate and the supply rejection. The table below gives the worst figure over the corners and loads of each row from three sources: the schematic of every block (run S2), the OTA extracted from its drawn layout with the other blocks from their schematics (run E2), and the real-number model (run E2's `model` bench). Runs S2 and E2 are of 2026-12-24 on the design of commit b6163ca: run S2 is `signoff sim signoff/tough_hold.toml loop offset wake pd startup step rewake load_step psrr supply_step --schematic -j 4` on commit c26f987, run E2 is `signoff run signoff/tough_hold.toml` on commit d1a8748, whose `model` bench fits the model at each corner on the extracted OTA; the 10 ms records are from `make records` on commit c26f987. Run F is `signoff sim signoff/tough_hold.toml flow` on commit a0c1d7e, the routed sequencer with its extracted parasitics, and run E2 gave the same figures. The corners are tt (1.80 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 105 C, res and cap low). Each row's limit is the specification's, or, where marked "own", the project's own limit for a case that the specification's rows leave open. A load current is positive when the load draws it from VREF. `doc/design_notes.rst` has the runs described, the reference driver's analysis, the model's fit, the corner crossings and the bench costs.

| Figure | Limit | Schematic, worst corner (run S2) | Extracted OTA, worst corner (run E2) | Model, worst corner (run E2) | Bench |
| --- | --- | --- | --- | --- | --- |
| Phase margin, 4.7 to 100 nF, 5 and 50 mohm | at least 50 deg | 59.6 deg, fast, 100 nF | 61.6 deg, fast, 100 nF |  | `loop` |
| Gain margin, 4.7 to 100 nF | at least 6 dB | 11.1 dB, fast, 100 nF | 11.5 dB, fast, 100 nF |  | `loop` |
| Open-loop DC gain | at least 100 dB | 145.4 dB, fast | 145.1 dB, fast |  | `loop` |
| Loop unity-gain frequency at 4.7 nF | at least 150 kHz | 199.2 kHz, slow | 193.4 kHz, slow |  | `loop` |
| Phase margin at 1 uF (stretch) | at least 45 deg | 8.5 deg, fast, missed | 9.6 deg, fast, missed |  | `loop` |
| Phase margin with 100 uA drawn or returned, 4.7 to 100 nF (own) | at least 50 deg | 62.1 deg, fast, 100 nF, drawn | 64.5 deg, fast, 100 nF, drawn |  | `loop` |
| Gain margin with 100 uA drawn or returned (own) | at least 6 dB | 11.2 dB, fast, 100 nF | 11.5 dB, fast, 100 nF |  | `loop` |
| Unity-gain frequency at 4.7 nF with 100 uA drawn or returned (own) | at least 150 kHz | 198.7 kHz, slow | 192.9 kHz, slow |  | `loop` |
| Unity-gain frequency at 4.7 nF, mean less three sigma of 30 fixed-seed samples (own) | at least 150 kHz | 189.6 kHz, slow | 184.1 kHz, slow |  | `loop` |
| Supply current of the buffer alone, tt (own) | at most 270 uA | 190.5 uA | 196.5 uA |  | `loop` |
| Phase margin of the drawn core alone (`signoff/ota.toml`, run A2) | at least 50 deg |  | 61.6 deg, fast, 100 nF |  | `loop` |
| Wake-up settling to 0.5 mV, 4.7 nF | at most 20 us | 10.88 us, slow | 11.09 us, slow | 11.12 us, slow | `wake` |
| Systematic VREF error | at most 2 mV | 0.141 mV, fast | 0.113 mV, fast | 0.115 mV, fast | `wake` |
| Input offset sigma, 30 fixed-seed samples | at most 2.5 mV | 2.23 mV, slow | 1.54 mV, slow |  | `offset` |
| Active supply current of the macro (tt) | at most 600 uA | 233.8 uA | 239.8 uA |  | `wake` |
| Power-down current | 0.5 uA at tt, 5 uA at fast | 0.0017 uA tt, 0.440 uA fast | 0.0017 uA tt, 0.440 uA fast |  | `pd` |
| VREF droop in power-down, fast (stretch) | at most 2 mV/ms | 0.057 mV/ms | 0.058 mV/ms | 0.058 mV/ms (record) | `pd` |
| Reference start-up after a 100 us supply ramp | at most 20 us | 0 us | 0 us |  | `startup` |
| Sequencer bench failures and unknown outputs | 0 | 0 and 0 (RTL and gate netlist, one corner) |  |  | `seq` |
| Refresh step on VREF (own) | at most 0.5 mV | 0.188 mV, fast | 0.185 mV, fast | 0.194 mV, fast; 0.307 mV in steady refresh (record) | `wake` |
| SMP high through the first refresh pulse (own) | at least 1.9 us | 2.008 us, slow | 2.008 us, slow |  | `wake` |
| Macro with gate-level sequencer, wake-up settling (own) | at most 20 us | 10.93 us, slow | 11.36 us, slow |  | `rewake` |
| Second wake-up after power-down from run (own) | at most 20 us | 11.15 us, slow | 11.24 us, slow |  | `rewake` |
| Current 5 to 8 us after power-down from run (own) | 0.5 uA at tt, 5 uA at fast | 0.096 uA tt, 0.541 uA fast | 0.101 uA tt, 0.546 uA fast |  | `rewake` |
| Late ripple after a 1 mV step, 4.7 to 100 nF, with and without 100 uA of load (own) | at most 0.05 mV | 0.000002 mV, slow, 100 nF | 0.000004 mV, slow, 100 nF |  | `step` |
| Overshoot of a 1 mV step, with and without 100 uA of load (own) | at most 0.18 mV | 0.099 mV, fast, 100 nF, returned | 0.082 mV, fast, 100 nF, returned |  | `step` |
| Peak excursion in 100 uA load steps with 10 ns edges (own) | at most 10 mV | 0.81 mV, slow, 4.7 nF | 0.85 mV, slow, 4.7 nF |  | `load_step` |
| Time back within 0.5 mV after a load step (own) | at most 10 us | 0.11 us, slow, 4.7 nF | 0.11 us, slow, 4.7 nF |  | `load_step` |
| Ripple after the load steps (own) | at most 0.05 mV | 0.000001 mV | 0.000001 mV |  | `load_step` |
| Supply rejection at 100 kHz, holding, 4.7 and 100 nF (own) | at least 30 dB | 36.4 dB, tt, 100 nF | 36.7 dB, tt, 100 nF |  | `psrr` |
| Supply rejection at 1 MHz, holding (own) | at least 30 dB | 37.5 dB, slow, 4.7 nF | 36.4 dB, slow, 4.7 nF |  | `psrr` |
| Least supply rejection, 1 kHz to 100 MHz, holding (own) | at least 20 dB | 33.3 dB, slow, 100 nF | 32.0 dB, slow, 100 nF |  | `psrr` |
| Peak VREF excursion in a 100 mV supply step with 10 ns edges (own) | at most 10 mV | 1.49 mV, tt, 100 nF | 1.48 mV, tt, 100 nF |  | `supply_step` |
| Model against transistors, wake-up settling | at most 15% | | | 1.69%, fast | `model` |
| Model against transistors, refresh step and VREF error (own) | at most 0.1 mV each | | | 0.023 mV, tt, and 0.0014 mV, fast | `model` |
| Refresh step that the model predicts (own) | at most 0.5 mV | | | 0.194 mV, fast | `model` |
| Routed sequencer, DRC and antenna violations | 0 | | 0 (run F) | | `flow` |
| Routed sequencer, setup and hold slack, slow | at least 0 ns | | 24.649 and 0.900 ns (run F) | | `flow` |
| Routed sequencer, setup and hold slack, fast | at least 0 ns | | 26.277 and 0.228 ns (run F) | | `flow` |

The drawn OTA core is 469.03 by 184.81 um (86 679 um2), `doc/plots/ota_layout.png`. Its own configuration passed DRC (Magic and the kit's KLayout deck), LVS (69 devices, 11 ports) and capacitance extraction in run A2, `signoff run signoff/ota.toml` of 2026-12-24 on commit b6163ca, which also met its phase margin row on the extracted core. The `make crossings` run X2 of 2026-12-24 on commit c26f987 ran the block benches at seven corner crossings with the extracted OTA and met every binding row but one of the project's own: the first wake clock edge comes 3.40 us after the enable at slow, against the bias step's 2.7 us budget, which lengthens the wake-up without breaking it (11.09 us at slow).

The buffer is a reference driver: it takes 100 uA of DC load either way at every locked load, with every loop and step row met, and rejects supply ripple by at least 32 dB from 1 kHz to 100 MHz at 4.7 and 100 nF on the extracted OTA. The stretch row of 45 deg at 1 uF is missed (9.6 deg at fast, four recorded attempts); the buffer keeps a phase margin above 0 up to 1 uF and 50 deg up to 142 nF at its worst corner. Both misses stand in `signoff/pending` with the drawn blocks' locked rows, which wait for those blocks.

## Using it

You need `signoff`, ngspice 45 with its d_cosim code models, Icarus Verilog, Yosys with `read_slang`, Magic, netgen, KLayout with a Python that has its klayout module (`$PYTHON_EXE`), OpenROAD and OpenSTA with the stock OpenROAD flow (`$FLOW_HOME`, by default `/opt/orfs/flow`), GNU make and Python 3 with the packages in `requirements.txt` (numpy, scipy, matplotlib and pytest, all from PyPI). The kit is sky130A under `PDK_ROOT`. `signoff` is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a clean run ends in SIGNOFF OPEN.

Run the main job, the wake bench at tt, with a plot of VREF, SMP and the enables in `build/wake_tt.png`:

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && . .venv/bin/activate
    make wake

Run the tests as CI does (the build, the measurement tests, the co-simulation checks, then `signoff run` on each configuration in `signoff/` and the list of open items):

    make check

`.ci/run` installs what is missing, builds the Python environment and calls `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit for each block, and the levels `th_analog` and `th_top` |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `model/` | the real-number SystemVerilog model, its testbench, the `model` bench and the 10 ms records |
| `flow/` | the sequencer's run through the stock OpenROAD flow, with its constraints |
| `benches/` | ngspice decks of the sign-off benches, block decks in `benches/blocks/`, and the sequencer bench in `benches/seq/` |
| `measure/` | Python that turns each deck's record into figures, with its tests |
| `layout/` | the layout script of the drawn OTA core (`klayout.db`) |
| `signoff/` | the configurations, the locked limits and the list of open items |
| `crossings/` | the corner crossings and the script that runs them, outside CI |
| `tests/faults/` | planted faults, applied to a copy by `signoff run` |
| `doc/` | the datasheet, the design review, the design notes and the plots with their scripts |

`make layout` writes the OTA core's GDS to `build/layout/ota.gds` with the kit's Python (`$PYTHON_EXE`, which has the klayout module); `make layout-plot` draws it to `build/ota_layout.png`, of which `doc/plots/ota_layout.png` is a copy. `make crossings` runs each block's shortest bench once at each corner crossing, four simulations at a time, and prints a table (about 12 minutes on 8 cores); it is not part of CI.

`make` builds the OTA layout, the gate-level sequencer (`build/wake_seq.v` and `build/wake_seq.spice`, synthesised by Yosys onto sky130_fd_sc_hd), the Icarus image that the wake bench runs through d_cosim and the model's Icarus image. `make flow` takes the sequencer through the stock OpenROAD flow into `build/flow/` and prints the routed violations and slacks; the `flow` bench runs it in CI. `make records` fits the model at each corner and writes its 10 ms records and plots to `build/records/` (about 5 minutes); `doc/plots/pd_record.png` is a copy of one. `make datasheet-curves` reruns the datasheet's benches and redraws its plots in `doc/plots/` (about 4 minutes on 8 cores). Neither runs in CI. `doc/plots/wake_tt.png` is a copy of the plot that `make wake` writes with `doc/plots/wake_plot.py`.
