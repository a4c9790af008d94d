# tough-hold

tough-hold is a sampled and buffered 0.9 V reference macro for an optical-transceiver PHY on SKY130. Every 100 us a bootstrapped NMOS switch samples the reference input onto a 5 pF MIM hold capacitor, and a four-stage OTA with hybrid cascode compensation buffers the held voltage onto VREF, which carries 4.7 nF to 100 nF of decoupling. In power-down every branch is cut. When PD is released, a small sequencer brings the macro back up in order (bias, OTA, sample, output) within the specification's 20 us.

```
 REFIN --[ sampler: bootstrapped NMOS, dummy, Ch ]-- VHOLD --(+)[ ota: 4-stage HCFC ]--+-- VREF -- ESR -- CL
                 ^ SMP                                     (-)-----------------------+
 [ beta_ref ]-IREF->[ bias_gen ]--VB1..VB4--> ota        ^ EN_OTA, EN_OUT
        ^ EN_BIAS        |--IOSC--> [ wake_osc ]--WCLK--> [ wake_seq ] <-- PD, SCLK
```

## Results

The datasheet, `doc/datasheet.rst`, gives every figure as min, typical and max over the corners, with the curves, the noise estimate and the supply rejection. The table below gives the worst figure over the corners and loads of each row from three sources: the schematic of every block (run S), the OTA extracted from its drawn layout with the other blocks from their schematics (run E), and the real-number model (run M). Runs S and E are of 2026-12-24 on the design of commit 7cb05b8: run S is `signoff sim signoff/tough_hold.toml loop offset wake pd startup step rewake seq --schematic -j 7`, run E is `signoff run signoff/tough_hold.toml`. Run M is `signoff sim signoff/tough_hold.toml model --corner C` at each corner on commit 56bbfaa, whose block decks run the extracted OTA, with the 10 ms records of `make records` on commit a7fdb45. Run F is `signoff sim signoff/tough_hold.toml flow` on commit a0c1d7e, the routed sequencer with its extracted parasitics. The corners are tt (1.80 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 105 C, res and cap low). Each row's limit is the specification's, or, where marked "own", the project's own limit for a case that the specification's rows leave open. `doc/design_notes.rst` has the runs described, the model's fit, the corner crossings and the bench costs.

| Figure | Limit | Schematic, worst corner (run S) | Extracted OTA, worst corner (run E) | Model, worst corner (run M) | Bench |
| --- | --- | --- | --- | --- | --- |
| Phase margin, 4.7 to 100 nF, 5 and 50 mohm | at least 50 deg | 65.4 deg, fast, 100 nF | 66.5 deg, fast, 100 nF |  | `loop` |
| Gain margin, 4.7 to 100 nF | at least 6 dB | 17.3 dB, fast, 100 nF | 17.7 dB, fast, 100 nF |  | `loop` |
| Open-loop DC gain | at least 100 dB | 190.0 dB, fast | 189.9 dB, fast |  | `loop` |
| Loop unity-gain frequency at 4.7 nF | at least 150 kHz | 170.7 kHz, slow | 165.6 kHz, slow |  | `loop` |
| Phase margin at 1 uF (stretch) | at least 45 deg | -4.5 deg, fast, missed | -1.6 deg, fast, missed |  | `loop` |
| Phase margin of the drawn core alone (`signoff/ota.toml`) | at least 50 deg |  | 66.5 deg, fast, 100 nF |  | `loop` |
| Wake-up settling to 0.5 mV, 4.7 nF | at most 20 us | 10.19 us, slow | 10.24 us, slow | 9.66 us, slow | `wake` |
| Systematic VREF error | at most 2 mV | 0.053 mV, slow | 0.053 mV, slow | 0.053 mV, slow | `wake` |
| Input offset sigma, 30 fixed-seed samples | at most 2.5 mV | 1.31 mV, slow | 2.01 mV, slow |  | `offset` |
| Active supply current (tt) | at most 600 uA | 185.6 uA | 187.9 uA |  | `wake` |
| Power-down current | 0.5 uA at tt, 5 uA at fast | 0.0013 uA tt, 0.176 uA fast | 0.0013 uA tt, 0.175 uA fast |  | `pd` |
| VREF droop in power-down, fast (stretch) | at most 2 mV/ms | 0.040 mV/ms | 0.029 mV/ms | 0.029 mV/ms (record) | `pd` |
| Reference start-up after a 100 us supply ramp | at most 20 us | 0 us | 0 us |  | `startup` |
| Sequencer bench failures and unknown outputs | 0 | 0 and 0 (RTL and gate netlist, one corner) |  |  | `seq` |
| Refresh step on VREF | at most 0.5 mV | 0.138 mV, fast | 0.153 mV, fast | 0.149 mV, fast; 0.264 mV in steady refresh (record) | `wake` |
| SMP high through the first refresh pulse (own) | at least 1.9 us | 2.008 us, slow | 2.008 us, slow |  | `wake` |
| Macro with gate-level sequencer, wake-up settling (own) | at most 20 us | 12.86 us, slow | 13.10 us, slow |  | `rewake` |
| Second wake-up after power-down from run (own) | at most 20 us | 15.23 us, tt | 11.87 us, slow |  | `rewake` |
| Current 5 to 8 us after power-down from run (own) | 0.5 uA at tt, 5 uA at fast | 0.0040 uA tt, 0.177 uA fast | 0.0052 uA tt, 0.177 uA fast |  | `rewake` |
| Late ripple after a 1 mV step, 4.7 to 100 nF (own) | at most 0.05 mV | 0.00007 mV, slow, 100 nF | 0.00008 mV, slow, 100 nF |  | `step` |
| Overshoot of a 1 mV step (own) | at most 0.18 mV | 0.00001 mV, slow, 100 nF | 0.00002 mV, slow, 100 nF |  | `step` |
| Model against transistors, wake-up settling | at most 15% | | | 5.61%, slow | `model` |
| Model against transistors, refresh step and VREF error (own) | at most 0.1 mV each | | | 0.016 mV, tt, and 0.0015 mV, fast | `model` |
| Refresh step that the model predicts (own) | at most 0.5 mV | | | 0.149 mV, fast | `model` |
| Routed sequencer, DRC and antenna violations | 0 | | 0 (run F) | | `flow` |
| Routed sequencer, setup and hold slack, slow | at least 0 ns | | 24.649 and 0.900 ns (run F) | | `flow` |
| Routed sequencer, setup and hold slack, fast | at least 0 ns | | 26.277 and 0.228 ns (run F) | | `flow` |

The drawn OTA core is 399.95 by 138.50 um (55 395 um2), `doc/plots/ota_layout.png`. Its own configuration passed DRC (Magic and the kit's KLayout deck), LVS and capacitance extraction in the `signoff run signoff/ota.toml` of 2026-12-24 on commit 7cb05b8, which also met its phase margin row on the extracted core. The `make crossings` run of 2026-12-24 on the same design ran the block benches at seven corner crossings with the extracted OTA and met every binding row; its table is in the design notes.

The buffer's supply rejection is its weakest figure: about 49 dB at 1 kHz, 14 dB at 100 kHz and 6 dB at 1 MHz, and a 100 mV supply step with 10 ns edges moves VREF by up to 60 mV on 4.7 nF (run D of the datasheet). No limit of the specification covers it, so filter VDD if your supply carries ripple above 100 kHz. The stretch row of 45 deg at 1 uF is missed (-1.6 deg at fast); the buffer is stable up to 920 nF and keeps 50 deg up to 164 nF at its worst corner. It stands in `signoff/pending` as the only open item.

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

`make layout` writes the OTA core's GDS to `build/layout/ota.gds` with the kit's Python (`$PYTHON_EXE`, which has the klayout module); `make layout-plot` draws it to `build/ota_layout.png`, of which `doc/plots/ota_layout.png` is a copy. `make crossings` runs each block's shortest bench once at each corner crossing and prints a table (a few minutes on 8 cores); it is not part of CI.

`make` builds the OTA layout, the gate-level sequencer (`build/wake_seq.v` and `build/wake_seq.spice`, synthesised by Yosys onto sky130_fd_sc_hd), the Icarus image that the wake bench runs through d_cosim and the model's Icarus image. `make flow` takes the sequencer through the stock OpenROAD flow into `build/flow/` and prints the routed violations and slacks; the `flow` bench runs it in CI. `make records` fits the model at each corner and writes its 10 ms records and plots to `build/records/` (about 5 minutes); `doc/plots/pd_record.png` is a copy of one. `make datasheet-curves` reruns the datasheet's benches and redraws its plots in `doc/plots/` (under 2 minutes on 8 cores). Neither runs in CI. `doc/plots/wake_tt.png` is a copy of the plot that `make wake` writes with `doc/plots/wake_plot.py`.
