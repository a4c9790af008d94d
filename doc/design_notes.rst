Design notes
============

These notes keep what the transistor-level design of tough-hold met on the
way: each design failure with its cause and fix, the figure of every row from
the schematic and from the extracted OTA, the drawn core, the reference
driver, the corner crossings, the sequencer's constraints, the real-number
model and what each bench costs.

The figures of the present design come from these runs, all of 2026-12-24.
The circuits are those of commit e53728b, with all five analog blocks drawn.

* Run S3: every block from its schematic, which carries no estimated wire
  loads once drawn. ``signoff sim signoff/tough_hold.toml loop offset wake pd
  startup step rewake load_step psrr supply_step model --schematic -j 4`` on
  commit 935464b (12 min of wall time, 2854 s of CPU, the ``model`` bench
  rerun alone for 347 s), then ``signoff sim signoff/tough_hold.toml wake
  rewake model --schematic -j 8`` and ``signoff sim`` of the ``restart`` and
  ``bias_settle`` benches of ``signoff/beta_ref.toml`` and
  ``signoff/bias_gen.toml`` on commit e53728b (8 min 55 s, 1929 s of CPU),
  because the wake oscillator's Ct changed between the two and those benches
  run the oscillator. The benches of the first command that the second did not
  repeat hold the oscillator stopped or leave it out.
* Run E4: ``.ci/run`` on a fresh clone of commit e53728b, with an empty HOME,
  which runs ``signoff run`` on every configuration: ``signoff/tough_hold.toml``
  with all five blocks extracted from their GDS (wiring capacitance only) and
  the standard cells of the sequencer from their SPICE, and the six
  configurations of kind analog (``ota``, ``sampler``, ``beta_ref``,
  ``bias_gen``, ``wake_osc``), each with its one block extracted and the
  others from their schematics. signoff words every figure of the models
  configuration as "on the schematic"; each run's ``cells.spice`` shows the
  extracted subcircuits.
* Run E3: the same ``.ci/run`` on commit d0aa15a, before the wake
  oscillator's Ct changed. Only the section Wake clock 20% slow on the drawn
  oscillator quotes it.
* Runs S2, E2 and A2, on the circuits of commit b6163ca with only the OTA
  drawn (S2 every block from its schematic with estimated wire loads, E2 the
  OTA extracted, A2 ``signoff/ota.toml``), and run X2, ``make crossings`` with
  the OTA extracted as in run E2, are quoted where a section names them.
* Run B: the rows of the reference driver on the first design (commit
  fb8e8e6 with the present benches and rows), ``signoff sim
  signoff/tough_hold.toml loop step load_step psrr supply_step --samples 0``,
  OTA extracted.

Sections further down that describe the first design keep the runs that they
name (S, E, A and X, on commit 7cb05b8).

Schematic and extracted figures
-------------------------------

Each figure is the worst over the corners tt, slow and fast and over the
loads of the row. The corners are tt (1.80 V, 27 C), slow (ss, 1.62 V, -40 C,
res and cap high) and fast (ff, 1.98 V, 105 C, res and cap low). The rows
marked "own" are the project's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, run S3
     - Five blocks extracted, run E4
   * - ``phase_margin``
     - at least 50 deg
     - 59.6 deg, fast, 100 nF
     - 61.6 deg, fast, 100 nF
   * - ``gain_margin``
     - at least 6 dB
     - 11.0 dB, fast, 100 nF
     - 11.5 dB, fast, 100 nF
   * - ``dc_gain``
     - at least 100 dB
     - 145.4 dB, fast
     - 145.1 dB, fast
   * - ``unity_gain_frequency``
     - at least 150 kHz
     - 199.1 kHz, slow
     - 193.3 kHz, slow
   * - ``phase_margin_1u`` (stretch)
     - at least 45 deg
     - 8.44 deg, fast, missed
     - 9.59 deg, fast, missed
   * - ``wake_settle``
     - at most 20 us
     - 9.88 us, slow
     - 11.6 us, slow
   * - ``vref_error_tt``
     - at most 2 mV
     - 0.045 mV
     - 0.018 mV
   * - ``vref_error``
     - at most 2 mV
     - 0.098 mV, slow
     - 0.116 mV, slow
   * - ``active_current``
     - at most 600 uA
     - 234.2 uA
     - 240.2 uA
   * - ``offset_sigma``
     - at most 2.5 mV
     - 1.80 mV, slow
     - 1.97 mV, slow
   * - ``pd_current_tt``
     - at most 0.5 uA
     - 0.0017 uA
     - 0.0017 uA
   * - ``pd_current_fast``
     - at most 5 uA
     - 0.440 uA
     - 0.439 uA
   * - ``pd_droop`` (stretch)
     - at most 2 mV/ms
     - 0.057 mV/ms
     - 0.058 mV/ms
   * - ``bias_startup``
     - at most 20 us
     - 0 us, tt
     - 0 us, tt
   * - ``model_wake``
     - at most 15 %
     - 3.80 %, fast (model)
     - 5.67 %, tt (model)
   * - ``refresh_step`` (own)
     - at most 0.5 mV
     - 0.133 mV, tt
     - 0.140 mV, fast
   * - ``refresh_follow`` (own)
     - at least 1.9 us
     - 2.01 us, slow
     - 2.01 us, slow
   * - ``top_settle`` (own)
     - at most 20 us
     - 9.96 us, slow
     - 11.6 us, slow
   * - ``rewake_settle`` (own)
     - at most 20 us
     - 10.3 us, slow
     - 11.5 us, slow
   * - ``rewake_pd_current_tt`` (own)
     - at most 0.5 uA
     - 0.096 uA
     - 0.101 uA
   * - ``rewake_pd_current_fast`` (own)
     - at most 5 uA
     - 0.541 uA
     - 0.545 uA
   * - ``step_ripple`` (own)
     - at most 0.05 mV
     - 0.0000023 mV, slow, 100 nF
     - 0.0000041 mV, slow, 100 nF
   * - ``step_overshoot`` (own)
     - at most 0.18 mV
     - 0.082 mV, fast, 100 nF
     - 0.062 mV, fast, 100 nF
   * - ``loaded_phase_margin`` (own)
     - at least 50 deg
     - 62.1 deg, fast, 100 nF, 100 uA drawn
     - 64.5 deg, fast, 100 nF, 100 uA drawn
   * - ``loaded_gain_margin`` (own)
     - at least 6 dB
     - 11.2 dB, fast, 100 nF, 100 uA drawn
     - 11.5 dB, fast, 100 nF, 100 uA drawn
   * - ``loaded_unity_gain_frequency`` (own)
     - at least 150 kHz
     - 198.6 kHz, slow, 100 uA drawn
     - 192.9 kHz, slow, 100 uA drawn
   * - ``loaded_step_ripple`` (own)
     - at most 0.05 mV
     - 0.0000022 mV, slow, 100 nF, 100 uA returned
     - 0.0000038 mV, slow, 100 nF, 100 uA returned
   * - ``loaded_step_overshoot`` (own)
     - at most 0.18 mV
     - 0.099 mV, fast, 100 nF, 100 uA returned
     - 0.081 mV, fast, 100 nF, 100 uA returned
   * - ``ugf_mismatch`` (own)
     - at least 150 kHz
     - 187.8 kHz, slow
     - 181.7 kHz, slow
   * - ``buffer_current`` (own)
     - at most 270 uA
     - 190.5 uA
     - 196.5 uA
   * - ``load_step_peak`` (own)
     - at most 10 mV
     - 0.807 mV, slow, 4.7 nF
     - 0.843 mV, slow, 4.7 nF
   * - ``load_step_recovery`` (own)
     - at most 10 us
     - 0.107 us, slow, 4.7 nF
     - 0.109 us, slow, 4.7 nF
   * - ``load_step_ripple`` (own)
     - at most 0.05 mV
     - 0.0000014 mV, slow, 100 nF
     - 0.0000013 mV, slow, 100 nF
   * - ``psrr_100k`` (own)
     - at least 30 dB
     - 36.3 dB, tt, 100 nF
     - 36.8 dB, tt, 100 nF
   * - ``psrr_1m`` (own)
     - at least 30 dB
     - 38.3 dB, slow, 4.7 nF
     - 36.2 dB, slow, 4.7 nF
   * - ``psrr_least`` (own)
     - at least 20 dB
     - 34.3 dB, slow, 100 nF
     - 31.6 dB, slow, 100 nF
   * - ``supply_step_peak`` (own)
     - at most 10 mV
     - 1.49 mV, tt, 100 nF
     - 1.48 mV, tt, 100 nF
   * - ``model_refresh_step`` (own)
     - at most 0.1 mV
     - 0.0027 mV, fast (model)
     - 0.017 mV, tt (model)
   * - ``model_vref_error`` (own)
     - at most 0.1 mV
     - 0.017 mV, fast (model)
     - 0.0028 mV, fast (model)
   * - ``model_refresh_band`` (own)
     - at most 0.5 mV
     - 0.131 mV, tt (model)
     - 0.140 mV, fast (model)
   * - ``sampler_vref_error``
     - at most 2 mV
     - 0.098 mV, slow
     - 0.083 mV, fast
   * - ``wake_osc_settle``
     - at most 20 us
     - 9.88 us, slow
     - 10.7 us, slow
   * - ``beta_ref_startup``
     - at most 20 us
     - 0 us, tt
     - 0 us, tt
   * - ``beta_ref_restart`` (own)
     - at most 20 us
     - 1.08 us, slow
     - 1.26 us, slow
   * - ``bias_gen_ugf``
     - at least 150 kHz
     - 199.1 kHz, slow
     - 199.1 kHz, slow
   * - ``bias_gen_ugf_mismatch`` (own)
     - at least 150 kHz
     - 187.8 kHz, slow
     - 185.5 kHz, slow
   * - ``bias_gen_settle`` (own)
     - at most 20 cycles
     - 15.5 cycles, fast
     - 15.6 cycles, fast
   * - ``ota_phase_margin``
     - at least 50 deg
     - 59.6 deg, fast, 100 nF
     - 61.6 deg, fast, 100 nF
   * - ``sequencer_bench``, ``sequencer_reset``, ``flow_violations`` and the
       four slack rows
     - 0, and at least 0 ns
     - (logic, see Sequencer constraints)
     - 0, 0, 0, and 24.649, 0.900, 26.277 and 0.228 ns

The drawing moves the wake-up most. The drawn oscillator runs slower than
its schematic (see Wake clock 20% slow on the drawn oscillator), so the
wake-up at slow reads 11.6 us extracted against 9.88 us on the schematic,
still 8.4 us inside the limit. The sampler's drawing raises the refresh step
from 0.133 to 0.140 mV and leaves the VREF error within 0.12 mV at every
corner. The table below gives the sampler's and the oscillator's own figures,
from the block decks that the ``model`` bench runs at each corner (runs S3 and
E4); the hold droop at fast is the one figure that the drawing moves by half,
where the extracted dummy's source diffusion on VHOLD is four times the
schematic's (0.49 against 0.12 um2), and it costs 0.28 mV over a 98 us hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, tt / slow / fast (run S3)
     - Extracted, tt / slow / fast (run E4)
   * - Charge injection on VHOLD as the switch opens
     - -0.111 / -0.092 / -0.036 mV
     - -0.047 / -0.056 / +0.036 mV
   * - Kick on VHOLD as the switch closes
     - -0.46 / -0.28 / -0.59 mV
     - -1.44 / -0.87 / -1.78 mV
   * - Hold droop on VHOLD
     - -0.53 / -0.48 / -1.82 mV/ms
     - -0.51 / -0.46 / -2.84 mV/ms
   * - Wake clock period
     - 198 / 246 / 161 ns
     - 245 / 311 / 194 ns
   * - First wake clock edge after the enable
     - 1.78 / 3.14 / 1.10 us
     - 1.96 / 3.53 / 1.20 us

The offset sigma at slow reads 1.80 mV on the schematic and 1.97 mV on the
extraction with the locked seed (2.23 and 1.54 mV in runs S2 and E2, before
the drawn fingers of the reference and the bias generator entered the
schematic). Thirty samples leave a wide spread on a sigma: two other seeds
on the schematic at slow gave 1.78 and 1.97 mV in run S2 (``signoff sim ...
offset --schematic --corner slow --seed 2`` and ``3``). The row on the
extraction keeps 0.53 mV in hand. The systematic offset, from the model
bench's fit on the extraction in run E4, is 0.054 mV at tt, -0.038 mV at slow and 0.159 mV at fast, against the 0.5 mV
budget.

Run E2 took 28 min 46 s of wall time and 4330 s of CPU on 8 cores, 518 s for
the rows and 1207 s for the faults. The fault ``rd2_at_rd1_length`` then
reran the step row at all 54 of its loads and load currents with the buffer
oscillating, at 40 to 70 s a run, so the loaded step cases became rows of
their own and the fault reruns 18 runs.

Before the redesign (run B, extracted first OTA), the rows of the reference
driver read: returning 100 uA found no operating point at tt and slow, so
``loaded_phase_margin`` had no figure there and read 39.4 deg at fast,
100 nF; ``loaded_step_ripple`` 2.45 mV at slow, 4.7 nF with 100 uA drawn;
``load_step_recovery`` 19.9 us and ``load_step_ripple`` 2.46 mV (sustained
oscillation at 4.7 nF); ``load_step_peak`` 8.53 mV at tt; ``psrr_100k``
14.0 dB, ``psrr_1m`` 6.0 dB and ``psrr_least`` -8.9 dB at tt;
``supply_step_peak`` 59.8 mV at fast, 4.7 nF; ``buffer_current`` 144.5 uA;
and the UGF under mismatch 165.6 kHz with a sigma of 11.7 kHz at slow.

Drawn OTA core
--------------

``layout/ota.py`` draws the whole ``ota`` subcircuit from the kit's layers with
``klayout.db``; ``make layout`` writes ``build/layout/ota.gds``. The cell is
469.03 by 184.81 um, 86 679 um2 (run A2's ``ota.area_um2``), most of it the two
Cc/2 plates, the filter capacitor and the resistors.

.. image:: plots/ota_layout.png

(``doc/plots/ota_layout.png`` is a copy of what ``make layout-plot`` writes with
``doc/plots/layout_plot.py``.)

Matching as drawn: the lvt input pair in common centroid, eight 5 um fingers a
device, ABBA over BAAB in two rows on a shared tail, with end dummies; the tail
as one island of nine 5.1 um fingers, three in series of three; the PMOS
sources M3 and M4 in ABBA BAAB ABBA, twelve 20 um fingers each, with end
dummies and M12 beside them; the NMOS mirror M9 and M10 in ABBA in one island
with M14, M11 beside it as one 14.7 um finger, end dummies on both sides; the
current buffers M5 and M6 side by side, each in an n-well of its own tied to
its source, and M7 and M8 as a matched pair; each lvt output and class-AB
device beside its replica in the same orientation (M15 with MR15, MAP with
MRAP, M17 with MR17, MAN with MRAN); the two Cc/2 mirrored about the pair's
axis, bottom plates joined below them on OUT; RD1, the two RD2 halves side by
side, RG and RF as ``res_high_po`` serpentines; CD1 and the two CD2 halves with
their bottom plates on the stage outputs; CF with its bottom plate on VSS and
vb2f kept clear of nets that follow VDD; a substrate ring and n-well rings;
ports labelled on metal, and v1, v2, v3, v4 and d1 labelled for the benches.
Every dummy has its gate, drain and source on one net behind a diffusion
break, so LVS does not keep it as a device.

Run A2: drc passed with no violation (Magic's full rules and the kit's KLayout
deck; density rules and antenna rules were not run, as its notes say), lvs
matched 69 devices and 11 ports, pex extracted 5841 fF of wiring capacitance
and no resistance, and ``ota_phase_margin`` was met at every corner, worst
61.6 deg at fast, 100 nF. The layout fault ``cc_strap_wrong_net`` was caught
by lvs. Of the wiring, 1.8 pF lies between VDD and VSS and 1.7 pF is the edge
of the Cc/2 plates to OUT on f2 and n2; the compensation nodes carry 79 fF
(v1), 103 fF (v2), 89 fF (v3) and 100 fF (v4) in all.

Drawn blocks
------------

The sampler, the reference, the bias generator and the wake oscillator are
drawn as the OTA is, each by a short script of its own in ``layout/``
(``sampler.py``, ``beta_ref.py``, ``bias_gen.py``, ``wake_osc.py``), with
placement and wiring by hand. The kit's devices (MOS fingers with their
contacts and the lvt marker, implants, tap strips and rings, the
``res_high_po`` serpentine with its heads at 0.35 or 0.69 um, the
``cap_mim_m3_1`` with its via3 grid, vias and straps) and the row, edge-pin
and output helpers come from one module, ``layout/devices.py``, which every
script imports; ``ota.py`` moved its helpers there and its GDS did not change.
``make layout`` writes all five GDS to ``build/layout/``. Once drawn, each
schematic lost its estimated wire loads, and where the drawing splits a device
into fingers the schematic has one instance for each finger, so that mismatch
runs see the drawn fingers.

.. image:: plots/blocks_layout.png

(``doc/plots/blocks_layout.png`` is a copy of what ``make layout-plot``
writes with ``doc/plots/blocks_layout_plot.py``.)

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - LVS
     - Wiring (run E4)
   * - ``sampler``
     - 64.69 by 50.26 um
     - 3 251 um2
     - 35 devices, 5 ports
     - 279.1 fF
   * - ``beta_ref``
     - 120.31 by 59.19 um
     - 7 121 um2
     - 35 devices, 4 ports
     - 577.2 fF
   * - ``bias_gen``
     - 96.53 by 69.17 um
     - 6 677 um2
     - 70 devices, 9 ports
     - 657.1 fF
   * - ``wake_osc``
     - 56.77 by 28.98 um
     - 1 645 um2
     - 37 devices, 5 ports
     - 224.6 fF

Matching as drawn:

* Sampler. Ch is one 49.85 um MIM with its top plate on VHOLD and its bottom
  plate on VSS. VHOLD joins the switch's drain and the dummy's columns on one
  met1 line and reaches Ch by a met4 strap of about 3 um; no other net runs
  beside it. The switch and its half-width dummy sit side by side in one
  orientation with their tops aligned and gate straps of equal length. The
  bootstrap devices and Cboot sit beside the switch, so that G, BT, X and BB
  stay under 4 fF each (see Charge injection of the first drawn sampler).
  XMchg, XMtg and XMxu sit in an n-well of their own tied to BT, 1.3 um from
  the VDD well. The phase logic is one row pair above them.
* Reference. MN1 and MN2 are in one row on one axis as BBABBBBABB with end
  dummies, MN1 and MN2 in islands of their own because their sources differ.
  MP1, MP2 and MP3 share one island as ABCCBA with end dummies. RS is four
  0.69 by 27.4 um strips at a 1 um pitch under one implant outline, ordered
  dummy, a, c, d, b, dummy, so that each parallel pair straddles the other,
  with the dummies on VSS. The start-up devices sit in a ring and an n-well of
  their own above the core.
* Bias generator. MNIN and MNS1 share one 8 um island as ABBA, and MNS2 keeps
  its 7.22 um fingers, two on each side at the same length (CC ABBA CC), with
  end dummies. MPB1 and MPB3 are one island of 24 fingers in ABBA, each
  series row of each device in common centroid, with MPB4 (two 6/2 fingers)
  and MPB5 beside them on the same gate line. The VB4 stack is nine 4.4/2
  fingers, three in series of three, as the OTA's tail. The cascodes are
  5/0.5 fingers in one row. VB1 to VB4 and IOSC leave side by side on met4 at
  the right-hand edge, which faces the OTA.
* Wake oscillator. One NMOS row and two PMOS rows in one n-well, with Ct
  (19.5 um square) beside them over Rhi and Rlo, each six 16.5 um bars with a
  VSS dummy bar at each end. The comparator's lvt pair sits side by side in
  one orientation under one lvt marker, between lvt dummies, on a shared tail.
  The PMOS copies are 2/2 fingers in one island with end dummies.

Each block's own configuration (``signoff/sampler.toml``,
``signoff/beta_ref.toml``, ``signoff/bias_gen.toml``,
``signoff/wake_osc.toml``, kind analog) passed Magic's and KLayout's DRC, LVS
and capacitance extraction in run E4 and met its rows at every corner on its
extraction. Density and antenna rules were not run, as the runs' notes say.
``signoff/tough_hold.toml`` lists all five layouts, so every row of the whole
circuit simulates the five extractions; each run's ``cells.spice`` holds the
extracted subcircuits (renumbered devices and wiring capacitors), although
signoff words the figures of a configuration of kind models as "on the
schematic". The faults ``startup_wrong_node`` and ``sampler_switch_width``
patch the block's layout script with its schematic and rebuild the GDS, and
``bias_strap_wrong_head`` (the VB2 trunk strapped to the tap head of R2a
instead of the VB2 head of R2b) is caught by ``bias_gen.toml``'s LVS.

Two of the blocks' locked rows barely see their drawing, so their
configurations carry rows of the project's own that it moves.
``beta_ref_restart`` times IREF to within 5 % of its final value after an
EN_BIAS edge at full supply, through the start-up circuit with its drawn
parasitics, with the bias generator, the wake oscillator and the OTA's gates
as its load (``restart`` bench); a dead reference reads as the 42 us simulated
after the edge. ``bias_gen_ugf_mismatch`` holds the UGF at 4.7 nF, 30
fixed-seed samples at each corner, at three sigma below the mean, on the
drawn fingers. ``bias_gen_settle`` counts the wake clock cycles from EN_OTA
rising until VB1 to VB4 all stay within 1 mV of their final values
(``bias_settle`` bench): the switch opens on a balanced pair 20 cycles after
EN_OTA (2 in the ota step, 6 in the sample step, 12 in the output step), so
20 cycles is the limit. EN_OTA kicks the lines hard as the OTA's stages
start: at fast VB1 rises by about 250 mV and VB3 falls by about 500 mV, and
the largest excursion of any line is 939 mV at slow on the schematic. They
are back within 1 mV 2.2 to 3.0 us later. The path of each kick has not been
traced device by device.

Reference driver
----------------

A PHY draws current from its reference and shares its supply, so the buffer
was redesigned to take a DC load of 100 uA either way, to reject supply
ripple, and to hold its unity-gain frequency under mismatch. The topology
stays the specification's (folded cascode with an lvt pair and current
buffers, Cc/2 into both buffers, three inverting stages, RD-CD around stages
2 and 3), and these parts changed:

* the output stage is class AB through a floating pair (MAP, MAN) between
  the gates of M15 and of a new lvt sink M17, biased by translinear stacks
  from VB4 and VB1; M16 stays as the feedforward from v1;
* RD2-CD2 is split into two equal halves, one onto each output gate;
* the PMOS current buffers sit in wells of their own tied to f1 and f2, and
  their gate is VB2 through a 1 Mohm, 15 pF filter with a bypass;
* a 1 Mohm resistor from v1 to d1 limits the loop gain to 140 dB;
* the current buffers carry 1.5 times their first current, and the tail
  source is nine 5.1/2 fingers that copy the VB4 diode's own array;
* the reference and the bias generator's mirrors are sized for matching.

The figures of this section come from hand runs on the schematic with the
scratch decks named in each paragraph (kit models, tt unless stated), and
from run E2 where a row is named.

Supply path
~~~~~~~~~~~

An AC source in series with VDD of the ``psrr`` deck, holding, gave the gain
from VDD to each node. The review saw stage 3 amplify the supply onto M15's
gate. The node-by-node sweep found where the ripple enters: the gate and the
well of the PMOS current buffers follow VDD, so f2 carried the whole ripple,
and Cc/2 from the quiet VREF turned it into a current jw (Cc/2) vdd into v1.
Above the loop's crossover the Miller loop then moves VREF until
jw Cc vref cancels it, so VREF carried about half the ripple (Cc/2 over Cc,
-6 dB) from 300 kHz to 10 MHz, and below the crossover that half divided by
the loop gain.

.. list-table:: Gain from VDD, dB, tt, 4.7 nF (schematic, first design and this one)
   :header-rows: 1

   * - Node
     - 100 kHz, first
     - 1 MHz, first
     - 10 MHz, first
     - 100 kHz, now
     - 1 MHz, now
     - 10 MHz, now
   * - VREF
     - -14.6
     - -6.1
     - -5.5
     - -36.5
     - -48.7
     - -49.8
   * - f2
     - -0.2
     - -0.5
     - -5.1
     - -20.2
     - -36.3
     - -43.9
   * - v1 (gate of M16)
     - -35.4
     - -2.0
     - +18.7
     - -34.4
     - -23.6
     - -26.6
   * - VDD less v2 (M13's gate drive)
     - -30.6
     - -6.1
     - +22.5
     - -33.9
     - -36.1
     - -23.3
   * - VDD less v3 (M15's gate drive)
     - -5.2
     - +23.0
     - +43.5
     - -26.9
     - -21.9
     - -2.5
   * - v4 (M17's gate drive)
     -
     -
     -
     - -22.9
     - -32.2
     - -2.0

On 100 nF the first design's M15 gate drive carried +21.8 dB at 100 kHz and
+47.2 dB at 1 MHz, and VREF -14.4 and -8.5 dB; now VREF is at -36.3 and
-50.7 dB. Two ideal-element trials located the fix: a 1 Mohm, 20 pF filter
on the buffers' gate alone raised the least rejection from -5.2 to +9.7 dB,
because the body effect still moved f2 by a fifth of the ripple (gmb/gm),
and with the bodies on their own sources it reached 36.7 dB. The filter's
corner sets the rejection at 100 kHz: 1 Mohm with 10 pF left 31.7 dB, with
15 pF 36 dB. Each output gate now follows its own rail: v3 rides on VDD
through M15's gate capacitance and CD2a from v2, and v4 stays on VSS, while
the floating pair holds the currents between them (MAP's gate drive is
measured from VDD, MAN's from VSS).

Inner Miller loop and the output current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The inner loop runs from VREF through Cc/2, the current buffers, stages 2
and 3 and the output devices back to VREF. With equations (4) and (5) of
*Hybrid Cascode Frequency Compensation for Four-Stage OTAs Driving a Wide
Range of CL* (Section II.B), its pole pair has Q = w0 Cc / (2 gmC), so its
damping ratio is zeta = gmC / (w0 Cc), with w0 squared proportional to
gm2 gm3 gm4 / CL. The damping falls as the output devices gain
transconductance. In the first design M15 ran in weak inversion, where gm
follows the current: drawing 100 uA took it from 78 to 178 uA at tt and from
43 to 143 uA at slow, w0 rose by about 1.5, and the 7 to 10 MHz pair lost its
damping. Returning current found no balanced operating point at all, because
M16 shares v1 with M11, and v1 is held at the mirror's level by stage 2's
gain, so M16 stayed at its quiescent current (78 uA at tt, 43 uA at slow).

The damping was measured by a 6 pC current kick into VREF (200 uA for
30 ns) on the buffer in unity gain with its bias chain, fitting the log
decrement of the ringing (a hand run of a scratch deck, 4.7 nF, 5 mohm):

.. list-table:: Damping ratio of the inner loop, 4.7 nF
   :header-rows: 1

   * - Load current
     - first, tt
     - first, slow
     - now, tt
     - now, slow
     - now, fast
   * - 100 uA returned
     - no operating point
     - no operating point
     - 0.21
     - 0.17
     - 0.29
   * - 50 uA returned
     - 0.15
     - no operating point
     - 0.26
     - 0.28
     - 0.32
   * - none
     - 0.12
     - 0.12
     - 0.27
     - 0.24
     - 0.36
   * - 50 uA drawn
     - 0.07
     - 0.05
     - 0.24
     - 0.17
     - 0.34
   * - 100 uA drawn
     - 0.03
     - 0.01
     - 0.22
     - 0.15
     - 0.28

Four changes hold it. The current buffers carry 1.5 times their first
current, so gmC rose to about six times gm1. The floating pair lets M17's
gate rise beyond its quiescent point without moving v1: returning 100 uA at
tt, M17 carries 119 uA, M15 62 uA and M16 43 uA; at slow 87, 11 and 24 uA.
M15 is drawn at 40/0.5 rather than 100/0.5, so it sits nearer moderate
inversion and its gm grows less with current. And RD2-CD2 is split: with
a heavy load one output gate moves and the other stays near its floor, so a
single network on v3 lost the compensation of stage 3 while sinking.

Phase margin at 100 nF and the damping at 4.7 nF pull against each other:
both move with w0, which scales as the square root of gm4 over CL, so a
larger output stage or larger RD2 helped the first and hurt the second.
Sweeps of RD2 (120 to 160 kohm a half), CD2 (0.7 to 1 pF a half), the output
widths and the buffers' current over the three corners and the crossings
settled on 120 kohm and 0.88 pF a half.

Tail current under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

gm1 follows the tail current, and the tail current passes four mirror ratios
from the beta multiplier. A scratch deck with the loop bench's circuit read
a large copy of the tail source (64 fingers on VB4), with 30 fixed-seed
samples, and switched the kit's mismatch on one stage at a time.

.. list-table:: Sigma over mean of the tail-copy current, %, 30 samples
   :header-rows: 1

   * - Stage
     - tt, first
     - slow, first
     - tt, now
     - slow, now
   * - MP1, MP2 (beta multiplier mirror)
     - 3.62
     - 4.74
     - 1.08
     - 1.41
   * - MP3 (IREF copy)
     - 1.41
     - 1.90
     - 0.27
     - 0.36
   * - MN1, MN2 (beta multiplier pair)
     - 1.93
     - 2.47
     - 0.55
     - 0.70
   * - RS
     - 0.74
     - 0.71
     - 0.36
     - 0.35
   * - IREF diode and its sink
     - 2.59
     - 3.44
     - 0.39
     - 0.52
   * - VB1 and VB4 PMOS sources with cascodes
     - 1.98
     - 2.69
     - 0.85
     - 1.13
   * - VB4 diode with its cascode
     - 1.40
     - 1.88
     - 0.59
     - 0.79
   * - whole chain
     - 5.70
     - 7.55
     - 1.52
     - 1.96

The devices are drawn as repeated fingers, as the layout will draw them: the
beta multiplier in 8/8 fingers, the PMOS sources as stacks of 6.2/2 fingers
and the VB4 diode as three rows of three 4.4/2 fingers in series, because
single long devices of the same area shifted VB1 by up to 21 mV and VB4 by
up to 33 mV. The OTA's tail copies the VB4 array at 5.1 um. Gate area in the
two blocks grew from 235 to 2349 um2. Run E2 gives the loop UGF at 4.7 nF
over 30 samples on the extracted OTA: 193.8 kHz with a sigma of 3.2 kHz
(1.7 %) at slow, 265.3 kHz and 1.3 % at tt, 360.8 kHz and 1.1 % at fast, so
the row ``ugf_mismatch`` reads 184.1 kHz at three sigma against 150 kHz.
The first design gave 165.6 kHz with a sigma of 11.7 kHz (7.1 %) at slow,
144.9 to 189.2 kHz.

Corner crossings
----------------

``make crossings`` (run X2, outside CI) runs each block's shortest bench once
at each crossing, four simulations at a time, with the OTA extracted as in
run E2 (its decks load the ``ota`` that Magic extracted, though signoff's
table words the rows "on the schematic"). It took 723 s of wall time and
2875 s of CPU for 59 runs on commit c26f987. Every binding row was met but
one, the first edge of the wake clock at slow (below). The stretch row
``phase_margin_1u`` was missed at every crossing, as at the corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Loop: PM, PM with 100 uA either way, least GM, UGF at 4.7 nF
     - Wake: settle, VREF error, refresh step
     - Wake clock period, first edge
     - Sampler injection, droop
     - Load step: peak, recovery
     - PSRR at 100 kHz, at 1 MHz, least
   * - slow and hot
     - ss, 1.62 V, 105 C, res and cap high
     - 72.1 deg, 77.5 deg, 14.3 dB, 196.9 kHz
     - 9.43 us, 0.100 mV, 0.071 mV
     - 311.8 ns, 2.02 us
     - -0.010 mV, -1.45 mV/ms
     - 0.77 mV, 0.09 us
     - 37.3, 45.1, 35.7 dB
   * - fast and hot at low supply, fastest clock
     - ff, 1.62 V, 105 C, res and cap low
     - 56.4 deg, 61.9 deg, 10.4 dB, 345.9 kHz
     - 5.90 us, 0.119 mV, 0.141 mV
     - 196.1 ns, 1.47 us
     - 0.029 mV, -1.82 mV/ms
     - 0.63 mV, 0.07 us
     - 37.1, 46.5, 36.7 dB
   * - fast and cold
     - ff, 1.98 V, -40 C, res and cap low
     - 67.4 deg, 73.7 deg, 11.8 dB, 353.1 kHz
     - 6.59 us, 0.120 mV, 0.242 mV
     - 193.9 ns, 1.87 us
     - -0.052 mV, -0.60 mV/ms
     - 0.53 mV, 0.04 us
     - 36.3, 46.3, 36.1 dB
   * - passives against transistors
     - ss, 1.62 V, -40 C, res and cap low
     - 59.9 deg, 56.5 deg, 9.5 dB, 338.3 kHz
     - 6.93 us, 0.100 mV, 0.146 mV
     - 194.1 ns, 2.49 us
     - -0.022 mV, -0.60 mV/ms
     - 0.78 mV, 0.10 us
     - 45.3, 39.3, 32.8 dB
   * - passives against transistors
     - ff, 1.98 V, 105 C, res and cap high
     - 75.4 deg, 78.1 deg, 15.7 dB, 202.7 kHz
     - 9.22 us, 0.124 mV, 0.107 mV
     - 337.1 ns, 1.63 us
     - 0.026 mV, -1.45 mV/ms
     - 0.68 mV, 0.07 us
     - 38.2, 45.9, 35.9 dB
   * - slowest clock (the slow corner)
     - ss, 1.62 V, -40 C, res and cap high
     - 74.1 deg, 79.1 deg, 13.5 dB, 193.4 kHz
     - 11.09 us, 0.091 mV, 0.090 mV
     - 308.3 ns, 3.40 us
     - -0.029 mV, -0.48 mV/ms
     - 0.85 mV, 0.11 us
     - 43.4, 36.4, 32.0 dB
   * - slowest clock at high supply
     - ss, 1.98 V, -40 C, res and cap high
     - 77.4 deg, 81.2 deg, 15.2 dB, 207.6 kHz
     - 10.41 us, 0.134 mV, 0.143 mV
     - 310.1 ns, 2.70 us
     - -0.041 mV, -0.48 mV/ms
     - 0.64 mV, 0.07 us
     - 36.7, 45.9, 35.5 dB

The start-up bench gave 0 us at every crossing, and the 1 ms supply ramp
(``startup_ramp``) 0 us at tt, slow and fast: the reference current is within
5 % of its final value by the end of the ramp. The wake clock stayed inside
194 to 337 ns, against the 117.6 to 555.6 ns that the sequencer's step counts
are sized for, and eleven time constants of the sample fitted in the six
WCLK cycles of the sample step at every crossing. The step rows kept their
ripple below 0.00001 mV, and the largest overshoot was 0.126 mV (fast and hot
at low supply, 100 nF, 100 uA returned) against 0.18 mV. ``buffer_current``
is a row for tt only; at the fast and hot crossing at low supply the buffer
draws 281.5 uA.

The first run of the crossings, on the drawn core with Cc/2 = 16 pF, missed
``phase_margin`` at ss with res and cap low: 46.7 deg at 100 nF. That case is
mended in the circuit (see Phase margin at ss with res and cap low, below);
run X2 reads 59.9 deg there.

First wake clock edge at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture's bias step gives the first WCLK edge 2.7 us after the
enable. Run X2 reads 3.40 us at slow and 2.70 us at slow with 1.98 V; the
first design read 1.49 and 1.31 us there (run X). The row
``wake_clock_first_edge`` of the crossings is missed and stands in
``signoff/pending``. The sequencer counts cycles from the first edge, so a
late edge lengthens the wake-up and breaks no step: ``wake_settle`` at slow
is 11.09 us against 20 us.

The cause is the gate area on VB1. M3 and M4 grew from 160/8 to 240/8
each, because they carry the current buffers' 1.5 times larger current at
the same W/L; they are long for the offset and for the supply rejection at
1 MHz. VB1 must charge their 3840 um2 of gate through the bias generator's
stack before the oscillator's current settles. M3 and M4 back at 160/8 gave
2.71 us on the schematic. Hand runs of ``signoff sim ... wake_osc_clock
--corner slow --schematic`` on changed copies of the circuit, 2026-12-24:

* M3 and M4 at 160/5.33, two thirds of the gate area at the same W/L:
  2.62 us on the schematic and 2.71 us extracted, but ``psrr_1m`` at slow fell
  to 31.4 dB and the offset sigma rose, so the change was not kept.
* The VB1 stack's current doubled in the bias generator: 2.82 us, no earlier
  than the first attempt.
* The filter capacitor CF at 61 by 61 um and 71 by 71 um instead of 87 by
  87 um: 3.34 and 3.33 us against 3.33 us, no change with M3 and M4 at 240/8.
  With M3 and M4 at 160/5.33, CF at 61 by 61 um gave 1.90 us, but the
  filter's corner then leaves about 31.7 dB at 100 kHz (see Supply path).

With the bias generator at its first sizes the edge came at 3.19 us, so the
bias generator's larger devices add about 0.14 us and M3 and M4 the rest.
An edge inside the budget needs either a faster VB1 at start-up (a
start-up current into VB1 that the sequencer releases) or less gate on VB1
with the supply rejection held another way; neither is built yet.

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
transistor-level simulation is involved. Run E2, on commit d1a8748, gave the same
figures.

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

.. list-table:: Model parameters and the decks that give them (run E2, extracted OTA)
   :header-rows: 1

   * - Parameter
     - Deck and figure
     - tt
     - slow
     - fast
   * - ``first_edge_us``
     - ``wake_osc_clock``, EN_BIAS to first WCLK rise
     - 1.915
     - 3.397
     - 1.187
   * - ``wclk_period_ns``
     - ``wake_osc_clock``, mean of eight periods
     - 248.7
     - 308.3
     - 198.0
   * - ``stall_ns``
     - ``wake_osc_clock``, period stretch at the buffer's enable
     - 588.5
     - 729.7
     - 433.9
   * - ``track_tau_ns``
     - ``sampler_step``, 3 to 7 time constants of the wake sample
     - 58.4
     - 66.3
     - 54.6
   * - ``kick_mv``
     - ``sampler_step``, peak of VHOLD as SMP closes
     - -1.850
     - -1.214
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
     - +0.0518
     - -0.0394
     - +0.1563
   * - ``output_delay_ns``
     - ``ota_slew``, EN_OUT to 2% of the step
     - 7.2
     - 11.9
     - 5.3
   * - ``slew_v_per_us``
     - ``ota_slew``, fitted
     - 0.162
     - 0.143
     - 0.204
   * - ``settle_khz``
     - ``ota_slew``, fitted
     - 309.1
     - 226.3
     - 429.0
   * - ``pm_deg``
     - ``loop``, 4.7 nF and 5 mohm
     - 88.3
     - 88.7
     - 87.8
   * - ``pd_vref_mv_per_ms``
     - ``pd_droop``, 10 to 50 us
     - -0.0003
     - -0.0003
     - -0.0584
   * - ``pd_vhold_mv_per_ms``
     - ``pd_droop``, 10 to 50 us
     - -0.516
     - -0.464
     - -1.670

The slew rate and ``settle_khz`` are fitted together, by least squares, so
that a slew-limited first-order loop crosses 50% down to 0.5% of the large
step at the times that ``ota_slew`` shows. The loop's small-signal crossover
is not used for wu: at slow it is 193.4 kHz, but the large step settles as if
it were 226 kHz, because the class-AB output stage gains current with the
signal. ``pd_droop`` holds VREF with the output stage off, and its
-0.058 mV/ms at fast agrees with the ``pd`` bench's 0.058 mV/ms, while the
sampler's hold droop (-1.8 mV/ms) would have been 30 times off. The stall
grew from 442 to 588 ns at tt with the redesign: the buffer's larger stages
and the 15 pF cascode filter draw more from VB1 and VB2 as they start.

.. list-table:: Model against transistors, CL 4.7 nF, ESR 5 mohm (run E2, extracted OTA)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Settle time, model / transistors (us)
     - 7.880 / 7.899
     - 11.122 / 11.092
     - 5.703 / 5.608
   * - ``wake_error_pct`` (row 15 %)
     - 0.23
     - 0.28
     - 1.69
   * - Refresh step, model / transistors (mV)
     - 0.140 / 0.163
     - 0.071 / 0.090
     - 0.194 / 0.185
   * - ``refresh_step_difference_mv`` (own row 0.1 mV)
     - 0.023
     - 0.020
     - 0.008
   * - VREF error, model / transistors (mV)
     - +0.0053 / +0.0057
     - -0.0909 / -0.0906
     - +0.1146 / +0.1132
   * - ``vref_error_difference_mv`` (own row 0.1 mV)
     - 0.0004
     - 0.0003
     - 0.0014

The figures come from the ``model`` bench inside run E2, on commit d1a8748.
The first design's model settled 0.57 us early at slow, where its VREF
approached the band in bursts (see Steps on VREF during the output step);
the present output stage slews without them and the model agrees within
0.3 % at tt and slow and 1.7 % at fast.

A charge injection 20 times too large would move the VREF error by about
0.4 mV and the refresh step by more, so the two rows of the project's own on
the differences catch what the 15 % row cannot. The planted fault
``sampler_switch_width`` draws the sampling switch at W = 8.4 um instead of
0.84 um. It is caught by the row ``model_refresh_band`` on the refresh step
that the model predicts: a hand run of the model bench at tt on a patched
copy of the first design gave 1.92 mV against 0.5 mV (kick +2.08 mV, injection -2.03 mV). The
model followed the fault, with differences of 0.044 mV on the refresh step
and 0.012 mV on the error. Run E2 caught the fault on the present design by
the same row, at 2.17 mV at fast.

Ten-millisecond records
~~~~~~~~~~~~~~~~~~~~~~~

``make records`` fits the model at each corner through the ``model`` bench,
then runs 10 ms in power-down from VREF = VHOLD = 0.9 V and a wake-up followed
by 100 refresh periods. The run of 2026-12-24 on commit c26f987 took 5 min
34 s of wall time and 440 s of CPU, and no corner failed. Every figure is
from the model, fitted on the extracted OTA.

.. list-table:: Model records, CL 4.7 nF
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - VREF droop in power-down, 0.1 to 10 ms (mV/ms)
     - -0.0003
     - -0.0003
     - -0.0584
   * - VREF change over 10 ms of power-down (mV)
     - -0.003
     - -0.003
     - -0.584
   * - VHOLD droop in power-down (mV/ms)
     - -0.516
     - -0.464
     - -1.670
   * - VREF error over 100 refresh periods (mV)
     - +0.005
     - -0.091
     - +0.114
   * - Drift of the period mean, first to last period (mV)
     - -0.0002
     - -0.0003
     - -0.0006
   * - Largest refresh step in 100 periods (mV)
     - 0.175
     - 0.104
     - 0.307

The largest refresh step of the record is larger than the wake bench's, 0.307
against 0.185 mV at fast. The wake bench's settled period follows a hold of
only 23 us after the wake sample, while every later refresh follows 98 us of
hold droop, which at fast is 0.18 mV. The steady-state step still lies inside
the 0.35 mV budget and the 0.5 mV settling band. ``doc/plots/pd_record.png`` is
a copy of the power-down plot that ``make records`` writes.

Cost of the benches
-------------------

The whole of ``.ci/run`` was measured with ``/usr/bin/time`` on one machine of
8 cores, each time on a fresh clone with an empty HOME, before and after the
four blocks were drawn. The Makefile prints each configuration's wall and CPU
time after its verdict. The time of each simulation below is its run folder's
deck-to-log interval, one thread a run.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time
     - ``tough_hold``
     - The four new configurations
     - Longest simulation
   * - Before, commit f497290 (OTA drawn)
     - 22 min 56 s
     - 4951 s
     - 771 s of rows and 480 s of faults, wall
     - none
     - ``rewake`` at slow, 708 s
   * - E3, commit d0aa15a (five blocks drawn)
     - 29 min 50 s
     - 6676 s
     - 1413 s wall, 5540 s CPU
     - 889 s CPU
     - ``rewake`` at tt, 782 s
   * - E4, commit e53728b (five blocks drawn)
     - 23 min 24 s
     - 5319 s
     - 1099 s wall, 4408 s CPU
     - 730 s CPU
     - ``rewake`` at slow, 594 s

In run E4 the configurations took, in wall and CPU time: ``beta_ref`` 74 s
and 186 s, ``bias_gen`` 50 s and 202 s, ``ota`` 12 s and 47 s, ``sampler``
25 s and 147 s, ``tough_hold`` 1099 s and 4408 s (654 s of rows and 445 s of
faults), ``wake_osc`` 34 s and 194 s. Within ``tough_hold`` the ``rewake``
bench took 1707 s of its runs, ``step`` 359 s, ``load_step`` 308 s, ``wake``
230 s and ``loop`` 224 s. The run before the drawing ran while other work
shared the machine for part of its time, and runs E3 and E4 differ by 25 %
in CPU on circuits that differ only in one capacitor, so machines and runs of
this kind vary by about that much; the drawing itself adds the four
configurations (730 s of CPU in run E4) and makes each whole-circuit run
larger. The ``rewake`` runs, the macro with its transistor-level sequencer at
a 1 ns step over 55 us, took 545 to 594 s in run E4, 699 to 782 s in run E3
and 630 to 708 s before the drawing, around the 10 minutes that a single
simulation may take, so they stand in ``signoff/pending``.

One ngspice run takes one thread. On the present design, from the runs that
``make datasheet-curves`` records in ``build/datasheet/runs.md`` (2026-12-24,
three runs at a time, OTA extracted), a run of ``psrr`` takes about 4 s of
CPU, one of ``supply_step`` about 11 s and one of ``load_step`` about 40 s;
the ``loop`` bench's 45 runs of the load sweep took 79 s. The ``rewake``
bench takes about 410 s of CPU a corner, since it runs the transistor-level
sequencer at a 1 ns step limit (see Sequencer leaving its sequence in the
rewake bench), and is the longest run of the sign-off. Run S2 took 9 min
22 s of wall time and 2145 s of CPU, run E2 28 min 46 s and 4330 s (1207 s
of it for the faults, before the loaded step rows were split off), run X2
723 s and 2875 s, and ``make records`` 5 min 34 s and 440 s.

On the first design, CPU time (user) of ``signoff sim
signoff/tough_hold.toml BENCH --corner tt -j 1`` with the OTA extracted,
2026-12-24, from ``/usr/bin/time``, was: ``loop`` 20.5 s for eight load points,
``step`` 19.2 s for six load points, ``offset`` 12.3 s for 30 samples,
``wake`` 48.8 s, ``pd`` 4.8 s, ``startup`` 5.4 s, ``seq`` 1.1 s (Icarus, RTL
and gate netlist) and ``rewake`` 214.8 s at its 2 ns step limit. Run E
took 338 s of wall time and 1087 s of CPU on 8 cores (294 s for the rows,
43 s for the faults); run A took 14 s. The ``model`` bench took 79.2 s of
CPU at tt, 72.4 s at slow and 79.8 s at fast (``/usr/bin/time`` on ``signoff
sim ... model --corner C``), and about 50 s of wall time each, with three
ngspice runs at a time. The transistors' wake deck is most of it.

``make -s flow`` from an empty ``build/`` took 58.8 s of wall time and 71.7 s
of CPU (62.5 s user, 9.2 s system) on 2026-12-24, with the flow on two
threads. The ``flow`` bench in ``signoff sim`` took 62.8 s of wall time.

The whole of ``.ci/run`` on a fresh clone of commit bad4677 (first design)
in a folder with capitals, with an empty HOME, took 485 s of wall time and
1307 s of CPU on 8 cores on 2026-12-24. It ended in SIGNOFF PASS for
``signoff/ota.toml`` and SIGNOFF OPEN for ``signoff/tough_hold.toml``, with
only the items of ``signoff/pending`` open, and its rows gave the same
figures as run E.

Design failures and their fixes
-------------------------------

Charge injection of the first drawn sampler
   The first drawing of the sampler placed the phase logic and the bootstrap
   devices in rows with met2 buses across each row and met3 trunks up the
   cell, with Cboot and the BT well at the top and the switch at the bottom
   right. Every internal net then carried 10 to 18 fF against the 2 fF that
   the schematic had been designed with (G 11.4, BT 17.6, X 9.8, BB 14.0 fF).
   The sampler's block deck at tt gave an injection of +0.397 mV against the
   schematic's -0.111 mV and a kick at the refresh of -1.96 mV against
   -0.46 mV, and the wake bench with the drawn sampler read a VREF error of
   0.61 mV and a refresh step of 0.40 mV at fast (0.05 and 0.12 mV on the
   schematic). With that load X fell slowly when the switch closed, XMchg
   drained BT into VDD while G lagged, and BT boosted to 2.1 V instead of
   2.6 V. At turn-off the gate discharge then no longer took BT down with G,
   so the switch's charge no longer balanced the dummy's, and the injection
   changed sign. Removing the extracted capacitors on X alone brought the
   injection back to -0.12 mV; making Cboot larger and the X drivers stronger
   in the extracted netlist did not. The sampler was redrawn with the
   bootstrap devices and Cboot beside the switch and G, BT, X and BB wired
   locally on li, met1 and short straps (G 2.9, X 1.7 fF; BT and BB 3.0 and
   3.4 fF besides the 4.6 fF edge of Cboot, which sits across it). The
   injection is now -0.047 mV at tt, +0.023 mV at fast and -0.053 mV at slow,
   within 0.07 mV of the schematic. The kick stays about 1 mV larger than the
   schematic's (-1.45 against -0.46 mV at tt), because each femtofarad from
   G, BT or BB to a fixed node costs about 0.15 mV of kick and Cboot's own
   bottom plate brings 1.85 fF to the substrate; the 2 us refresh pulse
   restores it through REFIN before the switch opens, and the refresh step on
   VREF reads 0.14 mV at fast.

Wake clock 20% slow on the drawn oscillator
   With the drawn oscillator the wake clock's period at tt grew from 247 ns
   on the schematic to 297 ns (303 to 374 ns at slow, 201 to 237 ns at fast),
   and the wake-up at slow from 10.60 to 12.15 us (run E3). Magic gives the
   lone 22 um timing MIM 41.6 fF of plate edge on vc, each extra head of the
   Rhi and Rlo serpentines adds about 0.96 kohm, and the comparator's wiring
   lengthens the loop delay. Ct went from 22 to 19.5 um square, which puts the
   extracted period at 245 ns at tt, 311 ns at slow and 194 ns at fast
   (``signoff sim`` of the wake clock's block deck with the drawn oscillator),
   with the first edge back at 1.83, 3.21 and 1.13 us.

Restart bench's operating point
   The first restart deck left the OTA's input on a hold capacitor alone, so
   the operating point found a singular matrix at that node, every gmin and
   source step failed, and ngspice fell back to a transient operating point
   without saying so in the figures. The deck now sets the held node and VREF
   at 0.9 V by .ic, and the operating point converges directly.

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

Sinking oscillation with one RD2-CD2 network
   The first floating class-AB stage kept RD2-CD2 on v3 alone. Returning
   100 uA into VREF at 4.7 and 10 nF then oscillated at every corner, 30 mV
   peak to peak in the ``step`` bench. While sinking, v3 stays near its
   floor and v4 carries the signal (v4 moves gm_MAP/gm_MAN times as far as
   v3), so stage 3 lost its compensation. RD2-CD2 is split into equal halves
   onto v3 and v4.

Limit cycle with a larger output stage
   Output devices 1.25 times wider passed every small-signal row, but the
   ``supply_step`` deck at slow, 4.7 nF, started a 7 MHz limit cycle of
   20 mV from its initial transient, with v3 and v4 swinging rail to rail.
   The class-AB output gains transconductance with amplitude, so the inner
   loop loses its damping in large signal. The damping was then measured
   with a current kick and held above 0.15 at 100 uA of load, and every
   large-signal bench (``supply_step``, ``load_step``, ``wake``) was checked
   for ringing that outlasts the step.

Operating point on another solution
   At slow, 100 nF and 100 uA returned, the loop deck found a balanced
   operating point, and its AC analysis, which computes its own, then landed
   on a railed one: the loop gain read -7 dB at 1 uHz and no crossover.
   Repeated ``op`` commands from a converged point failed Newton, gmin and
   source stepping. The loop had 190 dB of gain. A 1 Mohm resistor from v1
   to d1 limits it to 140 to 158 dB, and every operating point of the loop
   and step benches now converges at the first attempt.

Power-down current through the filter
   The first cascode gate filter clamped vb2f to VSS in power-down while
   its resistor still reached VB2, which the bias generator pulls to VDD:
   1.65 uA at tt. A switch on EN_OTA now cuts the resistor.

Power-down droop with lvt output devices
   With the lvt M15 and M17 behind minimum-length switches, VREF rose at
   8.9 mV/ms in power-down at fast. The switches are now at L = 0.5 um,
   and the droop is 0.058 mV/ms (stretch row 2 mV/ms).

Systematic offset after the buffers' current rose
   Raising the current buffers' current left M11 at a lower current density
   than the mirror, so v1 balanced 60 to 80 mV below d1 and the offset
   reached 0.2 mV at fast. M11 is now 14.7/6, the mirror's density.

Overshoot of the wake-up step
   With the new output stage the wake-up's 100 mV step no longer slews in
   bursts, and with CD1 at 1 pF it overshot by 0.9 mV and came back over
   2 us. The model's first-order settling cannot follow that, and
   ``model_wake`` read 15.7 % at tt on the schematic. The overshoot came
   from the RD1-CD1 doublet: CD1 at 0.65 pF leaves none, and the model now
   agrees within 1.7 %.

Current after power-down from run
   After power-down, MAP's gate vabp floated up slowly on its stack's
   leakage while v3 was clamped to VDD and v4 to VSS, so MAP carried 2.7 uA
   from one clamp to the other 5 to 8 us later (row
   ``rewake_pd_current_tt``). The pair's gates are now clamped too.

Wake clock cycle cut short by the filter
   Clamped to VSS in power-down, the 15 pF filter drew 5.5 pC from VB2 when
   EN_OTA rose, and the wake clock's cycle that began there ended after
   about 170 ns instead of 250 ns at tt. The bypass now holds vb2f on VB2
   whenever the output stage is off, so the filter follows VB2 down
   during the bias step.

Sequencer leaving its sequence in the rewake bench
   With the new buffer, the transistor-level sequencer in the ``rewake``
   deck returned to its bias step two or three times during the first
   wake-up at tt, and ``top_settle`` read 23 us. The flip-flops changed
   state between regular clock edges. The same deck at a 1 ns step limit
   ran the sequence once, at tt, slow and fast, with the same circuit, so
   the step limit is now 1 ns. The ``rewake`` bench then takes about 410 s
   of CPU a corner.

Open risk
   One early wake run at tt (while the buffer still oscillated) ended with
   ngspice's error "time reversal in Icarus Shim VPI". It has not come back
   in the runs since. A run that shows it fails, since signoff reads the error.

Steps on VREF during the output step
------------------------------------

This section is about the first design. The present output stage, class AB
through the floating pair, slews the same step without bursts (see Overshoot
of the wake-up step).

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
Four attempts are recorded, each from the ``loop`` bench; the first three
are on the first design:

1. RD1 = RD2 = 700 kohm, CD1 = CD2 = 2 pF, Cc = 32 pF, 10 uA tail: 42 to
   45 deg at 1 uF, but the inner loop oscillated at 4.7 nF (see above).
2. 5 uA tail, RD2 = 200 kohm: 9.7 to 15.5 deg at 1 uF.
3. RD1 = 700 kohm, CD1 = 1 pF, RD2 = 200 kohm, CD2 = 2 pF, Cc = 32 pF,
   5 uA tail, on the schematic: -4.5 to 0.2 deg.

The extracted first core (Cc/2 = 20 pF, RD2 = 150 kohm) gave -1.6 to 2.7 deg
at 1 uF (run E). With RD2 at 700 kohm (the planted fault
``rd2_at_rd1_length``, a hand run of the loop bench on that extracted core)
the 1 uF margin was 33.5 deg while the inner loop rang at 5.8 mV at 4.7 nF.
A larger RD moves the inner pole pair up and helps at 1 uF and 100 nF, but
lowers the damping of the inner loop at 4.7 nF. Holding both ends needs more
damping from the current buffers than that bias gave, and the 4.7 to 100 nF
rows were kept first.

4. The present design, with the current buffers at 1.5 times their first
   current and RD2-CD2 split into two halves of 120 kohm and 0.88 pF, reads
   8.5 to 16.5 deg on the schematic (run S2) and 9.6 to 17.5 deg extracted
   (run E2), worst at fast; 5.9 to 19.2 deg over the crossings (run X2). The
   damping of the inner loop (see Inner Miller loop and the output current)
   now bounds RD2 from above, as it did before.

The margin falls below 50 deg beyond 142 nF at fast, 192 nF at tt and 232 nF
at slow, and stays above zero up to 1 uF at every corner (``make
datasheet-curves``, extracted OTA, ESR 5 mohm): at 1 uF the buffer is stable
but barely damped, and 45 deg there stays out of reach with this
compensation.
