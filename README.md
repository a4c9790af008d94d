# tough-hold

tough-hold is a sampled and buffered 0.9 V reference macro for an optical-transceiver PHY on SKY130. Every 100 us a bootstrapped NMOS switch samples the reference input onto a 5 pF MIM hold capacitor, and a four-stage OTA with hybrid cascode compensation buffers the held voltage onto VREF, which carries 4.7 nF to 100 nF of decoupling. In power-down every branch is cut. When PD is released, a small sequencer brings the macro back up in order (bias, OTA, sample, output) within the specification's 20 us.

```
 REFIN --[ sampler: bootstrapped NMOS, dummy, Ch ]-- VHOLD --(+)[ ota: 4-stage HCFC ]--+-- VREF -- ESR -- CL
                 ^ SMP                                     (-)-----------------------+
 [ beta_ref ]-IREF->[ bias_gen ]--VB1..VB4--> ota        ^ EN_OTA, EN_OUT
        ^ EN_BIAS        |--IOSC--> [ wake_osc ]--WCLK--> [ wake_seq ] <-- PD, SCLK
```

## Results

The datasheet, `doc/datasheet.rst`, gives every figure as min, typical and max over the corners, with the curves, the noise estimate and the supply rejection. The table below gives the worst figure over the corners and loads of each row from three sources: the schematic of every block (run S3), all five analog blocks extracted from their drawn layouts (run E4), and the real-number model (run E4's `model` bench, which fits the model at each corner on the extractions). Both runs are of 2026-12-24 on the design of commit e53728b. Run S3 is `signoff sim signoff/tough_hold.toml ... --schematic` on the benches of the table, run E4 is the whole of `.ci/run` on a fresh clone of that commit, which runs `signoff run` on every configuration in `signoff/`; the design notes give both commands. Run F is `signoff sim signoff/tough_hold.toml flow` on commit a0c1d7e, the routed sequencer with its extracted parasitics, and run E4 gave the same figures. The corners are tt (1.80 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 105 C, res and cap low). Each row's limit is the specification's, or, where marked "own", the project's own limit for a case that the specification's rows leave open. A load current is positive when the load draws it from VREF. The rows of a drawn block alone come from its own configuration, with that block extracted and the others from their schematics. `doc/design_notes.rst` has the runs described, the drawn blocks, the reference driver's analysis, the model's fit, the corner crossings and the bench costs.

| Figure | Limit | Schematic, worst corner (run S3) | Five blocks extracted, worst corner (run E4) | Model, worst corner (run E4) | Bench |
| --- | --- | --- | --- | --- | --- |
| Phase margin, 4.7 to 100 nF, 5 and 50 mohm | at least 50 deg | 59.6 deg, fast, 100 nF | 61.6 deg, fast, 100 nF |  | `loop` |
| Gain margin, 4.7 to 100 nF | at least 6 dB | 11.0 dB, fast, 100 nF | 11.5 dB, fast, 100 nF |  | `loop` |
| Open-loop DC gain | at least 100 dB | 145.4 dB, fast | 145.1 dB, fast |  | `loop` |
| Loop unity-gain frequency at 4.7 nF | at least 150 kHz | 199.1 kHz, slow | 193.3 kHz, slow |  | `loop` |
| Phase margin at 1 uF (stretch) | at least 45 deg | 8.44 deg, fast, missed | 9.59 deg, fast, missed |  | `loop` |
| Phase margin with 100 uA drawn or returned, 4.7 to 100 nF (own) | at least 50 deg | 62.1 deg, fast, 100 nF, 100 uA drawn | 64.5 deg, fast, 100 nF, 100 uA drawn |  | `loop` |
| Gain margin with 100 uA drawn or returned (own) | at least 6 dB | 11.2 dB, fast, 100 nF, 100 uA drawn | 11.5 dB, fast, 100 nF, 100 uA drawn |  | `loop` |
| Unity-gain frequency at 4.7 nF with 100 uA drawn or returned (own) | at least 150 kHz | 198.6 kHz, slow, 100 uA drawn | 192.9 kHz, slow, 100 uA drawn |  | `loop` |
| Unity-gain frequency at 4.7 nF, mean less three sigma of 30 fixed-seed samples (own) | at least 150 kHz | 187.8 kHz, slow | 181.7 kHz, slow |  | `loop` |
| Supply current of the buffer alone, tt (own) | at most 270 uA | 190.5 uA | 196.5 uA |  | `loop` |
| Phase margin of the drawn core alone (`signoff/ota.toml`, run E4) | at least 50 deg |  | 61.6 deg, fast, 100 nF |  | `loop` |
| Drawn sampler alone: systematic VREF error, 4.7 nF (`signoff/sampler.toml`) | at most 2 mV | 0.098 mV, slow | 0.083 mV, fast |  | `wake` |
| Drawn wake oscillator alone: wake-up settling, 4.7 nF (`signoff/wake_osc.toml`) | at most 20 us | 9.88 us, slow | 10.7 us, slow |  | `wake` |
| Drawn reference alone: start-up after a supply ramp (`signoff/beta_ref.toml`) | at most 20 us | 0 us, tt | 0 us, tt |  | `startup` |
| Drawn reference alone: restart from an EN_BIAS edge at full supply (own) | at most 20 us | 1.08 us, slow | 1.26 us, slow |  | `restart` |
| Drawn bias generator alone: UGF at 4.7 nF (`signoff/bias_gen.toml`) | at least 150 kHz | 199.1 kHz, slow | 199.1 kHz, slow |  | `loop` |
| Drawn bias generator alone: UGF, mean less three sigma of 30 samples (own) | at least 150 kHz | 187.8 kHz, slow | 185.5 kHz, slow |  | `loop` |
| Drawn bias generator alone: wake clock cycles until VB1 to VB4 are within 1 mV after EN_OTA (own) | at most 20 cycles | 15.5 cycles, fast | 15.6 cycles, fast |  | `bias_settle` |
| Wake-up settling to 0.5 mV, 4.7 nF | at most 20 us | 9.88 us, slow | 11.6 us, slow | 11.27 us, slow | `wake` |
| Systematic VREF error | at most 2 mV | 0.098 mV, slow | 0.116 mV, slow | 0.115 mV, slow | `wake` |
| Input offset sigma, 30 fixed-seed samples | at most 2.5 mV | 1.80 mV, slow | 1.97 mV, slow |  | `offset` |
| Active supply current of the macro (tt) | at most 600 uA | 234.2 uA | 240.2 uA |  | `wake` |
| Power-down current | 0.5 uA at tt, 5 uA at fast | 0.0017 uA tt, 0.440 uA fast | 0.0017 uA tt, 0.439 uA fast |  | `pd` |
| VREF droop in power-down, fast (stretch) | at most 2 mV/ms | 0.057 mV/ms | 0.058 mV/ms |  | `pd` |
| Reference start-up after a 100 us supply ramp | at most 20 us | 0 us, tt | 0 us, tt |  | `startup` |
| Sequencer bench failures and unknown outputs | 0 | 0 and 0 (RTL and gate netlist, one corner) |  |  | `seq` |
| Refresh step on VREF (own) | at most 0.5 mV | 0.133 mV, tt | 0.140 mV, fast | 0.140 mV, fast | `wake` |
| SMP high through the first refresh pulse (own) | at least 1.9 us | 2.01 us, slow | 2.01 us, slow |  | `wake` |
| Macro with gate-level sequencer, wake-up settling (own) | at most 20 us | 9.96 us, slow | 11.6 us, slow |  | `rewake` |
| Second wake-up after power-down from run (own) | at most 20 us | 10.3 us, slow | 11.5 us, slow |  | `rewake` |
| Current 5 to 8 us after power-down from run (own) | 0.5 uA at tt, 5 uA at fast | 0.096 uA tt, 0.541 uA fast | 0.101 uA tt, 0.545 uA fast |  | `rewake` |
| Late ripple after a 1 mV step, 4.7 to 100 nF, with and without 100 uA of load (own) | at most 0.05 mV | 0.0000023 mV, slow, 100 nF | 0.0000041 mV, slow, 100 nF |  | `step` |
| Overshoot of a 1 mV step, with and without 100 uA of load (own) | at most 0.18 mV | 0.099 mV, fast, 100 nF, 100 uA returned | 0.081 mV, fast, 100 nF, 100 uA returned |  | `step` |
| Peak excursion in 100 uA load steps with 10 ns edges (own) | at most 10 mV | 0.807 mV, slow, 4.7 nF | 0.843 mV, slow, 4.7 nF |  | `load_step` |
| Time back within 0.5 mV after a load step (own) | at most 10 us | 0.107 us, slow, 4.7 nF | 0.109 us, slow, 4.7 nF |  | `load_step` |
| Ripple after the load steps (own) | at most 0.05 mV | 0.0000014 mV, slow, 100 nF | 0.0000013 mV, slow, 100 nF |  | `load_step` |
| Supply rejection at 100 kHz, holding, 4.7 and 100 nF (own) | at least 30 dB | 36.3 dB, tt, 100 nF | 36.8 dB, tt, 100 nF |  | `psrr` |
| Supply rejection at 1 MHz, holding (own) | at least 30 dB | 38.3 dB, slow, 4.7 nF | 36.2 dB, slow, 4.7 nF |  | `psrr` |
| Least supply rejection, 1 kHz to 100 MHz, holding (own) | at least 20 dB | 34.3 dB, slow, 100 nF | 31.6 dB, slow, 100 nF |  | `psrr` |
| Peak VREF excursion in a 100 mV supply step with 10 ns edges (own) | at most 10 mV | 1.49 mV, tt, 100 nF | 1.48 mV, tt, 100 nF |  | `supply_step` |
| Model against transistors, wake-up settling | at most 15% |  |  | 5.67%, tt | `model` |
| Model against transistors, refresh step and VREF error (own) | at most 0.1 mV each |  |  | 0.017 mV, tt, and 0.0028 mV, fast | `model` |
| Refresh step that the model predicts (own) | at most 0.5 mV |  |  | 0.140 mV, fast | `model` |
| Routed sequencer, DRC and antenna violations | 0 | | 0 (run F) | | `flow` |
| Routed sequencer, setup and hold slack, slow | at least 0 ns | | 24.649 and 0.900 ns (run F) | | `flow` |
| Routed sequencer, setup and hold slack, fast | at least 0 ns | | 26.277 and 0.228 ns (run F) | | `flow` |

Every analog block is drawn by its own `klayout.db` script on one shared module of kit devices. The OTA core is 469.03 by 184.81 um (86 679 um2), `doc/plots/ota_layout.png`; the sampler 64.69 by 50.26 um (3 251 um2), the reference 120.31 by 59.19 um (7 121 um2), the bias generator 96.53 by 69.17 um (6 677 um2) and the wake oscillator 56.77 by 28.98 um (1 645 um2), `doc/plots/blocks_layout.png`. In run E4 each block's own configuration passed DRC (Magic and the kit's KLayout deck), LVS and capacitance extraction and met its rows on its extraction, and the whole circuit met every row with all five extractions. The drawn oscillator runs slower than its schematic, so the wake-up at slow reads 11.6 us extracted against 9.88 us on the schematic. The `make crossings` run X2 of 2026-12-24 on commit c26f987, with only the OTA drawn, ran the block benches at seven corner crossings and met every binding row but one of the project's own: the first wake clock edge comes 3.40 us after the enable at slow, against the bias step's 2.7 us budget, which lengthens the wake-up without breaking it. The crossings were not rerun on the drawn blocks.

The buffer is a reference driver: it takes 100 uA of DC load either way at every locked load, with every loop and step row met, and rejects supply ripple by at least 31.6 dB from 1 kHz to 100 MHz at 4.7 and 100 nF with every block extracted. The stretch row of 45 deg at 1 uF is missed (9.6 deg at fast, four recorded attempts); the buffer keeps a phase margin above 0 up to 1 uF and 50 deg up to 142 nF at its worst corner. Both misses stand in `signoff/pending`, with the time of one `rewake` simulation, which is close to the 10 minutes that one simulation may take in CI, and the locked row of the assembled macro, which is not built yet.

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
| `layout/` | the layout scripts of the five drawn blocks (`klayout.db`) and the module of kit devices that they share |
| `signoff/` | the configurations, the locked limits and the list of open items |
| `crossings/` | the corner crossings and the script that runs them, outside CI |
| `tests/faults/` | planted faults, applied to a copy by `signoff run` |
| `doc/` | the datasheet, the design review, the design notes and the plots with their scripts |

`make layout` writes the five blocks' GDS to `build/layout/` with the kit's Python (`$PYTHON_EXE`, which has the klayout module); `make layout-plot` draws the OTA to `build/ota_layout.png` and the four other blocks to `build/blocks_layout.png`, of which `doc/plots/ota_layout.png` and `doc/plots/blocks_layout.png` are copies. `make crossings` runs each block's shortest bench once at each corner crossing, four simulations at a time, and prints a table (about 12 minutes on 8 cores); it is not part of CI.

`make` builds the five layouts, the gate-level sequencer (`build/wake_seq.v` and `build/wake_seq.spice`, synthesised by Yosys onto sky130_fd_sc_hd), the Icarus image that the wake bench runs through d_cosim and the model's Icarus image. `make flow` takes the sequencer through the stock OpenROAD flow into `build/flow/` and prints the routed violations and slacks; the `flow` bench runs it in CI. `make records` fits the model at each corner and writes its 10 ms records and plots to `build/records/` (about 5 minutes); `doc/plots/pd_record.png` is a copy of one. `make datasheet-curves` reruns the datasheet's benches and redraws its plots in `doc/plots/` (about 4 minutes on 8 cores). Neither runs in CI. `doc/plots/wake_tt.png` is a copy of the plot that `make wake` writes with `doc/plots/wake_plot.py`.
