Design notes
============

These notes keep what the first transistor-level cut of tough-hold met on the
way: each design failure with its cause and fix, the figure of every row at
tt, and what each bench costs. All figures are from the schematic. The row figures are those of the
``signoff run`` inside the ``.ci/run`` of 2026-12-23 on a fresh clone; the
others come from the runs that each note names.

Figures at tt
-------------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure at tt
     - Worst of the three corners
   * - ``phase_margin``
     - 60.0 deg at 100 nF, 87.6 deg at 4.7 nF
     - 56.7 deg, fast, 100 nF
   * - ``gain_margin``
     - 19.7 dB at 100 nF
     - 19.0 dB, fast, 100 nF
   * - ``dc_gain``
     - 197.0 dB
     - 190.0 dB, fast
   * - ``unity_gain_frequency``
     - 301 kHz
     - 214 kHz, slow
   * - ``phase_margin_1u`` (stretch)
     - -3.9 deg, missed
     - -4.5 deg, slow
   * - ``wake_settle``
     - 7.9 us
     - 10.3 us, slow
   * - ``vref_error_tt``, ``vref_error``
     - 0.047 mV
     - 0.053 mV, slow
   * - ``active_current``
     - 186 uA
     - (tt only)
   * - ``offset_sigma``
     - 1.21 mV
     - 1.31 mV, slow
   * - ``pd_current_tt``, ``pd_current_fast``
     - 0.0013 uA
     - 0.18 uA, fast
   * - ``pd_droop`` (stretch)
     - 0.0001 mV/ms
     - 0.040 mV/ms, fast
   * - ``bias_startup``
     - 0 us
     - 0 us
   * - ``sequencer_bench``, ``sequencer_reset``
     - 0 and 0
     - (one corner)
   * - ``refresh_step``
     - 0.17 mV
     - 0.19 mV, fast
   * - ``refresh_follow``
     - 2.01 us
     - 2.01 us
   * - ``top_settle``
     - 8.4 us
     - 9.5 us, slow
   * - ``rewake_settle``
     - 8.5 us
     - 10.7 us, slow
   * - ``rewake_pd_current_tt``, ``rewake_pd_current_fast``
     - 0.004 uA
     - 0.18 uA, fast
   * - ``model_wake`` and the five flow rows
     - not built
     - pending

The offset bench without mismatch (a hand run of ``benches/offset.spice``)
gave a systematic offset of 2.9 uV at tt, 1.9 uV at slow and 6.5 uV at fast.
Stage 2's input device is a replica of the stage 1 mirror at the same current
density, so the balance level of the folded cascode and the level that stage 2
needs are both one VGS and move together.

Cost of the benches at tt
-------------------------

One ngspice run takes one thread. CPU time for one run at tt, from
``/usr/bin/time`` and from the user time of ``signoff sim``: ``loop`` about 1 s
a load point (eight points), ``offset`` about 0.4 s a sample (30 samples),
``wake`` about 17 s, ``pd`` 4.5 s, ``startup`` 3 s, ``seq`` 2 s (Icarus, RTL
and gate netlist), ``rewake`` 243 s. The ``rewake`` bench dominates, because
it runs the sequencer as transistors with a 2 ns step limit. The whole of
``.ci/run`` on a fresh clone, with an empty HOME, took 405 s on 8 cores on
2026-12-23 (``signoff run``: 272 s for the rows, 11 s for the faults) and
ended in SIGNOFF OPEN, with only the items of ``signoff/pending`` open.

Design failures and their fixes
-------------------------------

Inner Miller loop oscillation at 4.7 nF
   With RD1 = RD2 = 700 kohm and Cc = 32 pF, the loop gain at the feedback
   input showed 87 deg of phase margin at 4.7 nF, but a transient from the
   operating point oscillated at 3.4 MHz with 6 mV on VREF. The oscillation
   is in the inner loop through Cc/2, the current buffers and stages 2 to 4,
   which the probe at INN does not break. RD2 sets the damping: the loop is
   stable at 260 kohm and oscillates at 320 kohm. RD2 is now 200 kohm, and
   every change of the compensation is checked with a 1 mV step at 4.7 nF at
   slow and fast (``benches/blocks/ota_step.spice``, which prints the ripple
   left after 15 us) as well as with the loop bench.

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
   definition then gives no figure, and signoff counts a run with no figure
   as an error, not as a caught fault. That fault stays in the configuration
   and in the open items. A second fault, RD1 drawn 7.54 um long instead of
   754 um, is caught by the phase margin row (-87 deg at tt, 4.7 nF).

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
3. The present network (RD1 = 700 kohm, CD1 = 1 pF, RD2 = 200 kohm,
   CD2 = 2 pF, Cc = 32 pF, 5 uA tail): -4.5 to 0.2 deg.

A larger RD moves the inner pole pair up and helps at 1 uF and 100 nF, but
lowers the damping of the inner loop at 4.7 nF. Holding both ends needs more
damping from the current buffers than this bias gives, and the 4.7 to 100 nF
rows have been kept first.
