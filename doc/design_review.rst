Design review
=============

The plan was reviewed before design work started. The reviewers had only the
requirements and the plan, and reported faults that they could show with a
failing case. A second reading of the plan and the specification added cases
S1 to S5. The first transistor-level cut was reviewed next (C1 to C6), and
then the plan of the drawn OTA core (D1 to D4). The landed specification was
reviewed with cases that no row held (E1 to E4), and the plan beyond the
specification was reviewed before the work on it (G1 to G5). Each row below
names the test or run that covers the fix, or the part that it waits for. Bench and row names
are those of ``signoff/tough_hold.toml``, except where ``signoff/ota.toml`` is
named.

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
     - ``signoff/ota.toml`` (drc, lvs, pex and ``ota_phase_margin`` on the
       extracted core); the layout fault ``cc_strap_wrong_net``, caught by lvs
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
       ``make crossings`` at the slowest and fastest clock (design notes,
       Corner crossings)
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

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - An inner Miller loop oscillated at 3.4 MHz with 6 mV on VREF while the
       loop gain at INN read 87 deg at 4.7 nF. Only a hand-run block deck
       guarded it, and no transient ran at 10 or 100 nF, so a slip in RD2 or
       a few fF on v2 or v3 could bring it back with every loop row passing.
     - high
     - A closed-loop ``step`` bench: the buffer in unity gain with the bias
       chain and the load, a 1 mV step at REFIN through its 10 kohm, at every
       corner and each locked load (4.7, 10 and 100 nF; 5 and 50 mohm). Rows
       of the project's own: ``step_ripple`` (peak to peak of the late
       ripple, at most 0.05 mV) and ``step_overshoot`` (at most 0.18 mV), both
       well inside the 0.5 mV settling band.
     - ``step`` bench; ``measure/tests/test_step.py``; the planted fault
       ``rd2_at_rd1_length`` (RD2 drawn at RD1's 754 um), caught by
       ``step_ripple`` with 5.8 mV at fast, 4.7 nF on the extracted core. The
       same bench caught a real ringing of 1.0 mV at fast, 4.7 nF when Cc/2
       was first raised to 20 pF (design notes).
   * - C2
     - The planted start-up fault kills the reference, the start-up script
       then gave no figure, and signoff counts a missing figure as an error,
       not a catch, so the only start-up fault was never caught.
     - high
     - A reference that never enters its band gives the time simulated after
       the ramp as its start-up time, a lower bound that fails the row.
     - ``startup`` bench; ``measure/tests/test_startup.py`` with a dead
       reference; ``startup_wrong_node`` caught by ``bias_startup`` (50 us at
       every corner)
   * - C3
     - The loop and offset decks echoed an error when no balanced operating
       point was found and then printed their figures, so a railed state
       still gave a phase margin or an offset. The retry block was repeated in
       both decks.
     - medium
     - One include, ``benches/balanced_op.spice``, holds the retries; a run
       still railed after them quits with exit status 1 before any record is
       written.
     - ``loop`` and ``offset`` benches; a hand run of the ``loop`` deck at tt,
       4.7 nF, with the balance test edited to fail always: ngspice printed
       the four retries and the error, exited with status 1 and wrote no
       ``loop.dat``
   * - C4
     - The phase margin falls steeply above 100 nF, and the extraction adds
       capacitance on the compensation nodes, while an integrator cannot see
       from the README where the buffer stops being stable.
     - medium
     - No limit changes. The extracted margin at the worst corner is set
       against the schematic's.
     - ``loop`` bench on the extracted OTA (design notes, Schematic and
       extracted figures); the datasheet's curve of phase margin against load
       at 15 loads from 4.7 nF to 1 uF (``make datasheet-curves``): on the
       first design stable up to 920 nF and 50 deg up to 164 nF at fast, the
       worst corner; on the present one (run D2) stable at every load up to
       1 uF and 50 deg up to 142 nF at fast
   * - C5
     - No bench disturbs VDD, although a PHY's own supply steps couple through
       the hold switch network and the output stage onto VREF.
     - medium
     - Supply rejection from VDD to VREF at 4.7 and 100 nF, and a
       supply-step transient while holding.
     - ``psrr`` and ``supply_step`` benches, run by ``make datasheet-curves``
       and given in the datasheet: on the first design 48 dB at 1 kHz, 14 dB
       at 100 kHz, 6 dB at 1 MHz, and up to 60 mV on VREF for a 100 mV step
       on 4.7 nF; then rows of the project's own at every corner (see E2)
   * - C6
     - During the output step VREF rises in steps that look like the wake
       clock, whose current is mirrored from VB1 and VB2.
     - low
     - Explained, no change: the steps are bursts of the class-AB output
       device in the inner loop's large-signal range, not kicks from the
       oscillator, and they end before VREF enters its band.
     - design notes, Steps on VREF during the output step (hand runs of the
       wake deck at tt and slow with the bias lines saved)

Findings of the review of the drawn core's plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The OTA schematic held 23 estimated wire-load capacitors, which LVS
       refuses as ideal elements, and an end dummy with its gate on VSS that
       shared a diffusion with M1's drain would be kept as an extra device.
     - high
     - The wire loads left ``ip/ota.spice``. Every dummy in ``layout/ota.py``
       has gate, drain and source on one net behind a diffusion break.
     - lvs of ``signoff/ota.toml``, matched; the layout fault
       ``cc_strap_wrong_net``, caught by lvs
   * - D2
     - ``rd1_short`` patched ``ip/ota.spice`` only, so once the models
       configuration simulates the extraction of the unchanged GDS, it changes
       nothing simulated.
     - high
     - A circuit fault in the drawn OTA patches ``layout/ota.py`` with the
       schematic and rebuilds the layout (``build = "make layout"``). A fault
       aimed at a row of the project's own names that row.
     - ``rd1_short`` caught by ``phase_margin`` (40.9 deg at fast, 100 nF) and
       ``rd2_at_rd1_length`` caught by ``step_ripple``, both on the extracted
       core; the model-moving fault ``sampler_switch_width`` patches the
       sampler, which stays a schematic, and is caught by the row
       ``model_refresh_band`` on the model's predicted refresh step
   * - D3
     - No block deck holds VREF with the OTA off, so the model's power-down
       droop would come from the sampler's hold droop and could be 50 times
       off the ``pd`` bench's figure.
     - medium
     - A power-down block deck in the model command.
     - ``model`` bench with ``benches/blocks/pd_droop.spice``: the model's
       VREF droop at fast is -0.0288 mV/ms against the ``pd`` bench's
       0.029 mV/ms; the 10 ms power-down record of ``make records``
   * - D4
     - The wake-up time is mostly the sequence that the model shares with the
       transistors, so a charge injection 20 times wrong or a missing slew
       limit hardly moves the model's settle time.
     - medium
     - The model command prints the refresh step and the VREF error over the
       settled period from the model and from the transistors, held to rows
       of the project's own on their difference.
     - ``model`` bench, rows ``model_refresh_step`` and ``model_vref_error``
       (at most 0.1 mV each; 0.016 mV and 0.0015 mV at worst); the buffer's
       slew is fitted from ``benches/blocks/ota_slew.spice``

Findings of the review of the landed specification
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A DC load on VREF made the buffer ring or oscillate: 70 uA drawn at tt
       oscillated at 8.3 MHz on 4.7 nF, and 100 uA returned found no
       operating point at tt and slow, because M16 shares v1 with M11 and
       could not sink beyond its quiescent current.
     - high
     - A floating class-AB pair drives a new lvt sink M17 beyond its
       quiescent point; RD2-CD2 is split onto both output gates; the current
       buffers carry 1.5 times their current. The inner loop's damping at
       100 uA of load is 0.15 or more at every corner (design notes,
       Reference driver).
     - ``loop`` and ``step`` benches with ``iload`` at -100 and +100 uA, rows
       ``loaded_phase_margin``, ``loaded_gain_margin``,
       ``loaded_unity_gain_frequency``, ``loaded_step_ripple`` and
       ``loaded_step_overshoot``; ``load_step`` bench, rows
       ``load_step_peak``, ``load_step_recovery`` and ``load_step_ripple``;
       the planted fault ``class_ab_bias_quarter``, caught by
       ``loaded_phase_margin``
   * - E2
     - Supply rejection was 14 dB at 100 kHz, 6 dB at 1 MHz and -8.9 dB near
       7 MHz on 4.7 nF, and a 100 mV supply step moved VREF by 60 mV.
     - high
     - The per-node AC of the supply path found the injection at f2, whose
       gate and well followed VDD and whose Cc/2 turned the ripple into
       current into v1. The PMOS buffers now sit in wells tied to their
       sources, and their gate is VB2 through a 1 Mohm, 15 pF filter.
     - ``psrr`` and ``supply_step`` benches at every corner, rows
       ``psrr_100k``, ``psrr_1m``, ``psrr_least`` and ``supply_step_peak``;
       the per-node table in the design notes
   * - E3
     - With 30 mismatch samples at slow the UGF spread from 144.9 to
       189.2 kHz, and 3 samples were under 150 kHz.
     - medium
     - The whole mirror chain is sized for matching (G1), and the tail
       current rose so that the UGF at slow is 194 kHz.
     - ``loop`` bench with 30 samples at each corner, row ``ugf_mismatch``
       (three sigma below the mean)
   * - E4
     - Seven decks included the kit's standard cells by an absolute path.
     - low
     - signoff supplies the cells to its decks; the model bench and
       ``cosim-check`` include them from ``PDK_ROOT``.
     - ``make cosim-check``, the ``wake`` bench and the ``model`` bench with
       ``PDK_ROOT`` set to a link of another name to the kit, 2026-12-24:
       every run deck took the kit's files through the link, and no file of
       the project names the kit's path but as the default of ``PDK_ROOT``

Findings of the review of the plan beyond the specification
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The tail current passes four mirror ratios of 8 to 16 um2 devices, so
       a perfect tail mirror alone would still leave the UGF's sigma near
       10 kHz at slow, and narrow drawn fingers add to it.
     - high
     - The beta multiplier, the bias generator's mirrors and the tail are
       sized together and written as the fingers that the layout will draw:
       the tail current's sigma fell from 7.6 % to 2.0 % at slow.
     - row ``ugf_mismatch`` in ``signoff/tough_hold.toml`` (the UGF's sigma
       is 1.7 % at slow in run E2; 181.7 kHz at three sigma below the mean
       at slow with all five blocks extracted, run E4), and row
       ``bias_gen_ugf_mismatch`` in ``signoff/bias_gen.toml`` on the drawn
       fingers of the bias generator: 185.5 kHz at slow extracted, 187.8 kHz
       on the schematic (runs E4 and S3)
   * - G2
     - Returning 100 uA with the first class-AB stage needed about 120 uA of
       quiescent output current at slow, about 260 uA a buffer at tt.
     - high
     - The sinking comes from the floating class-AB control: M17 idles at
       44 uA at tt and carries 119 uA with 100 uA returned.
     - row ``buffer_current`` (at most 270 uA at tt, the ``loop`` bench's
       supply current of the buffer alone): 196 uA in run E2
   * - G3
     - Two channels on one VHOLD shift a shared hold capacitor by 1.3 to 9 mV
       when one channel powers down or wakes.
     - high
     - Each channel gets its own sampler and hold capacitor.
     - waits for the second channel's configuration
   * - G4
     - A trim searched at each corner hides the drift of a constant-gm DAC.
     - medium
     - The search runs at 27 C and 1.8 V, and the code is measured at each
       corner.
     - waits for the trim command bench
   * - G5
     - ``beta_ref_startup`` and ``bias_gen_ugf`` cannot see what their
       blocks' drawing adds.
     - medium
     - Rows of the project's own on the reference's restart and on the bias
       lines' settling and the UGF under mismatch.
     - ``beta_ref_restart`` in ``signoff/beta_ref.toml`` (``restart`` bench,
       IREF within 5 % after an EN_BIAS edge at full supply): 1.26 us at slow
       extracted against 1.08 us on the schematic; ``bias_gen_ugf_mismatch``
       (above) and ``bias_gen_settle`` in ``signoff/bias_gen.toml``
       (``bias_settle`` bench, VB1 to VB4 within 1 mV after EN_OTA rises):
       15.6 wake clock cycles at fast extracted, 15.5 on the schematic,
       against 20; runs E4 and S3

