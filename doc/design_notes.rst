Design notes
============

These notes keep what the transistor-level design of tough-hold met on the
way: each design failure with its cause and fix, the figure of every row from
the schematic and from the extracted OTA, the drawn core, the corner
crossings, the sequencer's constraints, and what each bench costs. No figure here comes from a model; the
real-number model is not built yet.

The figures come from these runs, all of 2026-12-24 on the design of commit
7cb05b8 (Cc/2 = 20 pF, RD2 = 150 kohm):

* Run S: ``signoff sim signoff/tough_hold.toml loop offset wake pd startup
  step rewake seq --schematic -j 7``, every block from its schematic.
* Run E: ``signoff run signoff/tough_hold.toml``, with the OTA extracted from
  ``build/layout/ota.gds`` (wiring capacitance only) and the other blocks
  (``beta_ref``, ``bias_gen``, ``wake_osc``, ``sampler`` and the standard
  cells of the sequencer) from their SPICE, as the run's notes list them.
  signoff words every figure of this configuration as "on the schematic";
  its notes are what tell which cells were extracted.
* Run A: ``signoff run signoff/ota.toml``, the drawn core alone.
* Run X: ``make crossings``, with the OTA extracted as in run E.

Schematic and extracted figures
-------------------------------

Each figure is the worst over the corners tt, slow and fast and over the
loads of the row. The corners are tt (1.80 V, 27 C), slow (ss, 1.62 V, -40 C,
res and cap high) and fast (ff, 1.98 V, 105 C, res and cap low).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, run S
     - Extracted OTA, run E
   * - ``phase_margin``
     - at least 50 deg
     - 65.4 deg, fast, 100 nF
     - 66.5 deg, fast, 100 nF
   * - ``gain_margin``
     - at least 6 dB
     - 17.3 dB, fast, 100 nF
     - 17.7 dB, fast, 100 nF
   * - ``dc_gain``
     - at least 100 dB
     - 190.0 dB, fast
     - 189.9 dB, fast
   * - ``unity_gain_frequency``
     - at least 150 kHz
     - 170.7 kHz, slow
     - 165.6 kHz, slow
   * - ``phase_margin_1u`` (stretch)
     - at least 45 deg
     - -4.5 deg, fast, missed
     - -1.6 deg, fast, missed
   * - ``ota_phase_margin`` (``signoff/ota.toml``)
     - at least 50 deg
     - (extracted only)
     - 66.5 deg, fast, 100 nF, run A
   * - ``wake_settle``
     - at most 20 us
     - 10.19 us, slow
     - 10.24 us, slow
   * - ``vref_error_tt``
     - at most 2 mV
     - 0.047 mV, tt
     - 0.047 mV, tt
   * - ``vref_error``
     - at most 2 mV
     - 0.053 mV, slow
     - 0.053 mV, slow
   * - ``active_current``
     - at most 600 uA
     - 185.6 uA, tt
     - 187.9 uA, tt
   * - ``offset_sigma``
     - at most 2.5 mV
     - 1.31 mV, slow
     - 2.01 mV, slow
   * - ``pd_current_tt``
     - at most 0.5 uA
     - 0.0013 uA
     - 0.0013 uA
   * - ``pd_current_fast``
     - at most 5 uA
     - 0.176 uA
     - 0.175 uA
   * - ``pd_droop`` (stretch)
     - at most 2 mV/ms
     - 0.040 mV/ms, fast
     - 0.029 mV/ms, fast
   * - ``bias_startup``
     - at most 20 us
     - 0 us
     - 0 us
   * - ``sequencer_bench``, ``sequencer_reset``
     - 0
     - 0 and 0 (RTL and gate netlist, one corner)
     - (no analog block)
   * - ``refresh_step``
     - at most 0.5 mV
     - 0.138 mV, fast
     - 0.153 mV, fast
   * - ``refresh_follow``
     - at least 1.9 us
     - 2.008 us, slow
     - 2.008 us, slow
   * - ``top_settle``
     - at most 20 us
     - 12.86 us, slow
     - 13.10 us, slow
   * - ``rewake_settle``
     - at most 20 us
     - 15.23 us, tt
     - 11.87 us, slow
   * - ``rewake_pd_current_tt``
     - at most 0.5 uA
     - 0.0040 uA
     - 0.0052 uA
   * - ``rewake_pd_current_fast``
     - at most 5 uA
     - 0.177 uA
     - 0.177 uA
   * - ``step_ripple`` (own row)
     - at most 0.05 mV
     - 0.00007 mV, slow, 100 nF
     - 0.00008 mV, slow, 100 nF
   * - ``step_overshoot`` (own row)
     - at most 0.18 mV
     - 0.00001 mV, slow, 100 nF
     - 0.00002 mV, slow, 100 nF
   * - ``model_wake``
     - at most 15 %
     - (the model bench runs the extracted OTA)
     - 5.61 %, slow (see Real-number model)
   * - ``model_refresh_step`` and ``model_vref_error`` (own rows)
     - at most 0.1 mV
     -
     - 0.016 mV, tt, and 0.0015 mV, fast
   * - ``model_refresh_band`` (own row)
     - at most 0.5 mV
     -
     - 0.149 mV, fast (model)
   * - ``flow_violations`` and the four slack rows
     - 0, and at least 0 ns
     - (routed sequencer, see Sequencer constraints)
     - (routed sequencer, see Sequencer constraints)

Against the design before the change of Cc/2 and RD2 (Cc/2 = 16 pF, RD2 =
200 kohm), whose schematic with estimated wire loads gave 56.7 deg and
19.0 dB at fast and 100 nF in the CI run of 2026-12-23, the extraction of that
drawn core gave 57.7 deg (fast, 100 nF) and 15.7 dB (fast, 4.7 nF) with the
loop bench (a hand run of ``signoff sim signoff/tough_hold.toml loop``). The
wiring adds 4.1 pF in all, mostly on nodes that the compensation already
loads, and the phase margin did not fall; the gain margin at 4.7 nF fell by
3.3 dB. The change of Cc/2 and RD2 came from the crossings (see below).

The offset sigma rose from 1.31 to 2.01 mV at slow in the extraction. The
drawn pair is eight fingers of 5 um a device, where the schematic has one
40 um device, and the kit's mismatch for a 5 um finger is larger: a hand run
of the offset bench at tt with only the schematic's pair split into eight
5 um fingers gave 1.54 mV against 1.21 mV (``signoff sim ... offset
--schematic --corner tt``). The sources and mirror are drawn as fingers too.
The row keeps 0.49 mV in hand.

The ``rewake_settle`` figures at tt differ between runs S and E (15.2 and
7.8 us), more than any other row. The second wake-up starts from the state
that power-down left on the stage nodes; the cause of the spread was not
traced. Both stay under 20 us, and this row has the smallest margin of the
settling rows.

The offset bench without mismatch (a hand run of ``benches/offset.spice`` on
the schematic of 2026-12-23) gave a systematic offset of 2.9 uV at tt, 1.9 uV
at slow and 6.5 uV at fast. Stage 2's input device is a replica of the stage
1 mirror at the same current density, so the balance level of the folded
cascode and the level that stage 2 needs are both one VGS and move together.

Drawn OTA core
--------------

``layout/ota.py`` draws the whole ``ota`` subcircuit from the kit's layers with
``klayout.db``; ``make layout`` writes ``build/layout/ota.gds``. The cell is
399.95 by 138.50 um, 55 395 um2 (run A's ``ota.area_um2``), most of it the two
Cc/2 plates.

.. image:: plots/ota_layout.png

(``doc/plots/ota_layout.png`` is a copy of what ``make layout-plot`` writes with
``doc/plots/layout_plot.py``.)

Matching as drawn: the lvt input pair in common centroid, eight 5 um fingers a
device, ABBA over BAAB in two rows on a shared tail, with end dummies; the PMOS
sources M3 and M4 in ABBA BAAB with end dummies and M12 beside them; the NMOS
mirror M9 and M10 in ABBA in one island with M14, M11 beside it, end dummies
on both sides; the current buffers M5 and M6, M7 and M8 in matched pairs; the two Cc/2 mirrored about the pair's
axis, bottom plates joined below them on OUT; RD1 and RD2 as ``res_high_po``
serpentines; CD1 and CD2 with their bottom plates on the stage outputs; a
substrate ring and n-well rings; ports labelled on metal. Every dummy has its
gate, drain and source on one net behind a diffusion break, so LVS does not
keep it as a device.

Run A: drc passed with no violation (Magic's full rules and the kit's KLayout
deck; density rules and antenna rules were not run, as its notes say), lvs
matched 40 devices and 11 ports, pex extracted 4098 fF of wiring
capacitance and no resistance, and ``ota_phase_margin`` was met at every
corner. The layout fault ``cc_strap_wrong_net`` (a Cc/2 strap landed on the
other folding node) was caught by lvs.

Corner crossings
----------------

``make crossings`` (run X, outside CI) runs each block's shortest bench once
at each crossing, two simulations at a time, with the OTA extracted. It took
276 s of wall time and 565 s of CPU for 38 runs, and met every binding row.
The stretch row ``phase_margin_1u`` was missed at every crossing, as at the
corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Loop: PM and GM at worst load, UGF at 4.7 nF
     - Wake: settle, VREF error, refresh step
     - Wake clock period, first edge
     - Sampler injection, droop
     - Start-up
   * - slow and hot
     - ss, 1.62 V, 105 C, res and cap high
     - 74.8 deg, 20.0 dB, 171.9 kHz
     - 9.45 us, 0.084 mV, 0.071 mV
     - 311.7 ns, 0.98 us
     - -0.010 mV, -1.45 mV/ms
     - 0 us
   * - fast and hot at low supply, fastest clock
     - ff, 1.62 V, 105 C, res and cap low
     - 64.2 deg, 17.2 dB, 299.8 kHz
     - 6.28 us, 0.078 mV, 0.118 mV
     - 196.5 ns, 0.70 us
     - 0.029 mV, -1.82 mV/ms
     - 0 us
   * - fast and cold
     - ff, 1.98 V, -40 C, res and cap low
     - 64.2 deg, 16.6 dB, 308.8 kHz
     - 6.82 us, 0.080 mV, 0.194 mV
     - 194.2 ns, 0.93 us
     - -0.052 mV, -0.60 mV/ms
     - 0 us
   * - passives against transistors
     - ss, 1.62 V, -40 C, res and cap low
     - 57.5 deg, 15.0 dB, 289.8 kHz
     - 6.64 us, 0.053 mV, 0.130 mV
     - 194.1 ns, 1.05 us
     - -0.022 mV, -0.60 mV/ms
     - 0 us
   * - passives against transistors
     - ff, 1.98 V, 105 C, res and cap high
     - 76.7 deg, 16.9 dB, 180.1 kHz
     - 10.00 us, 0.055 mV, 0.107 mV
     - 335.7 ns, 0.96 us
     - 0.026 mV, -1.45 mV/ms
     - 0 us
   * - slowest clock
     - slow (ss, 1.62 V, -40 C, res and cap high)
     - 71.7 deg, 18.6 dB, 165.6 kHz
     - 10.24 us, 0.053 mV, 0.076 mV
     - 308.6 ns, 1.49 us
     - -0.029 mV, -0.48 mV/ms
     - 0 us
   * - slowest clock at high supply
     - ss, 1.98 V, -40 C, res and cap high
     - 74.0 deg, 19.0 dB, 181.1 kHz
     - 10.69 us, 0.065 mV, 0.106 mV
     - 309.8 ns, 1.31 us
     - -0.041 mV, -0.48 mV/ms
     - 0 us

The wake clock stayed inside 194 to 336 ns over the crossings, against the
117.6 to 555.6 ns that the sequencer's step counts are sized for, and eleven
time constants of the sample fitted in the six WCLK cycles of the sample step
at every crossing. The 1 ms supply ramp (``startup_ramp``) gave 0 us at tt,
slow and fast: the reference current is within 5 % of its final value by the
end of the ramp.

The first run of the crossings, on the drawn core with Cc/2 = 16 pF, missed
``phase_margin`` at ss with res and cap low: 46.7 deg at 100 nF. That case is
mended in the circuit (see Phase margin at ss with res and cap low, below) and
its figure is held by the row ``phase_margin`` at that crossing in run X.

Sequencer constraints
---------------------

``make flow`` takes the sequencer through the kit's stock OpenROAD flow
(``$FLOW_HOME``, platform sky130hd) with ``flow/run.sh``, into
``build/flow/``. The flow synthesises ``rtl/wake_seq.sv`` with its own Yosys
script, reading the RTL through slang. The arming latch is read as a black box
and ``flow/latch.tcl`` retypes it as ``sky130_fd_sc_hd__dlrtn_1``, as the
Makefile's synthesis does, because generic latch mapping folds the reset into
the gate. The script stops if the final netlist has no dlrtn cell named
``arming``. The flow repairs timing at both Liberty corners (``CORNERS = slow
fast``) with a hold margin of 0.1 ns. The routed die is 41.25 by 41.25 um and
holds 84 cells, not counting fill and taps, at 67 % utilisation.

After routing, OpenSTA times the final netlist with the flow's extracted
parasitics, loading one Liberty file at a time, with the clocks propagated.
Each corner's report in ``build/flow/sta/`` begins with ``check_setup
-verbose`` and then lists every endpoint with its slack (``report_checks
-unconstrained -format end``). ``measure/flow.py`` reads these reports, the
router's DRC report and its metrics. It fails without printing a figure on any
finding of ``check_setup``, an unconstrained endpoint, a DRC count that the
metrics do not confirm, or a line that it does not understand.

The constraints are in ``flow/constraint.sdc``.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - WCLK
     - clock, 115 ns period
     - The wake clock reaches 8.5 MHz (117.6 ns) at its fastest corner.
   * - SCLK
     - clock, 100 us period, high from 0 to 2 us
     - The sample clock is the active-low gate of the arming latch and is
       also gated into SMP.
   * - Clock latency
     - propagated after the clock tree, no source latency
     - Both clocks enter at the sequencer's own pins, and the port delays
       count from those pins.
   * - Clock uncertainty
     - WCLK 2.0 ns setup, 0.1 ns hold, none on SCLK
     - The setup figure covers the cycle jitter of the relaxation oscillator.
       SCLK appears only in the crossings, which are bounded by delays.
   * - Derate
     - 0.95 early, 1.05 late, on cells and nets
     - The specification times the flow with a 5 % derate.
   * - Input drive
     - ``inv_1`` on WCLK, ``buf_2`` on PD and SCLK
     - WCLK comes from the oscillator's output inverter, PD and SCLK from the
       integrator's logic.
   * - Output load
     - 0.25 pF on EN_BIAS, 0.05 pF on the other outputs
     - EN_BIAS also drives the start-up capacitor of ``beta_ref`` (about
       0.2 pF). The other enables drive a few gates and about 20 fF of wire.
   * - PD
     - input delay of 23 ns (max) and 0 (min) on WCLK
     - PD is the asynchronous reset of the synchroniser, so recovery and
       removal are timed from it. A fifth of the period is left for its path
       outside the sequencer.
   * - Outputs
     - output delay of 23 ns (max) and 0 (min) on WCLK, on every output
     - The enables go to analog blocks with no clock, and a fifth of the
       period is left for their wiring.
   * - Internal reset
     - recovery and removal on WCLK
     - ``released`` clears the step and count flops and is timed like any
       other WCLK path.
   * - Crossings between WCLK and SCLK
     - ``set_max_delay 50`` and ``set_min_delay 0`` with
       ``-ignore_clock_latency``, both ways
     - The clocks are unrelated. The run decode must reach the latch reset,
       and SCLK and the latch must reach SMP, within 50 ns. After the output
       delay SMP follows each SCLK edge within 27 ns, far inside the 100 ns
       that ``refresh_follow`` lets the 2 us pulse lose. The zero minimum
       keeps the hold side constrained rather than cut.
   * - False paths
     - none
     -

The figures below come from ``signoff sim signoff/tough_hold.toml flow`` of
2026-12-24 on commit a0c1d7e. They are from the routed layout, with the
parasitics that OpenROAD extracted and the cells' Liberty timing; no
transistor-level simulation is involved.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Worst endpoint
   * - ``violations``
     - at most 0
     - 0
     - router DRC and antenna nets
   * - ``setup_slack_slow_ns`` (``ss_n40C_1v60``)
     - at least 0 ns
     - 24.649 ns
     - SMP from SCLK, the crossing bound
   * - ``hold_slack_slow_ns``
     - at least 0 ns
     - 0.900 ns
     - removal at the step flops
   * - ``setup_slack_fast_ns`` (``ff_n40C_1v95``)
     - at least 0 ns
     - 26.277 ns
     - SMP from SCLK, the crossing bound
   * - ``hold_slack_fast_ns``
     - at least 0 ns
     - 0.228 ns
     - ``count[2]`` D input

The worst setup figure is the SCLK crossing into SMP. Paths timed on WCLK
alone have more than 63 ns of slack. Both corners are at -40 C, because these
cells are slowest cold at 1.60 V and fastest cold at 1.95 V. A hand run of
``flow/corner_sta.tcl`` on the same layout at 100 C gave 24.959 ns of setup
slack with ``ss_100C_1v60`` and 0.247 ns of hold slack with ``ff_100C_1v95``.
The kit has no Liberty at the macro's own supply ends, so the slow corner is
20 mV below 1.62 V and the fast corner is 30 mV below 1.98 V. The flow's final
report shows no slew, capacitance or fanout violation.

Note that the flow's netlist comes from its own synthesis of the RTL, and not
from ``build/wake_seq.v``, the gate netlist that the ``seq``, ``pd`` and
``rewake`` benches simulate. Both carry the same dlrtn latch. The hold repair
put delay cells on PD, on ``released`` and between the two synchroniser
stages. The one between the stages takes about 1 ns from the 115 ns that the
second stage has to resolve.

Real-number model
-----------------

``model/th_model.sv`` is the macro as real-number SystemVerilog around the
sequencer RTL (``rtl/wake_seq.sv``), simulated in Icarus with a 1 ns step.
``model/th_model_tb.sv`` drives PD and SCLK as the wake deck does and writes a
record in the wake deck's columns, so ``measure/wake.py`` reads the model and
the transistors alike. Each part of the model is one equation:

* Wake clock: the first WCLK edge comes ``first_edge_us`` after OSC_EN rises,
  then edges follow every ``wclk_period_ns``. The period that begins on the
  edge raising EN_OTA is longer by ``stall_ns``, because the buffer's stages
  draw on VB1 and VB2 as they start.
* Sampler: VHOLD steps by ``kick_mv`` as SMP closes, tracks REFIN as
  dV/dt = (REFIN - VHOLD) / ``track_tau_ns`` while SMP is high, steps by
  ``inject_mv`` as SMP opens, and moves at ``hold_droop_mv_per_ms`` in hold
  (``pd_vhold_mv_per_ms`` with the bias off).
* Buffer: with the output stage on, and after ``output_delay_ns``, VREF
  follows VHOLD + ``offset_mv`` through a loop gain wu / s / (1 + s / p2) in
  unity gain, wu = 2 pi ``settle_khz``, p2 = wu / tan(90 deg - ``pm_deg``),
  with its slope limited to ``slew_v_per_us``. The internal node is clamped
  within one slew step of VREF, so a slewing buffer does not wind up. With the
  output stage off VREF moves at ``pd_vref_mv_per_ms``.

The ``model`` bench (``python3 -m model.bench``) runs seven decks at its
corner through signoff's header and netlist, three at a time, each ngspice
run on one thread: the wake deck (transistors), ``sampler_step``,
``wake_osc_clock``, ``ota_slew``, ``loop`` (4.7 nF, 5 mohm), ``offset`` (no
mismatch) and ``pd_droop``. ``measure/model.py`` fits the parameters, the
model runs the wake-up, and both records are read by the same code.

.. list-table:: Model parameters and the decks that give them
   :header-rows: 1

   * - Parameter
     - Deck and figure
     - tt
     - slow
     - fast
   * - ``first_edge_us``
     - ``wake_osc_clock``, EN_BIAS to first WCLK rise
     - 1.431
     - 2.346
     - 0.914
   * - ``wclk_period_ns``
     - ``wake_osc_clock``, mean of eight periods
     - 248.9
     - 308.7
     - 198.0
   * - ``stall_ns``
     - ``wake_osc_clock``, period stretch at the buffer's enable
     - 441.6
     - 548.0
     - 328.9
   * - ``track_tau_ns``
     - ``sampler_step``, 3 to 7 time constants of the wake sample
     - 58.4
     - 66.3
     - 54.6
   * - ``kick_mv``
     - ``sampler_step``, peak of VHOLD as SMP closes
     - -1.850
     - -1.215
     - -2.237
   * - ``inject_mv``
     - ``sampler_step``, VHOLD step as SMP opens
     - -0.021
     - -0.029
     - +0.047
   * - ``hold_droop_mv_per_ms``
     - ``sampler_step``, 3.6 to 93.6 us
     - -0.529
     - -0.475
     - -1.817
   * - ``offset_mv``
     - ``offset``, no mismatch
     - -0.0013
     - -0.0015
     - -0.0015
   * - ``output_delay_ns``
     - ``ota_slew``, EN_OUT to 2% of the step
     - 43.9
     - 11.1
     - 3.8
   * - ``slew_v_per_us``
     - ``ota_slew``, fitted
     - 0.084
     - 0.072
     - 0.242
   * - ``settle_khz``
     - ``ota_slew``, fitted
     - 238.5
     - 267.8
     - 332.9
   * - ``pm_deg``
     - ``loop``, 4.7 nF and 5 mohm
     - 88.4
     - 88.6
     - 88.0
   * - ``pd_vref_mv_per_ms``
     - ``pd_droop``, 10 to 50 us
     - +0.0002
     - -0.000002
     - -0.0288
   * - ``pd_vhold_mv_per_ms``
     - ``pd_droop``, 10 to 50 us
     - -0.525
     - -0.470
     - -1.672

The slew rate and ``settle_khz`` are fitted together, by least squares, so
that a slew-limited first-order loop crosses 50% down to 0.5% of the large
step at the times that ``ota_slew`` shows. The loop's small-signal crossover
is not used for wu: at slow it is 165.6 kHz, but the large step settles as if
it were 268 kHz, because the class-AB output stage gains current with the
signal. ``pd_droop`` holds VREF with the output stage off, and its
-0.0288 mV/ms at fast agrees with the ``pd`` bench's 0.029 mV/ms, while the
sampler's hold droop (-1.8 mV/ms) would have been 60 times off.

.. list-table:: Model against transistors, CL 4.7 nF, ESR 5 mohm (model bench, extracted OTA)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Settle time, model / transistors (us)
     - 8.217 / 8.100
     - 9.661 / 10.235
     - 5.848 / 6.114
   * - ``wake_error_pct`` (row 15 %)
     - 1.45
     - 5.61
     - 4.36
   * - Refresh step, model / transistors (mV)
     - 0.110 / 0.126
     - 0.084 / 0.076
     - 0.149 / 0.153
   * - ``refresh_step_difference_mv`` (own row 0.1 mV)
     - 0.016
     - 0.008
     - 0.003
   * - VREF error, model / transistors (mV)
     - -0.0478 / -0.0474
     - -0.0531 / -0.0526
     - -0.0430 / -0.0446
   * - ``vref_error_difference_mv`` (own row 0.1 mV)
     - 0.0004
     - 0.0005
     - 0.0015

The run is ``signoff sim signoff/tough_hold.toml model --corner C`` for each
corner, 2026-12-24, on the design of commit 56bbfaa. At slow the model settles 0.57 us
early. There the transistors' VREF approaches its band in bursts (see Steps
on VREF during the output step), which a single closed-loop rate does not
follow.

A charge injection 20 times too large would move the VREF error by about
0.4 mV and the refresh step by more, so the two rows of the project's own on
the differences catch what the 15 % row cannot. The planted fault
``sampler_switch_width`` draws the sampling switch at W = 8.4 um instead of
0.84 um. It is caught by the row ``model_refresh_band`` on the refresh step
that the model predicts: a hand run of the model bench at tt on a patched
copy gave 1.92 mV against 0.5 mV (kick +2.08 mV, injection -2.03 mV). The
model followed the fault, with differences of 0.044 mV on the refresh step
and 0.012 mV on the error.

Ten-millisecond records
~~~~~~~~~~~~~~~~~~~~~~~

``make records`` fits the model at each corner through the ``model`` bench,
then runs 10 ms in power-down from VREF = VHOLD = 0.9 V and a wake-up followed
by 100 refresh periods. The run of 2026-12-24 on commit a7fdb45 took 4 min
55 s of wall time and 6 min 28 s of CPU, and no corner failed. Every figure
is from the model.

.. list-table:: Model records, CL 4.7 nF
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - VREF droop in power-down, 0.1 to 10 ms (mV/ms)
     - +0.0002
     - -0.000002
     - -0.0288
   * - VREF change over 10 ms of power-down (mV)
     - +0.002
     - -0.00002
     - -0.288
   * - VHOLD droop in power-down (mV/ms)
     - -0.525
     - -0.470
     - -1.672
   * - VREF error over 100 refresh periods (mV)
     - -0.048
     - -0.053
     - -0.044
   * - Drift of the period mean, first to last period (mV)
     - -0.0003
     - -0.0003
     - -0.0007
   * - Largest refresh step in 100 periods (mV)
     - 0.145
     - 0.116
     - 0.264

The largest refresh step of the record is larger than the wake bench's, 0.264
against 0.153 mV at fast. The wake bench's settled period follows a hold of
only 23 us after the wake sample, while every later refresh follows 98 us of
hold droop, which at fast is 0.18 mV. The steady-state step still lies inside
the 0.35 mV budget and the 0.5 mV settling band. ``doc/plots/pd_record.png`` is
a copy of the power-down plot that ``make records`` writes.

Cost of the benches
-------------------

One ngspice run takes one thread. CPU time (user) of ``signoff sim
signoff/tough_hold.toml BENCH --corner tt -j 1`` with the OTA extracted,
2026-12-24, from ``/usr/bin/time``: ``loop`` 20.5 s for eight load points,
``step`` 19.2 s for six load points, ``offset`` 12.3 s for 30 samples,
``wake`` 48.8 s, ``pd`` 4.8 s, ``startup`` 5.4 s, ``seq`` 1.1 s (Icarus, RTL
and gate netlist) and ``rewake`` 214.8 s. The ``rewake`` bench dominates,
because it runs the sequencer as transistors with a 2 ns step limit. Run E
took 338 s of wall time and 1087 s of CPU on 8 cores (294 s for the rows,
43 s for the faults); run A took 14 s.

The ``model`` bench took 79.2 s of CPU at tt, 72.4 s at slow and 79.8 s at
fast (``/usr/bin/time`` on ``signoff sim ... model --corner C``, 2026-12-24),
and about 50 s of wall time each, with three ngspice runs at a time. The
transistors' wake deck is most of it.

``make -s flow`` from an empty ``build/`` took 58.8 s of wall time and 71.7 s
of CPU (62.5 s user, 9.2 s system) on 2026-12-24, with the flow on two
threads. The ``flow`` bench in ``signoff sim`` took 62.8 s of wall time.

The whole of ``.ci/run`` on a fresh clone of commit bad4677 in a folder with
capitals, with an empty HOME, took 485 s of wall time and 1307 s of CPU on
8 cores on 2026-12-24. It ended in SIGNOFF PASS for ``signoff/ota.toml`` and
SIGNOFF OPEN for ``signoff/tough_hold.toml``, with only the items of
``signoff/pending`` open, and its rows gave the same figures as run E.

Design failures and their fixes
-------------------------------

Model wake-up 0.5 us early at tt and fast
   The first model took the wake clock's period from a deck whose bias lines
   were loaded by four 3 pF capacitors, and its buffer from the loop's
   small-signal crossover and a 20 to 80 % slope. It settled within 5.4 %,
   0.9 % and 7.9 % of the transistors at tt, slow and fast, but for the wrong
   reasons. The transistors' period that begins on the edge raising EN_OTA is
   0.44 us longer at tt, because the buffer's stages draw on VB1 and VB2 as
   they start, and the 20 to 80 % slope mixes slewing with linear settling.
   The clock deck now carries the real buffer on its bias lines, enabled from a
   flip-flop on WCLK, and prints the stretch. An enable raised at a fixed time
   had hit a clock edge at fast and shown no stretch, so the stretch is taken
   over three periods from the last edge before the release. The buffer's
   slew and closed-loop rate are fitted to the whole large step. The errors
   are now 1.5 %, 5.6 % and 4.4 %.


Inner Miller loop oscillation at 4.7 nF
   With RD1 = RD2 = 700 kohm and Cc = 32 pF, the loop gain at the feedback
   input showed 87 deg of phase margin at 4.7 nF, but a transient from the
   operating point oscillated at 3.4 MHz with 6 mV on VREF. The oscillation
   is in the inner loop through Cc/2, the current buffers and stages 2 to 4,
   which the probe at INN does not break. RD2 sets the damping: the loop is
   stable at 260 kohm and oscillates at 320 kohm. RD2 went to 200 kohm (and
   later to 150 kohm, below). The ``step`` bench now holds this loop at every
   corner and load, with rows on the late ripple and the overshoot.

Slow settling after the output stage is enabled
   During the ota and sample steps the output stage is off and the input sees
   100 mV, so stages 1 to 3 railed. When EN_OUT rose, the output overshot to
   about 980 mV and took 7.9 us at tt (8.7 us at slow) to come within 0.5 mV,
   so SMP opened on an unbalanced pair and the wake sample was 1.6 mV low at
   slow. Three causes were found: the railed stages, a capacitor-coupled
   class-AB sink in stage 3 whose RC of 0.8 us stored an error, and the
   RD1-CD1 doublet of 1.4 us. Fixes: while EN_OUT is low a transmission gate
   holds v1 at the mirror's diode node, its balance level; stage 3's class-AB
   sink is now a copy of the stage 1 mirror driven from that diode node; CD1
   is 1 pF. The settling after EN_OUT fell to 3.2 us at tt and 4.5 us at slow.

Wake clock stalled when the OTA was enabled
   The OTA first gated its bias lines with transmission gates and clamped the
   local lines to the rails. At EN_OTA the gates let about 20 pF of gate charge
   into VB1, whose diode carries 5 uA, so the bias moved for microseconds and
   the wake oscillator stopped for 1.6 us. The lines now stay on the device
   gates and series switches cut the branches.

Operating point at slow
   The loop and offset benches' operating point failed gmin and source
   stepping at slow in about one run in ten, and ngspice's transient fallback
   then returned a state with stages 2 and 3 railed and an offset off by up to
   15 mV, with no error. Two causes: the beta multiplier's zero-current state
   was a valid DC solution, because its start-up only acted on an enable edge,
   and the loop has 190 dB of gain. A weak pull-up (0.3 to 0.8 uA) now keeps
   the start-up armed while the core is off, and MS3 holds it off once the
   core runs. The decks carry nodesets, a 1 Tohm shunt, a check that the
   buffer is balanced, and up to three retries with other Newton settings; a
   run that is still railed ends in an error. The configuration sets reltol
   to 1e-4, since the default is 0.9 mV on VREF.

Loop deck after a retried operating point
   The loop gain formula named the first AC plot ``ac1``; after a retry the
   plot numbering moved and the deck failed. The deck now keeps the plot's
   name from ``$curplot``.

Gate-level sequencer under the trapezoidal rule
   In the macro with the transistor-level sequencer, flip-flops changed state
   away from any clock edge, so the sequence restarted and VREF was not driven
   until about 20 us. A replay of the same WCLK waveform from a source was
   clean, the same circuit with Gear integration and a 2 ns step was clean,
   and Gear with a 20 ns step failed again. The ``rewake`` and ``pd`` decks use
   Gear, and ``rewake`` limits the step to 2 ns.

Offset at slow
   With a 27 um2 input pair and L = 4 current sources the offset sigma was
   3.0 mV at slow. The pair is now 68 um2 a device and the sources L = 8, for
   1.1 to 1.3 mV over the corners.

Bias lines of the first bias generator
   Simple diodes for VB2 and VB3 let the held source-drain voltages spread from
   0.12 to 0.54 V over corners. They come from replica cascodes on a divided
   VGS now, 0.29 to 0.35 V at every corner and crossing tried.

Reference start-up at slow
   The first start-up device saw only 0.56 V on its gate at slow and did not
   start the core. It now pulls to VSS and its coupling capacitor is 200 fF.

Wake oscillator comparator at fast
   The comparator output reached only about 1.0 V at fast, so the buffer
   misfired and WCLK showed a 37 ns period. A common-source second stage
   restores the swing.

Power-down leakage at fast
   Minimum-length PMOS devices made the wake oscillator draw 0.27 uA in
   power-down at fast. Every PMOS that is off in power-down is at L = 0.5 um.

Sampler turn-off race
   The first sampler lifted the top-plate node while its pull-down was still
   on, and grounded the bootstrap capacitor while the gate discharged, giving
   -0.32 mV of injection at tt. A phase chain now opens the top plate first and
   grounds the bottom plate after the gate is low: injection is within
   0.05 mV over the corners. The sampler bench runs at reltol 1e-5, because at
   the default the injection read was off by up to 0.17 mV.

Sequencer arming latch
   Yosys folded the arming latch's reset into its gate, which races D against
   GATE at run entry and could start a runt refresh. The latch is a black box
   in synthesis and typed as the kit's dlrtn cell. A thermometer state code
   also pulsed SMP at power-down; the state code now makes SMP one flip-flop
   bit in the wake sample.

d_cosim reset
   Icarus under d_cosim set its inputs before any process waited on them, so
   PD starting high gave no reset edge and the flip-flops stayed unknown. The
   co-simulation wrapper holds PD low for the first 1 ps.

Planted start-up fault not caught
   The first planted fault moves the reference's start-up device onto the
   NMOS gate line, which holds the core at zero current. The start-up row's
   definition then gave no figure, and signoff counts a run with no figure
   as an error, not as a caught fault. A reference that never enters its band
   now gives the time simulated after the ramp (50 us) as a lower bound, and
   the fault is caught by ``bias_startup``.

Phase margin at ss with res and cap low
   The first ``make crossings`` on the drawn core (Cc/2 = 16 pF, RD2 =
   200 kohm) gave 46.7 deg at 100 nF at ss, 1.62 V, -40 C with res and cap
   low: the bias resistor falls, gm1 rises, and the output pole at 100 nF
   does not move. Each attempt below is a hand run of ``signoff sim`` on a
   copy of the tree with the sizes changed, the layout rebuilt and the OTA
   extracted (2026-12-24): the crossings' ``loop`` at that corner and the
   ``step`` bench at fast.

   .. list-table::
      :header-rows: 1

      * - Cc/2, RD2
        - PM and GM at 100 nF, ss with res and cap low
        - Step at fast, 4.7 nF, 5 mohm: ripple, overshoot
        - Result
      * - 16 pF, 200 kohm
        - 46.7 deg, 17.8 dB
        - under 0.001 mV
        - missed the phase margin
      * - 18 pF, 200 kohm
        - 54.3 deg, 18.5 dB
        - 0.49 mV, 0.25 mV
        - inner loop rings
      * - 20 pF, 200 kohm
        - not run
        - 1.02 mV, 0.53 mV; also missed ``wake_settle`` (28.9 us),
          ``refresh_step``, ``top_settle`` and ``rewake_settle`` at fast
          in a whole ``signoff run``
        - inner loop rings
      * - 20 pF, 100 kohm
        - 50.8 deg, 9.1 dB
        - under 0.001 mV
        - too little margin left
      * - 20 pF, 150 kohm
        - 57.5 deg, 15.0 dB
        - under 0.001 mV
        - taken

   A larger Cc/2 lowers the loop's crossover against the output pole, but it
   also raises the gain of the inner loop through the current buffers, and
   on the extracted core that loop rang at fast and 4.7 nF, a case that the
   loop gain at INN reads as 88 deg. A smaller RD2 damps it, at the price of
   gain margin at 100 nF. The ``step`` rows caught the ringing; the loop rows
   passed it.

Cc/2 plate below the core
   The first 20 pF plates were drawn square, 99.8 um a side. They then reached
   below the top of the core, and the met3 bottom plate on OUT covered v2's
   met3 tab: lvs of ``signoff/ota.toml`` showed v2 and OUT as one net. The
   plates are now 111.6 by 89.3 um, no taller than the core, and the OUT strap
   and v2's tab pass below them.

Co-simulated sequencer in a folder with capitals
   A clean clone in ``/tmp/ci.Tbd3`` failed ``make cosim-check``: the RTL
   sequencer's outputs stayed low, because Icarus could not open
   ``/tmp/ci.tbd3/.../wake_seq.vvp``. ngspice lowers the case of netlist lines,
   quoted strings in ``sim_args`` included, while ``.control`` lines keep it.
   The d_cosim model now names ``wake_seq.vvp`` in the run's folder, and a
   ``.control`` line in ``benches/seq_cosim.spice`` links it there from the
   project's ``build/`` before the analysis starts. ``make cosim-check`` and
   the ``wake`` bench at tt then passed in that clone.

Open risk
   One early wake run at tt (while the buffer still oscillated) ended with
   ngspice's error "time reversal in Icarus Shim VPI". It has not come back
   in the runs since. A run that shows it fails, since signoff reads the error.

Steps on VREF during the output step
------------------------------------

For about 1.1 us after EN_OUT rises (1.3 us at slow), VREF climbs in steps
of up to 20 mV rather than as a smooth slew. The steps look like the wake
clock, but they are not caused by it. The wake deck was run by hand at tt
and slow for 25 us, from the run decks that ``signoff sim`` writes, with the
bias lines and the OTA's inner nodes saved as well (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - WCLK period
     - Spacing of the steps
     - Bias line movement, oscillator running, output stage off
   * - tt
     - 249 ns
     - 114 to 128 ns
     - under 0.44 mV peak to peak on VB1 to VB4
   * - slow
     - 309 ns
     - 124 to 166 ns, growing as VREF nears its value
     - not saved in that run

While the error on the input pair is large, stage 3 swings v3 from rail to
rail and the class-AB output device M15 conducts in bursts of up to 2.2 mA.
Each burst moves the 4.7 nF load by one step. The bursts are the inner
Miller loop (Cc/2 through the current buffers, stages 2 and 3 with RD2-CD2)
in large signal, and they stop once the error falls into the stages' linear
range. Their rate does not follow WCLK, and the oscillator moves the bias
lines by less than 0.5 mV, so the suspected path through VB1 and VB2 is not
the cause. No row moves: the bursts end more than 2 us before VREF enters
its 0.5 mV band, and the wake clock stops at run entry. The small-signal
stability of the same inner loop is held by the rows of the ``step`` bench.

Phase margin at 1 uF (stretch row)
--------------------------------------

The stretch row asks for 45 deg at 1 uF. It is missed, and is printed only.
Three attempts are recorded, each from the ``loop`` bench:

1. RD1 = RD2 = 700 kohm, CD1 = CD2 = 2 pF, Cc = 32 pF, 10 uA tail: 42 to
   45 deg at 1 uF, but the inner loop oscillated at 4.7 nF (see above).
2. 5 uA tail, RD2 = 200 kohm: 9.7 to 15.5 deg at 1 uF.
3. RD1 = 700 kohm, CD1 = 1 pF, RD2 = 200 kohm, CD2 = 2 pF, Cc = 32 pF,
   5 uA tail, on the schematic: -4.5 to 0.2 deg.

The extracted core of the present design (Cc/2 = 20 pF, RD2 = 150 kohm)
gives -1.6 to 2.7 deg at 1 uF (run E). With RD2 at 700 kohm (the planted
fault ``rd2_at_rd1_length``, a hand run of the loop bench on the extracted
core) the 1 uF margin is 33.5 deg while the inner loop rings at 5.8 mV at
4.7 nF. A larger RD moves the inner pole pair up and helps at 1 uF and
100 nF, but lowers the damping of the inner loop at 4.7 nF. Holding both ends needs more
damping from the current buffers than this bias gives, and the 4.7 to 100 nF
rows have been kept first.
