# tough-hold

tough-hold is a sampled and buffered 0.9 V reference macro for an optical-transceiver PHY on SKY130. Every 100 us a bootstrapped NMOS switch samples the reference input onto a 5 pF MIM hold capacitor, and a four-stage OTA with hybrid cascode compensation buffers the held voltage onto VREF, which carries 4.7 nF to 100 nF of decoupling. In power-down every branch is cut. When PD is released, a small sequencer brings the macro back up in order (bias, OTA, sample, output) within the specification's 20 us.

```
 REFIN --[ sampler: bootstrapped NMOS, dummy, Ch ]-- VHOLD --(+)[ ota: 4-stage HCFC ]--+-- VREF -- ESR -- CL
                 ^ SMP                                     (-)-----------------------+
 [ beta_ref ]-IREF->[ bias_gen ]--VB1..VB4--> ota        ^ EN_OTA, EN_OUT
        ^ EN_BIAS        |--IOSC--> [ wake_osc ]--WCLK--> [ wake_seq ] <-- PD, SCLK
```

## Results

No figure comes from the model, which is not built yet. Each row gives the worst figure over the corners and loads of its row, once from the schematic of every block (run S) and once with the OTA extracted from its drawn layout and the other blocks from their schematics (run E). Both runs are of 2026-12-24 on the design of commit 7cb05b8: run S is `signoff sim signoff/tough_hold.toml loop offset wake pd startup step rewake seq --schematic -j 7`, run E is `signoff run signoff/tough_hold.toml`. The corners are tt (1.80 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 105 C, res and cap low). Each row's limit is the specification's, or, where marked "own", the project's own limit for a case that the specification's rows leave open. `doc/design_notes.rst` has the same table with the runs described, the corner crossings and the bench costs.

| Figure | Limit | Schematic, worst corner (run S) | Extracted OTA, worst corner (run E) | Bench |
|---|---|---|---|---|
| Phase margin, 4.7 to 100 nF, 5 and 50 mohm | at least 50 deg | 65.4 deg, fast, 100 nF | 66.5 deg, fast, 100 nF | `loop` |
| Gain margin, 4.7 to 100 nF | at least 6 dB | 17.3 dB, fast, 100 nF | 17.7 dB, fast, 100 nF | `loop` |
| Open-loop DC gain | at least 100 dB | 190.0 dB, fast | 189.9 dB, fast | `loop` |
| Loop unity-gain frequency at 4.7 nF | at least 150 kHz | 170.7 kHz, slow | 165.6 kHz, slow | `loop` |
| Phase margin at 1 uF (stretch) | at least 45 deg | -4.5 deg, fast, missed | -1.6 deg, fast, missed | `loop` |
| Phase margin of the drawn core alone (`signoff/ota.toml`) | at least 50 deg | | 66.5 deg, fast, 100 nF | `loop` |
| Wake-up settling to 0.5 mV, 4.7 nF | at most 20 us | 10.19 us, slow | 10.24 us, slow | `wake` |
| Systematic VREF error | at most 2 mV | 0.053 mV, slow | 0.053 mV, slow | `wake` |
| Input offset sigma, 30 fixed-seed samples | at most 2.5 mV | 1.31 mV, slow | 2.01 mV, slow | `offset` |
| Active supply current (tt) | at most 600 uA | 185.6 uA | 187.9 uA | `wake` |
| Power-down current | 0.5 uA at tt, 5 uA at fast | 0.0013 uA tt, 0.176 uA fast | 0.0013 uA tt, 0.175 uA fast | `pd` |
| VREF droop in power-down, fast (stretch) | at most 2 mV/ms | 0.040 mV/ms | 0.029 mV/ms | `pd` |
| Reference start-up after a 100 us supply ramp | at most 20 us | 0 us | 0 us | `startup` |
| Sequencer bench failures and unknown outputs | 0 | 0 and 0 (RTL and gate netlist, one corner) | | `seq` |
| Refresh step on VREF | at most 0.5 mV | 0.138 mV, fast | 0.153 mV, fast | `wake` |
| SMP high through the first refresh pulse (own) | at least 1.9 us | 2.008 us, slow | 2.008 us, slow | `wake` |
| Macro with gate-level sequencer, wake-up settling (own) | at most 20 us | 12.86 us, slow | 13.10 us, slow | `rewake` |
| Second wake-up after power-down from run (own) | at most 20 us | 15.23 us, tt | 11.87 us, slow | `rewake` |
| Current 5 to 8 us after power-down from run (own) | 0.5 uA at tt, 5 uA at fast | 0.0040 uA tt, 0.177 uA fast | 0.0052 uA tt, 0.177 uA fast | `rewake` |
| Late ripple after a 1 mV step, 4.7 to 100 nF (own) | at most 0.05 mV | 0.00007 mV, slow, 100 nF | 0.00008 mV, slow, 100 nF | `step` |
| Overshoot of a 1 mV step (own) | at most 0.18 mV | 0.00001 mV, slow, 100 nF | 0.00002 mV, slow, 100 nF | `step` |

The drawn OTA core is 399.95 by 138.50 um (55 395 um2), `doc/plots/ota_layout.png`. Its own configuration passed DRC (Magic and the kit's KLayout deck), LVS and capacitance extraction in the `signoff run signoff/ota.toml` of 2026-12-24 on commit 7cb05b8, which also met its phase margin row on the extracted core. The `make crossings` run of 2026-12-24 on the same design ran the block benches at seven corner crossings with the extracted OTA and met every binding row; its table is in the design notes.

The model's agreement on wake-up settling and the sequencer's OpenROAD flow rows are not built yet. They stand in `signoff/pending`, with every other part still to come (the model, the flow, the datasheet, the logic fault and the model fault).

## Using it

You need `signoff`, ngspice 45 with its d_cosim code models, Icarus Verilog, Yosys with `read_slang`, Magic, netgen, KLayout with a Python that has its klayout module (`$PYTHON_EXE`), GNU make and Python 3 with the packages in `requirements.txt` (numpy, scipy, matplotlib and pytest, all from PyPI). The kit is sky130A under `PDK_ROOT`. `signoff` is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a clean run ends in SIGNOFF OPEN.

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
| `benches/` | ngspice decks of the sign-off benches, block decks in `benches/blocks/`, and the sequencer bench in `benches/seq/` |
| `measure/` | Python that turns each deck's record into figures, with its tests |
| `layout/` | the layout script of the drawn OTA core (`klayout.db`) |
| `signoff/` | the configurations, the locked limits and the list of open items |
| `crossings/` | the corner crossings and the script that runs them, outside CI |
| `tests/faults/` | planted faults, applied to a copy by `signoff run` |
| `doc/` | the design review, the design notes and the plots |

`make layout` writes the OTA core's GDS to `build/layout/ota.gds` with the kit's Python (`$PYTHON_EXE`, which has the klayout module); `make layout-plot` draws it to `build/ota_layout.png`, of which `doc/plots/ota_layout.png` is a copy. `make crossings` runs each block's shortest bench once at each corner crossing and prints a table (a few minutes on 8 cores); it is not part of CI.

`make` builds the OTA layout, the gate-level sequencer (`build/wake_seq.v` and `build/wake_seq.spice`, synthesised by Yosys onto sky130_fd_sc_hd) and the Icarus image that the wake bench runs through d_cosim. `doc/plots/wake_tt.png` is a copy of the plot that `make wake` writes with `doc/plots/wake_plot.py`.
