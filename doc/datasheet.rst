tough-hold datasheet
====================

tough-hold is a sampled and buffered 0.9 V reference macro for an
optical-transceiver PHY on SKY130. Every 100 us a bootstrapped NMOS switch
samples the reference at REFIN for 2 us onto a 5 pF MIM hold capacitor (Ch),
and a four-stage OTA with hybrid cascode compensation buffers the held voltage
(VHOLD) onto VREF, which carries 4.7 to 100 nF of decoupling. PD powers every
branch down. When you release PD, a sequencer on ``sky130_fd_sc_hd`` brings
the macro back up in order (bias, OTA, sample, output) within the
specification's 20 us. The macro has no trim.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - analog and logic supply
   * - VSS
     - ground
     - 0 V
     - ground
   * - REFIN
     - analog input
     - 0.9 V through 10 kohm
     - reference to be sampled
   * - SCLK
     - digital input
     - 0 or VDD, real edges
     - refresh clock, high for 2 us every 100 us
   * - PD
     - digital input
     - 0 or VDD
     - power-down, asynchronous, high is down, and must be high while VDD ramps
   * - VREF
     - analog output
     - 0.9 V
     - buffered reference for 4.7 to 100 nF with 5 to 50 mohm of ESR

PD is the sequencer's only reset. Hold it high while VDD ramps, and release
it once VDD is within its range. SCLK is ignored until the wake-up has ended,
and a pulse that is already high then is skipped.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - REFIN, through a source resistance of 10 kohm
     -
     - 0.9
     -
     - V
   * - SCLK period, high for 2 us
     -
     - 100
     -
     - us
   * - SCLK and PD levels, low and high
     - 0
     -
     - VDD
     - V
   * - Load capacitance on VREF (CL)
     - 4.7
     -
     - 100
     - nF
   * - ESR of the load
     - 5
     -
     - 50
     - mohm

Electrical characteristics
--------------------------

Every figure in the table below comes from transistor-level simulation in
ngspice, and none from the model, whose figures are in the section Model.
Every figure is marked "extracted": the OTA is simulated
from the capacitance extraction of its drawn layout, and the other blocks
(``beta_ref``, ``bias_gen``, ``sampler``, ``wake_osc`` and the kit's buffer
cells) from their schematics with estimated wire loads. The corners are
these:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast
     - ff
     - 1.98 V
     - 105 C
     - low

Min and Max are the least and the greatest figure over the three corners
and over the loads of the conditions. Typ is the tt corner at the worst load
of the conditions. A limit is the specification's unless it is marked "own",
which is a row of the project's own for a case that the specification's rows
leave open. A stretch row is printed and gates nothing.

The figures come from two runs, both with the OTA extracted:

* Run C is the CI run of 2026-12-24 on commit bad4677 (``signoff run
  signoff/tough_hold.toml``, every bench at tt, slow and fast, and the offset
  with 30 fixed-seed samples at each corner). Its design is the one of this
  datasheet. The whole CI job took 485 s of wall time and 1307 s of CPU on
  8 cores.
* Run D is ``make datasheet-curves`` of 2026-12-24 on commit d7752bf. It runs
  the benches below through ``signoff sim``, three simulations at a time.

.. list-table::
   :header-rows: 1

   * - Command of run D
     - Wall time
     - CPU time
   * - ``signoff sim signoff/tough_hold.toml loop --at
       cload=4.7n,6.8n,10n,15n,22n,33n,47n,68n,100n,150n,220n,330n,470n,680n,1u
       --at esr=5m -j 3``
     - 22 s
     - 60 s
   * - ``signoff sim signoff/tough_hold.toml wake --at esr=5m -j 3``
     - 26 s
     - 73 s
   * - ``signoff sim signoff/tough_hold.toml offset -j 3``
     - 16 s
     - 44 s
   * - ``signoff sim signoff/tough_hold.toml noise --at cload=4.7n,100n --at
       esr=5m -j 3``
     - 3 s
     - 6 s
   * - ``signoff sim signoff/tough_hold.toml psrr --at cload=4.7n,100n --at
       esr=5m -j 3``
     - 6 s
     - 13 s
   * - ``signoff sim signoff/tough_hold.toml supply_step --at cload=4.7n,100n
       --at esr=5m -j 3``
     - 16 s
     - 45 s

The load sweep of ``loop`` exits with a failure because the loop bench's rows
are held at every load of the sweep and miss 50 deg above about 160 nF. Every
run of the sweep gave its figures. The whole of run D took 99 s of wall time and
255 s of CPU. Its ``wake`` and ``offset`` runs gave the same figures
as run C.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Phase margin
     - CL 4.7 to 100 nF, ESR 5 to 50 mohm
     - 66.5 deg
     - 69.9 deg
     - 88.6 deg
     - at least 50 deg
     - extracted, C
   * - Gain margin
     - CL 4.7 to 100 nF, ESR 5 to 50 mohm
     - 17.7 dB
     - 18.2 dB
     - 21.4 dB
     - at least 6 dB
     - extracted, C
   * - Open-loop DC gain
     - CL 4.7 nF
     - 189.9 dB
     - 197.1 dB
     - 197.9 dB
     - at least 100 dB
     - extracted, C
   * - Loop unity-gain frequency
     - CL 4.7 nF
     - 165.6 kHz
     - 230.9 kHz
     - 318.1 kHz
     - at least 150 kHz
     - extracted, C
   * - Phase margin at 1 uF
     - ESR 5 and 50 mohm
     - -1.6 deg
     - -1.1 deg
     - 2.7 deg
     - at least 45 deg, stretch, missed
     - extracted, C
   * - Largest load with 50 deg of phase margin
     - ESR 5 mohm
     - 164 nF
     - 183 nF
     - 192 nF
     -
     - extracted, D
   * - Largest stable load (phase margin above 0)
     - ESR 5 mohm
     - 920 nF
     - 951 nF
     - 953 nF
     -
     - extracted, D
   * - Wake-up, PD release to VREF within 0.5 mV
     - VREF precharged 100 mV low, CL 4.7 nF
     - 6.11 us
     - 8.10 us
     - 10.24 us
     - at most 20 us
     - extracted, C
   * - Wake-up of the macro with its gate-level sequencer
     - CL 4.7 nF, ESR 5 mohm
     - 7.62 us
     - 7.62 us
     - 13.10 us
     - at most 20 us, own
     - extracted, C
   * - Second wake-up after 10 us of power-down from run
     - CL 4.7 nF, ESR 5 mohm
     - 5.52 us
     - 7.84 us
     - 11.87 us
     - at most 20 us, own
     - extracted, C
   * - Systematic VREF error
     - mean over a settled refresh period, no mismatch
     - 0.045 mV
     - 0.047 mV
     - 0.053 mV
     - at most 2 mV
     - extracted, C
   * - Refresh step on VREF
     - CL 4.7 nF, ESR 5 and 50 mohm
     - 0.075 mV
     - 0.126 mV
     - 0.153 mV
     - at most 0.5 mV, own
     - extracted, C
   * - Input offset, sigma
     - 30 fixed-seed mismatch samples a corner
     - 1.76 mV
     - 1.88 mV
     - 2.01 mV
     - at most 2.5 mV
     - extracted, mismatch, C
   * - Late ripple after a 1 mV step at REFIN
     - CL 4.7 to 100 nF, 11 to 17 us after the step
     -
     -
     - 0.00008 mV
     - at most 0.05 mV, own
     - extracted, C
   * - Active supply current
     - mean over a settled refresh period
     - 114.3 uA
     - 187.9 uA
     - 307.7 uA
     - at most 600 uA at tt
     - extracted, C
   * - Power-down supply current at tt
     - logic included
     -
     - 0.0013 uA
     -
     - at most 0.5 uA
     - extracted, C
   * - Power-down supply current at fast
     - logic included
     -
     -
     - 0.175 uA
     - at most 5 uA
     - extracted, C
   * - VREF droop in power-down at fast
     - CL 4.7 nF
     -
     -
     - 0.029 mV/ms
     - at most 2 mV/ms, stretch
     - extracted, C
   * - Reference start-up after a 100 us supply ramp
     -
     - 0 us
     - 0 us
     - 0 us
     - at most 20 us
     - extracted, C
   * - Output noise density at 1 kHz
     - buffer only, CL 4.7 and 100 nF
     - 304 nV/rtHz
     - 316 nV/rtHz
     - 332 nV/rtHz
     -
     - extracted, D
   * - Output noise, 10 Hz to 1 MHz
     - buffer only, CL 4.7 nF
     - 77.1 uV rms
     - 79.7 uV rms
     - 79.8 uV rms
     -
     - extracted, D
   * - Output noise, 10 Hz to 1 MHz
     - buffer only, CL 100 nF
     - 87.2 uV rms
     - 95.1 uV rms
     - 100.6 uV rms
     -
     - extracted, D
   * - Sampled noise on Ch, sqrt(kT/C)
     - nominal 5 pF at the corner's temperature
     - 25.4 uV rms
     - 28.8 uV rms
     - 32.3 uV rms
     -
     - calculation, D
   * - VREF noise while holding, estimate
     - CL 4.7 nF
     - 81.2 uV rms
     - 84.8 uV rms
     - 86.1 uV rms
     -
     - extracted, estimate, D
   * - VREF noise while holding, estimate
     - CL 100 nF
     - 90.8 uV rms
     - 99.4 uV rms
     - 105.6 uV rms
     -
     - extracted, estimate, D
   * - Supply rejection at 1 Hz
     - VHOLD refreshed, CL 4.7 and 100 nF
     - 113.6 dB
     - 113.6 dB
     - 114.9 dB
     -
     - extracted, D
   * - Supply rejection at 1 kHz
     - holding, CL 4.7 and 100 nF
     - 48.4 dB
     - 48.7 dB
     - 52.6 dB
     -
     - extracted, D
   * - Supply rejection at 100 kHz
     - holding, CL 4.7 and 100 nF
     - 14.0 dB
     - 14.0 dB
     - 16.7 dB
     -
     - extracted, D
   * - Supply rejection at 1 MHz
     - holding, CL 4.7 and 100 nF
     - 6.0 dB
     - 6.0 dB
     - 16.0 dB
     -
     - extracted, D
   * - Least supply rejection, 1 kHz to 100 MHz
     - holding, CL 4.7 nF
     - -8.9 dB
     - -8.9 dB
     - -2.1 dB
     -
     - extracted, D
   * - Least supply rejection, 1 kHz to 100 MHz
     - holding, CL 100 nF
     - 2.7 dB
     - 2.9 dB
     - 6.7 dB
     -
     - extracted, D
   * - Peak VREF excursion in a supply step
     - 100 mV step with 10 ns edges and back, CL 4.7 nF
     - 49.4 mV
     - 57.4 mV
     - 59.8 mV
     -
     - extracted, D
   * - Peak VREF excursion in a supply step
     - 100 mV step with 10 ns edges and back, CL 100 nF
     - 16.7 mV
     - 20.1 mV
     - 22.2 mV
     -
     - extracted, D
   * - VREF back within 0.5 mV after a supply edge
     - 100 mV step with 10 ns edges, CL 4.7 nF
     - 3.30 us
     - 4.92 us
     - 5.72 us
     -
     - extracted, D
   * - VREF back within 0.5 mV after a supply edge
     - 100 mV step with 10 ns edges, CL 100 nF
     - 4.94 us
     - 10.86 us
     - 13.19 us
     -
     - extracted, D
   * - VHOLD shift while the supply is stepped
     - 100 mV step, hold droop taken out
     - -0.343 mV
     - -0.291 mV
     - 0.199 mV
     -
     - extracted, D
   * - VHOLD shift left after the step
     - hold droop taken out
     -
     -
     - 0.0006 mV
     -
     - extracted, D

The active current at slow and fast is the ``idd_active_ua`` figure that the
wake bench printed in run C at those corners, where no row holds it. The
power-down figures were simulated at tt and fast only, as their rows ask.
The supply step goes up at slow (1.62 to 1.72 V) and down at tt and fast, so
that the supply stays within its range, which is why VHOLD moves the other
way at slow.

Curves
------

Loop gain
~~~~~~~~~

The loop is broken at the OTA's feedback input by a Tian probe, with REFIN
through its 10 kohm on the non-inverting input. The hybrid cascode
compensation holds the unity-gain frequency between 230 and 272 kHz at tt
from 4.7 to 150 nF, and the load moves mainly the phase above it.

.. figure:: plots/loop_gain.png

   Loop gain at 4.7 and 100 nF, tt and fast, ESR 5 mohm, extracted OTA.
   Run D (``make datasheet-curves``, 2026-12-24, commit d7752bf), drawn by
   ``doc/plots/loop_gain_plot.py``.

Phase margin against load
~~~~~~~~~~~~~~~~~~~~~~~~~

Above 100 nF the phase margin falls steeply. With 5 mohm of ESR the buffer
keeps the specification's 50 deg up to 164 nF at fast (183 nF at tt, 192 nF at
slow), and it is stable, with a phase margin above 0, up to 920 nF at fast
(951 nF at tt, 953 nF at slow). Each load is found by interpolating the
margin linearly in the logarithm of the load between the swept loads
(``measure/load_margin.py``). At 1 uF the margin is -1.6 to 2.7 deg, so the
stretch row of 45 deg at 1 uF is missed. The specification's rows hold from
4.7 to 100 nF, and you should keep your decoupling within that range. Note
that a 100 nF capacitor with a tolerance of +20% still keeps more than 50 deg
at every corner, while a second 100 nF capacitor in parallel does not.

.. figure:: plots/margin_load.png

   Phase margin at 15 loads from 4.7 nF to 1 uF, tt, slow and fast, ESR
   5 mohm, extracted OTA. Run D, drawn by ``doc/plots/margin_load_plot.py``.

Wake-up
~~~~~~~

PD is released at 1 us with VREF precharged 100 mV low and Ch discharged.
The sequencer enables the bias, then the OTA, then the sample, then the
output stage. VREF steps up while the output stage slews and is within
0.5 mV of its settled value at 6.1 us (fast) to 10.2 us (slow). The first
refresh at 30 us moves VREF by at most 0.153 mV.

.. figure:: plots/wake_corners.png

   VREF after the release of PD at tt, slow and fast, 4.7 nF, ESR 5 mohm,
   extracted OTA, with the sequencer RTL co-simulated behind kit buffers.
   Run D, drawn by ``doc/plots/wake_corners_plot.py``.

Offset
~~~~~~

Each of the 30 fixed-seed samples at each corner draws the kit's mismatch
for every device, and the offset is VREF less REFIN at the operating point
of the buffer in unity gain. The samples are the same in runs C and D.

.. figure:: plots/offset_histogram.png

   Input offset over 30 fixed-seed mismatch samples at tt, slow and fast,
   extracted OTA. Run D, drawn by ``doc/plots/offset_histogram.py``.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the noise of the held reference is an estimate from ``.noise``.
The noise bench puts the buffer in unity gain with its load and reads the
noise density at VREF from 10 Hz to 1 MHz. The 10 kohm source resistor is
made silent, because in hold the buffer's input is Ch and not the source.
Each refresh leaves on Ch a sample of the noise of the switch and the source,
sqrt(kT/C), which is 28.8 uV rms at 27 C for the nominal 5 pF and stays until
the next refresh. The estimate of VREF noise while holding is the root sum of
squares of that sample and the buffer's own noise. It is 85 uV rms at tt on
4.7 nF and 99 uV rms on 100 nF, where the noise peaks near the loop's
crossover.

Flicker noise dominates the density up to about 10 kHz. A hand run of the
noise deck at tt on 4.7 nF with ngspice's contribution of each device showed
that the flicker noise of the NMOS mirror of the folded cascode (M9 and M10)
sets the density at 1 kHz, and the bias chain sets it at 1 MHz. The kit's ``res_high_po`` makes thermal noise in ``.noise``.
The bench checks this at every run by setting a poly resistor of RD1's size
against a plain resistor, both without current, and the ratio of their
density squared over resistance is 1.00 at every corner.

.. figure:: plots/noise.png

   Output noise density of the buffer, tt at 4.7 and 100 nF, slow and fast
   at 4.7 nF, source resistor silent, extracted OTA. Run D, drawn by
   ``doc/plots/noise_plot.py``.

Supply rejection
----------------

The psrr bench drives the whole analog macro in the run step, with the
enables from kit buffers on VDD and the switch open, and applies an AC
source in series with VDD. Between refreshes VHOLD has no DC path, so a
small-signal analysis cannot place it. The bench therefore ties VHOLD to
REFIN through 1 Gohm, which stands in for the refresh and sets a corner at
32 Hz. From 1 kHz up VHOLD holds as it does between refreshes, and the
analysis reads the coupling of an open hold for 100 us and longer, which is
an upper bound below the 10 kHz refresh rate. For the figure at 1 Hz the
same resistor is lowered to 1 kohm, which is about the switch's own
resistance, so that VHOLD is refreshed. No AC analysis shows how the charge
injection of each refresh moves with VDD.

The rejection is above 113 dB at 1 Hz, and about 49 dB at 1 kHz, where the
coupling onto the open hold node sets it. Above 10 kHz the buffer's own
rejection falls with its loop gain, to 14 dB at 100 kHz and 6 dB at 1 MHz.
On 4.7 nF the ripple on VREF is larger than the ripple on VDD between about
5 and 10 MHz, by up to 8.9 dB. If the supply of your PHY carries ripple
above 100 kHz, you must filter VDD for the macro, because the macro removes
little of it.

.. figure:: plots/psrr.png

   Supply rejection from VDD to VREF at tt on 4.7 and 100 nF, ESR 5 mohm,
   holding (from 1 kHz) and with VHOLD refreshed, extracted OTA. Run D, drawn
   by ``doc/plots/psrr_plot.py``.

The supply_step bench holds the whole analog macro after one refresh and
steps VDD by 100 mV with 10 ns edges at 30 us and back at 50 us. VREF moves
by up to 60 mV on 4.7 nF and 22 mV on 100 nF at the edges, and is back within
0.5 mV of its level 5.7 us after an edge on 4.7 nF and 13.2 us after an edge
on 100 nF. VHOLD moves by
0.29 mV at tt while the supply is stepped and returns with it. The shift
left on VHOLD after the step, with the hold droop taken out, is under 1 uV
at every corner and load, so the held value is not disturbed by a supply
step between refreshes.

.. figure:: plots/supply_step.png

   VDD, VREF and the shift of VHOLD through the supply step at tt on 4.7
   and 100 nF, ESR 5 mohm, extracted OTA. Run D, drawn by
   ``doc/plots/supply_step_plot.py``.

Noise, supply rejection and the supply step were run at 4.7 and 100 nF with
5 mohm of ESR at tt, slow and fast. They were not run at 10 nF, at 50 mohm,
or at the corner crossings.

Layout
------

The OTA core, with its compensation network, is drawn in a common-centroid
layout of 399.95 by 138.50 um (55 395 um2). It is clean in Magic's DRC and the
kit's KLayout deck and matches its schematic in netgen's LVS
(``signoff run signoff/ota.toml``, run C). The other blocks are schematics.

.. figure:: plots/ota_layout.png

   The drawn OTA core, from ``make layout-plot`` (``doc/plots/layout_plot.py``).

Wake-up sequencer
-----------------

The sequencer is synthesised onto ``sky130_fd_sc_hd``. Its wake clock WCLK
runs from the bias current at 1.8 to 8.5 MHz over the corners and stops once
the wake-up has ended. ``make flow`` takes it through the kit's stock OpenROAD
flow with WCLK constrained at 115 ns and a 5 % derate. The routed block has no
DRC or antenna violation, and its worst slacks are 24.649 ns (setup) and
0.900 ns (hold) at the slow Liberty corner, and 26.277 ns and 0.228 ns at the
fast one (``signoff sim signoff/tough_hold.toml flow``, 2026-12-24, commit
a0c1d7e, routed layout with its extracted parasitics). The design notes give
each constraint with its reason.

Model
-----

``model/th_model.sv`` is a real-number SystemVerilog model of the macro,
simulated in Icarus, around the sequencer's own RTL. It takes each of its
parameters (wake clock, sampler track, kick, injection and droop, the buffer's
offset, slew and settling, and the droop of VREF in power-down) from a block
deck that the ``model`` bench runs at the same corner, with the OTA
extracted. The design notes list the equations and the parameters.

.. list-table:: Model against transistors, CL 4.7 nF, ESR 5 mohm
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Wake-up settling, model
     - 8.22 us
     - 9.66 us
     - 5.85 us
     -
   * - Wake-up settling, transistors
     - 8.10 us
     - 10.24 us
     - 6.11 us
     - at most 20 us
   * - Model error on the wake-up settling
     - 1.45 %
     - 5.61 %
     - 4.36 %
     - at most 15 %
   * - Refresh step, model less transistors
     - 0.016 mV
     - 0.008 mV
     - 0.003 mV
     - at most 0.1 mV, own
   * - VREF error, model less transistors
     - 0.0004 mV
     - 0.0005 mV
     - 0.0015 mV
     - at most 0.1 mV, own

These figures come from ``signoff sim signoff/tough_hold.toml model --corner
C`` at each corner, 2026-12-24, on the design of commit 56bbfaa. The
differences are magnitudes.

The model runs records that are too long for the transistors. ``make
records`` fits it at each corner and runs 10 ms in power-down from VREF =
VHOLD = 0.9 V, and a wake-up followed by 100 refresh periods (run of
2026-12-24 on commit a7fdb45). Every figure in this table is from the model.

.. list-table:: Ten-millisecond records, model, CL 4.7 nF
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - VREF droop in power-down
     - +0.0002 mV/ms
     - -0.000002 mV/ms
     - -0.0288 mV/ms
   * - VREF change over 10 ms of power-down
     - +0.002 mV
     - -0.00002 mV
     - -0.288 mV
   * - VREF error over 100 refresh periods
     - -0.048 mV
     - -0.053 mV
     - -0.044 mV
   * - Largest refresh step in 100 periods
     - 0.145 mV
     - 0.116 mV
     - 0.264 mV

Note that the refresh step in steady refresh is larger than the first
refresh after a wake-up (0.264 against 0.153 mV at fast), because each later
refresh follows 98 us of hold droop instead of 23 us. It stays inside the
0.5 mV settling band.

.. figure:: plots/pd_record.png

   VREF over 10 ms of power-down at tt, slow and fast, 4.7 nF, from the
   model. ``make records`` (``model/records.py``), 2026-12-24, commit
   a7fdb45.
