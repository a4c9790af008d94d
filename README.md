# tough-hold

tough-hold is a sampled and buffered 0.9 V reference macro for an optical-transceiver PHY on SKY130. Every 100 us a bootstrapped NMOS switch samples the reference input onto a 5 pF MIM hold capacitor, and a four-stage OTA with hybrid cascode compensation buffers the held voltage onto VREF, which carries 4.7 nF to 100 nF of decoupling. In power-down every branch is cut. When PD is released, a small sequencer brings the macro back up in order (bias, OTA, sample, output) within the specification's 20 us.

```
 REFIN --[ sampler: bootstrapped NMOS, dummy, Ch ]-- VHOLD --(+)[ ota: 4-stage HCFC ]--+-- VREF -- ESR -- CL
                 ^ SMP                                     (-)-----------------------+
 [ beta_ref ]-IREF->[ bias_gen ]--VB1..VB4--> ota        ^ EN_OTA, EN_OUT
        ^ EN_BIAS        |--IOSC--> [ wake_osc ]--WCLK--> [ wake_seq ] <-- PD, SCLK
```

## Results

Every figure below comes from the transistor-level schematic. None comes from the model or an extracted layout, because neither exists yet. The figures are those of the `signoff run` inside the `.ci/run` of 2026-12-23 on a fresh clone (its `spec/values.csv`), at the corners of the configuration: tt (1.80 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 105 C, res and cap low). Each row's limit is the specification's, or, in the last six rows, the project's own limit for a case that the specification's rows leave open.

| Figure | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Phase margin, 4.7 to 100 nF, 5 and 50 mohm | at least 50 deg | 60.0 deg (100 nF) | 56.7 deg, fast, 100 nF | schematic, `loop` |
| Gain margin, 4.7 to 100 nF | at least 6 dB | 19.7 dB (100 nF) | 19.0 dB, fast, 100 nF | schematic, `loop` |
| Open-loop DC gain | at least 100 dB | 197.0 dB | 190.0 dB, fast | schematic, `loop` |
| Loop unity-gain frequency at 4.7 nF | at least 150 kHz | 301 kHz | 214 kHz, slow | schematic, `loop` |
| Phase margin at 1 uF (stretch) | at least 45 deg | -3.9 deg, missed | -4.5 deg, slow, missed | schematic, `loop` |
| Wake-up settling to 0.5 mV, 4.7 nF | at most 20 us | 7.9 us | 10.3 us, slow | schematic, `wake` |
| Systematic VREF error | at most 2 mV | 0.047 mV | 0.053 mV, slow | schematic, `wake` |
| Input offset sigma, 30 fixed-seed samples | at most 2.5 mV | 1.21 mV | 1.31 mV, slow | schematic, `offset` |
| Active supply current | at most 600 uA | 186 uA | (typical only) | schematic, `wake` |
| Power-down current | 0.5 uA at tt, 5 uA at fast | 0.0013 uA | 0.18 uA, fast | schematic, `pd` |
| VREF droop in power-down, fast (stretch) | at most 2 mV/ms | | 0.040 mV/ms, fast | schematic, `pd` |
| Reference start-up after a 100 us supply ramp | at most 20 us | 0 us | 0 us | schematic, `startup` |
| Sequencer bench failures and unknown outputs | 0 | 0 and 0 | (one corner) | RTL and gate netlist, `seq` |
| Refresh step on VREF | at most 0.5 mV | 0.17 mV | 0.19 mV, fast | schematic, `wake` |
| SMP high through the first refresh pulse | at least 1.9 us | 2.01 us | 2.01 us | schematic, `wake` |
| Macro with gate-level sequencer, wake-up settling | at most 20 us | 8.4 us | 9.5 us, slow | schematic, `rewake` |
| Second wake-up after power-down from run | at most 20 us | 8.5 us | 10.7 us, slow | schematic, `rewake` |
| Current 5 to 8 us after power-down from run | 0.5 uA at tt, 5 uA at fast | 0.004 uA | 0.18 uA, fast | schematic, `rewake` |

The model's agreement on wake-up settling and the sequencer's OpenROAD flow rows are not built yet. They stand in `signoff/pending`, with every other part still to come (the OTA layout, the model, the flow, the datasheet and three of the four planted faults).

## Using it

You need `signoff`, ngspice 45 with its d_cosim code models, Icarus Verilog, Yosys with `read_slang`, GNU make and Python 3 with the packages in `requirements.txt` (numpy, scipy, matplotlib and pytest, all from PyPI). The kit is sky130A under `PDK_ROOT`. `signoff` is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a clean run ends in SIGNOFF OPEN.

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
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/faults/` | planted faults, applied to a copy by `signoff run` |
| `doc/` | the design review, the design notes and the plots |

`make` builds the gate-level sequencer (`build/wake_seq.v` and `build/wake_seq.spice`, synthesised by Yosys onto sky130_fd_sc_hd) and the Icarus image that the wake bench runs through d_cosim. `doc/plots/wake_tt.png` is a copy of the plot that `make wake` writes with `doc/plots/wake_plot.py`.
