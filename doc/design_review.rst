Design review
=============

The plan was reviewed before design work started. The reviewers had only the
requirements and the plan, and reported faults that they could show with a
failing case. A second reading of the plan and the specification added cases
S1 to S5. Each row below names the test or run that covers the fix, or the
part that it waits for. Bench and row names are those of
``signoff/tough_hold.toml``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The settle time searched the whole run, so the refresh at 30 us left
       VREF outside the 0.5 mV band and the figure read about 31 us.
     - high
     - ``settle_us`` ends at the first refresh and is taken against the mean
       over the settled refresh period. The refresh step is its own figure.
     - ``wake`` bench; ``measure/tests/test_wake.py`` with a synthetic
       refresh step
   * - R2
     - SMP fell on the edge that raised EN_OUT, so the hold capacitor was
       isolated with 100 mV across the input pair and the first refresh
       stepped VREF by up to 1.1 mV.
     - high
     - EN_OUT rises while SMP stays high, and SMP opens 12 cycles later on a
       balanced pair.
     - ``seq`` bench (step order); ``wake`` bench, rows ``wake_settle`` and
       ``refresh_step``
   * - R3
     - The start-up time was taken from t = 0 or came out negative, and a
       reference that never started kept an old measured value.
     - high
     - ``time_us`` runs from the ramp end to the last entry into a 5 % band,
       and a run that never enters it, or settles below half the design
       current, gives no figure.
     - ``startup`` bench; ``measure/tests/test_startup.py`` with a stuck-off
       waveform that must fail
   * - R4
     - With only a configuration of kind models, DRC, LVS and extraction of
       the drawn OTA never ran, and a layout fault had nothing to fail.
     - high
     - The drawn core gets a configuration of kind analog of its own and its
       layout key in the models configuration.
     - waits for the OTA layout (pending)
   * - R5
     - The level that stage 2 needs and the balance level of the folded
       cascode drift apart by about 0.34 V, which gave 1.1 mV of systematic
       offset with 50 dB in stage 1.
     - medium
     - Stage 2's input device is a replica of the stage 1 mirror at the same
       current density, so both levels are one VGS and track over corners.
     - ``offset`` bench without mismatch, recorded in the design notes;
       ``vref_error`` at every corner
   * - R6
     - A design for 55 deg and 8 dB left too little for the extraction.
     - medium
     - 60 deg and 10 dB on the typical schematic, and 3 deg and 1 dB above
       the limits at the worst schematic corner before the layout starts.
     - ``loop`` bench, rows ``phase_margin`` and ``gain_margin``
   * - R7
     - Entering run during an SCLK pulse gave a runt refresh that left VHOLD
       up to 3 mV low for 100 us.
     - medium
     - SMP follows SCLK only after SCLK has been seen low in the run step.
     - ``seq`` bench, case with SCLK high at run entry
   * - R8
     - The pd bench started from the power-down operating point, so the droop
       read about 0 and the current was taken at the wrong VREF.
     - medium
     - VREF and VHOLD start at 0.9 V by ``.ic`` without ``uic``; current and
       droop are fitted over 10 to 50 us.
     - ``pd`` bench; ``measure/tests/test_pd.py`` with a known slope
   * - R9
     - Power-up with PD low left the flip-flops arbitrary, and a code that
       decoded as run stopped the wake clock for good.
     - medium
     - OSC_EN is low only in the legal run code and every other code returns
       to the bias step.
     - ``seq`` bench, case from random flip-flop states
   * - R10
     - The kit's corners give a wake clock from 1.9 to 8.3 MHz, and the
       first sequence took up to 20.2 us.
     - medium
     - Counts budgeted at 1.8 and 8.5 MHz, 15.5 us at the slowest clock.
     - ``wake`` bench at the slow corner; ``seq`` bench at 1.8 and 8.5 MHz;
       the clock crossings wait for ``make crossings`` (pending)
   * - R11
     - No block bench gave the model its clock, slew, injection or droop, so
       the model ran 19 % slow at fast.
     - medium
     - The model command runs short block decks at its own corner.
     - waits for the model (pending); the block decks exist in
       ``benches/blocks/``

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The VREF error is signed and its rows have only a maximum, so an
       error of -10 mV from injection and droop would pass.
     - high
     - ``vref_error_mv`` is the magnitude of V_final less the source, and
       ``droop_mv_per_ms`` the magnitude of the fitted slope.
     - ``measure/tests/test_wake.py`` and ``test_pd.py``, errors of both signs
   * - S2
     - The delivered macro with its gate-level sequencer was only simulated
       in power-down, so a swapped enable or a port-order slip in the
       generated netlist passed every row.
     - high
     - A wake run of ``th_top`` with the gate-level sequencer, held to the
       settling limit.
     - ``rewake`` bench, row ``top_settle``
   * - S3
     - No bench entered power-down from run or woke a second time, so a
       start-up that works only once, or a gate left floating in power-down,
       passed.
     - medium
     - A run that wakes, powers down, checks the current and wakes again.
     - ``rewake`` bench, rows ``rewake_settle``, ``rewake_pd_current_tt`` and
       ``rewake_pd_current_fast``; ``benches/blocks/bias_rewake.spice``
   * - S4
     - The wake clock stops in run, so an SCLK detector clocked by WCLK
       never refreshes, while every row still passes on a constant
       reference.
     - medium
     - The SCLK-low detection works without WCLK. The sequencer bench gates
       its WCLK with OSC_EN, and the wake bench measures how long SMP is high
       in the first refresh.
     - ``seq`` bench; ``wake`` bench, row ``refresh_follow``
   * - S5
     - The refresh step can leave the 0.5 mV band after a short wake-up, and
       no row held it.
     - medium
     - A row on ``refresh_step_mv``, and injection and droop budgets cut so
       that their sum with the REFIN kick fits 0.35 mV.
     - ``wake`` bench, row ``refresh_step``; sampler targets in the design
       notes
