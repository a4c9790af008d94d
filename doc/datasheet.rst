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
     - 0.9 V, up to 100 uA drawn or returned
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
   * - DC load current on VREF, positive when drawn
     - -100
     -
     - +100
     - uA

Electrical characteristics
--------------------------

Every figure in the table below comes from transistor-level simulation in
ngspice, but the sampled noise on Ch (a calculation) and the load range (the
design's, which the rows hold at its ends), and none from the model, whose
figures are in the section Model. Every simulated figure is marked "extracted": the OTA is simulated
from the capacitance extraction of its drawn layout, and the other blocks
(``beta_ref``, ``bias_gen``, ``sampler``, ``wake_osc`` and the kit's buffer
cells) from their schematics with estimated wire loads. Those four blocks
have been drawn since, and the section Layout gives every row that their
drawing moves with all five blocks extracted (run E4); the table keeps the
figures of run E2. The corners are these:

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

* Run E2 is ``signoff run signoff/tough_hold.toml`` of 2026-12-24 on commit
  d1a8748 (every bench at tt, slow and fast, the offset and the loop's
  unity-gain frequency with 30 fixed-seed mismatch samples at each corner).
  Its circuits are those of this datasheet. It took 28 min 46 s of wall time
  and 4330 s of CPU on 8 cores.
* Run D2 is ``make datasheet-curves`` of 2026-12-24 on commit c409d0f, whose
  circuits are the same. It runs the benches below through ``signoff sim``,
  three simulations at a time.

.. list-table::
   :header-rows: 1

   * - Command of run D2
     - Wall time
     - CPU time
   * - ``signoff sim signoff/tough_hold.toml loop --at
       cload=4.7n,6.8n,10n,15n,22n,33n,47n,68n,100n,150n,220n,330n,470n,680n,1u
       --at esr=5m --at iload=0 --samples 0 -j 3``
     - 27 s
     - 72 s
   * - ``signoff sim signoff/tough_hold.toml wake --at esr=5m -j 3``
     - 39 s
     - 108 s
   * - ``signoff sim signoff/tough_hold.toml offset -j 3``
     - 34 s
     - 93 s
   * - ``signoff sim signoff/tough_hold.toml noise --at cload=4.7n,100n --at
       esr=5m -j 3``
     - 9 s
     - 16 s
   * - ``signoff sim signoff/tough_hold.toml psrr --at cload=4.7n,100n --at
       esr=5m -j 3``
     - 13 s
     - 30 s
   * - ``signoff sim signoff/tough_hold.toml supply_step --at cload=4.7n,100n
       --at esr=5m -j 3``
     - 32 s
     - 82 s
   * - ``signoff sim signoff/tough_hold.toml load_step --at cload=4.7n,100n
       --at esr=5m -j 3``
     - 85 s
     - 248 s

The load sweep of ``loop`` exits with a failure because the loop bench's rows
are held at every load of the sweep and miss 50 deg above about 140 nF. Every
run of the sweep gave its figures. The whole of run D2 took 239 s of wall
time and 649 s of CPU. Its ``wake``, ``offset``, ``psrr``, ``supply_step``
and ``load_step`` runs gave the same figures as run E2.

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
     - 61.6 deg
     - 69.8 deg
     - 88.7 deg
     - at least 50 deg
     - extracted, E2
   * - Gain margin
     - CL 4.7 to 100 nF, ESR 5 to 50 mohm
     - 11.5 dB
     - 13.0 dB
     - 20.6 dB
     - at least 6 dB
     - extracted, E2
   * - Open-loop DC gain
     - CL 4.7 nF
     - 145.1 dB
     - 148.1 dB
     - 148.1 dB
     - at least 100 dB
     - extracted, E2
   * - Loop unity-gain frequency
     - CL 4.7 nF
     - 193.4 kHz
     - 264.9 kHz
     - 360.4 kHz
     - at least 150 kHz
     - extracted, E2
   * - Loop unity-gain frequency, mean less three sigma
     - CL 4.7 nF, 30 fixed-seed mismatch samples a corner
     - 184.1 kHz
     - 254.9 kHz
     - 349.4 kHz
     - at least 150 kHz, own
     - extracted, mismatch, E2
   * - Phase margin at 1 uF
     - ESR 5 and 50 mohm
     - 9.6 deg
     - 12.7 deg
     - 17.5 deg
     - at least 45 deg, stretch, missed
     - extracted, E2
   * - Largest load with 50 deg of phase margin
     - ESR 5 mohm
     - 142 nF
     - 192 nF
     - 232 nF
     -
     - extracted, D2
   * - Largest stable load (phase margin above 0)
     - ESR 5 mohm
     - above 1 uF
     - above 1 uF
     - above 1 uF
     -
     - extracted, D2
   * - DC load current on VREF, drawn or returned
     - CL 4.7 to 100 nF, ESR 5 to 50 mohm
     - -100 uA
     -
     - +100 uA
     -
     - design range
   * - Phase margin with a DC load
     - 100 uA drawn or returned, CL 4.7 to 100 nF
     - 64.5 deg
     - 75.6 deg
     - 88.9 deg
     - at least 50 deg, own
     - extracted, E2
   * - Gain margin with a DC load
     - 100 uA drawn or returned, CL 4.7 to 100 nF
     - 11.5 dB
     - 13.3 dB
     - 20.9 dB
     - at least 6 dB, own
     - extracted, E2
   * - Loop unity-gain frequency with a DC load
     - 100 uA drawn or returned, CL 4.7 nF
     - 192.9 kHz
     - 264.5 kHz
     - 360.1 kHz
     - at least 150 kHz, own
     - extracted, E2
   * - Load regulation
     - 100 uA drawn and returned, tt, hold droop taken out
     -
     - 0.1 uV
     -
     -
     - extracted, D2
   * - Peak VREF excursion in a load step
     - 100 uA with 10 ns edges, drawn then returned, CL 4.7 nF
     - 0.56 mV
     - 0.64 mV
     - 0.85 mV
     - at most 10 mV, own
     - extracted, E2
   * - Peak VREF excursion in a load step
     - 100 uA with 10 ns edges, CL 100 nF
     - 0.17 mV
     - 0.18 mV
     - 0.24 mV
     - at most 10 mV, own
     - extracted, E2
   * - VREF back within 0.5 mV after a load step
     - CL 4.7 nF (on 100 nF VREF stays within 0.5 mV)
     - 0.06 us
     - 0.06 us
     - 0.11 us
     - at most 10 us, own
     - extracted, E2
   * - Ripple after the load steps
     - CL 4.7 and 100 nF
     -
     -
     - 0.000001 mV
     - at most 0.05 mV, own
     - extracted, E2
   * - Wake-up, PD release to VREF within 0.5 mV
     - VREF precharged 100 mV low, CL 4.7 nF
     - 5.61 us
     - 7.90 us
     - 11.09 us
     - at most 20 us
     - extracted, E2
   * - Wake-up of the macro with its gate-level sequencer
     - CL 4.7 nF, ESR 5 mohm
     - 5.67 us
     - 7.93 us
     - 11.36 us
     - at most 20 us, own
     - extracted, E2
   * - Second wake-up after 10 us of power-down from run
     - CL 4.7 nF, ESR 5 mohm
     - 6.07 us
     - 8.04 us
     - 11.24 us
     - at most 20 us, own
     - extracted, E2
   * - Systematic VREF error, magnitude
     - mean over a settled refresh period, no mismatch
     - 0.006 mV
     - 0.006 mV
     - 0.113 mV
     - at most 2 mV
     - extracted, E2
   * - Refresh step on VREF
     - CL 4.7 nF, ESR 5 and 50 mohm
     - 0.090 mV
     - 0.163 mV
     - 0.185 mV
     - at most 0.5 mV, own
     - extracted, E2
   * - Input offset, sigma
     - 30 fixed-seed mismatch samples a corner
     - 1.39 mV
     - 1.45 mV
     - 1.54 mV
     - at most 2.5 mV
     - extracted, mismatch, E2
   * - Late ripple after a 1 mV step at REFIN
     - CL 4.7 to 100 nF, 0 and 100 uA of load either way
     -
     -
     - 0.000004 mV
     - at most 0.05 mV, own
     - extracted, E2
   * - Overshoot of a 1 mV step at REFIN
     - CL 4.7 to 100 nF, 0 and 100 uA of load either way
     -
     -
     - 0.082 mV
     - at most 0.18 mV, own
     - extracted, E2
   * - Active supply current of the macro
     - mean over a settled refresh period
     - 142.2 uA
     - 239.8 uA
     - 383.8 uA
     - at most 600 uA at tt
     - extracted, E2
   * - Supply current of the buffer alone
     - in unity gain, CL 4.7 nF
     -
     - 196.5 uA
     -
     - at most 270 uA at tt, own
     - extracted, E2
   * - Power-down supply current at tt
     - logic included
     -
     - 0.0017 uA
     -
     - at most 0.5 uA
     - extracted, E2
   * - Power-down supply current at fast
     - logic included
     -
     -
     - 0.440 uA
     - at most 5 uA
     - extracted, E2
   * - VREF droop in power-down at fast
     - CL 4.7 nF
     -
     -
     - 0.058 mV/ms
     - at most 2 mV/ms, stretch
     - extracted, E2
   * - Reference start-up after a 100 us supply ramp
     -
     - 0 us
     - 0 us
     - 0 us
     - at most 20 us
     - extracted, E2
   * - Output noise density at 1 kHz
     - buffer only, CL 4.7 and 100 nF
     - 332 nV/rtHz
     - 351 nV/rtHz
     - 368 nV/rtHz
     -
     - extracted, D2
   * - Output noise, 10 Hz to 1 MHz
     - buffer only, CL 4.7 nF
     - 74.5 uV rms
     - 74.7 uV rms
     - 76.4 uV rms
     -
     - extracted, D2
   * - Output noise, 10 Hz to 1 MHz
     - buffer only, CL 100 nF
     - 91.0 uV rms
     - 94.2 uV rms
     - 101.8 uV rms
     -
     - extracted, D2
   * - Sampled noise on Ch, sqrt(kT/C)
     - nominal 5 pF at the corner's temperature
     - 25.4 uV rms
     - 28.8 uV rms
     - 32.3 uV rms
     -
     - calculation, D2
   * - VREF noise while holding, estimate
     - CL 4.7 nF
     - 78.7 uV rms
     - 80.1 uV rms
     - 82.9 uV rms
     -
     - extracted, estimate, D2
   * - VREF noise while holding, estimate
     - CL 100 nF
     - 94.5 uV rms
     - 98.5 uV rms
     - 106.8 uV rms
     -
     - extracted, estimate, D2
   * - Supply rejection at 1 Hz
     - VHOLD refreshed, CL 4.7 and 100 nF
     - 77.9 dB
     - 80.5 dB
     - 80.5 dB
     -
     - extracted, D2
   * - Supply rejection at 1 kHz
     - holding, CL 4.7 and 100 nF
     - 48.6 dB
     - 49.1 dB
     - 54.5 dB
     -
     - extracted, D2
   * - Supply rejection at 100 kHz
     - holding, CL 4.7 and 100 nF
     - 36.7 dB
     - 36.7 dB
     - 43.8 dB
     - at least 30 dB, own
     - extracted, E2
   * - Supply rejection at 1 MHz
     - holding, CL 4.7 and 100 nF
     - 36.4 dB
     - 48.1 dB
     - 49.9 dB
     - at least 30 dB, own
     - extracted, E2
   * - Least supply rejection, 1 kHz to 100 MHz
     - holding, CL 4.7 nF
     - 36.0 dB
     - 36.0 dB
     - 36.9 dB
     - at least 20 dB, own
     - extracted, E2
   * - Least supply rejection, 1 kHz to 100 MHz
     - holding, CL 100 nF
     - 32.0 dB
     - 36.0 dB
     - 36.9 dB
     - at least 20 dB, own
     - extracted, E2
   * - Peak VREF excursion in a supply step
     - 100 mV step with 10 ns edges and back, CL 4.7 nF
     - 1.27 mV
     - 1.47 mV
     - 1.47 mV
     - at most 10 mV, own
     - extracted, E2
   * - Peak VREF excursion in a supply step
     - 100 mV step with 10 ns edges and back, CL 100 nF
     - 1.35 mV
     - 1.48 mV
     - 1.48 mV
     - at most 10 mV, own
     - extracted, E2
   * - VREF less its level 20 us after the supply steps
     - 100 mV step, CL 4.7 and 100 nF
     - 0.69 mV
     - 0.77 mV
     - 0.77 mV
     -
     - extracted, D2
   * - VREF back within 0.5 mV after the supply returns
     - CL 4.7 and 100 nF
     - 7.13 us
     - 11.09 us
     - 12.15 us
     -
     - extracted, D2
   * - VHOLD shift while the supply is stepped
     - 100 mV step, hold droop taken out
     - -0.255 mV
     - -0.199 mV
     - 0.123 mV
     -
     - extracted, D2
   * - VHOLD shift left after the step, magnitude
     - hold droop taken out
     -
     -
     - 0.026 mV
     -
     - extracted, D2

The active current at slow and fast is the ``idd_active_ua`` figure that the
wake bench printed in run E2 at those corners, where no row holds it. The
power-down figures were simulated at tt and fast only, as their rows ask.
The supply step goes up at slow (1.62 to 1.72 V) and down at tt and fast, so
that the supply stays within its range, which is why VHOLD moves the other
way at slow. The DC load range is the design's: the loop, step and load-step
rows hold it at its ends, -100 and +100 uA, and the loop bench has no point
between them but 0.

Curves
------

Loop gain
~~~~~~~~~

The loop is broken at the OTA's feedback input by a Tian probe, with REFIN
through its 10 kohm on the non-inverting input. The hybrid cascode
compensation holds the unity-gain frequency between 265 and 302 kHz at tt
from 4.7 to 150 nF, and the load moves mainly the phase above it.

.. figure:: plots/loop_gain.png

   Loop gain at 4.7 and 100 nF, tt and fast, ESR 5 mohm, no load current,
   extracted OTA. Run D2 (``make datasheet-curves``, 2026-12-24, commit
   c409d0f), drawn by ``doc/plots/loop_gain_plot.py``.

Phase margin against load
~~~~~~~~~~~~~~~~~~~~~~~~~

Above 100 nF the phase margin falls steeply. With 5 mohm of ESR the buffer
keeps the specification's 50 deg up to 142 nF at fast (192 nF at tt, 232 nF at
slow), and its phase margin stays above 0 at every load of the sweep, up to
1 uF, where it is 9.6 deg at fast, 12.7 deg at tt and 14.8 deg at slow. The
stretch row of 45 deg at 1 uF is missed. Each load is found by interpolating
the margin linearly in the logarithm of the load between the swept loads
(``measure/load_margin.py``). The specification's rows hold from 4.7 to
100 nF, and you should keep your decoupling within that range. Note that a
100 nF capacitor with a tolerance of +20% still keeps more than 50 deg at
every corner, while a second 100 nF capacitor in parallel does not.

.. figure:: plots/margin_load.png

   Phase margin at 15 loads from 4.7 nF to 1 uF, tt, slow and fast, ESR
   5 mohm, no load current, extracted OTA. Run D2, drawn by
   ``doc/plots/margin_load_plot.py``.

Wake-up
~~~~~~~

PD is released at 1 us with VREF precharged 100 mV low and Ch discharged.
The sequencer enables the bias, then the OTA, then the sample, then the
output stage. VREF steps up while the output stage slews and is within
0.5 mV of its settled value at 5.6 us (fast) to 11.1 us (slow). The first
refresh at 30 us moves VREF by at most 0.185 mV.

.. figure:: plots/wake_corners.png

   VREF after the release of PD at tt, slow and fast, 4.7 nF, ESR 5 mohm,
   extracted OTA, with the sequencer RTL co-simulated behind kit buffers.
   Run D2, drawn by ``doc/plots/wake_corners_plot.py``.

Offset
~~~~~~

Each of the 30 fixed-seed samples at each corner draws the kit's mismatch
for every device, and the offset is VREF less REFIN at the operating point
of the buffer in unity gain. The samples are the same in runs E2 and D2.

.. figure:: plots/offset_histogram.png

   Input offset over 30 fixed-seed mismatch samples at tt, slow and fast,
   extracted OTA. Run D2, drawn by ``doc/plots/offset_histogram.py``.

Load current
------------

VREF takes a DC load of up to 100 uA either way: a PHY may draw current from
the reference or return it. The output stage is class AB, so 100 uA of
sinking comes from its control and not from a larger quiescent current. The
loop and step benches run every locked load (4.7, 10 and 100 nF, 5 and
50 mohm) with 100 uA drawn and with 100 uA returned, and every loop and step
row holds there as it does without load.

The load_step bench holds the whole analog macro after one refresh and steps
a 100 uA load with 10 ns edges: drawn at 30 us, off at 50 us, returned at
70 us and off at 90 us. VREF moves by at most 0.85 mV on 4.7 nF and 0.24 mV on
100 nF at an edge, and is back within 0.5 mV of its level 0.11 us after it at
worst. The levels under load, read against the mean of the unloaded levels
on either side so that the hold droop drops out, differ from the unloaded
level by 0.1 uV for 100 uA drawn or returned at tt, about 1 mohm of output
resistance; that is at the simulator's resolution.

.. figure:: plots/load_step.png

   The load current and VREF less its level through the load steps at tt on
   4.7 and 100 nF, ESR 5 mohm, extracted OTA. Run D2, drawn by
   ``doc/plots/load_step_plot.py``.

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
squares of that sample and the buffer's own noise. It is 80 uV rms at tt on
4.7 nF and 98 uV rms on 100 nF, where the noise peaks near the loop's
crossover.

Flicker noise dominates the density up to about 10 kHz. A hand run of the
noise deck at tt on 4.7 nF with ngspice's contribution of each device, on the
first design, showed that the flicker noise of the NMOS mirror of the folded
cascode (M9 and M10) set the density at 1 kHz, and the bias chain set it at
1 MHz; it was not repeated on this design. The kit's ``res_high_po`` makes
thermal noise in ``.noise``. The bench checks this at every run by setting a
poly resistor of RD1's size against a plain resistor, both without current,
and the ratio of their density squared over resistance is 1.00 at every
corner.

.. figure:: plots/noise.png

   Output noise density of the buffer, tt at 4.7 and 100 nF, slow and fast
   at 4.7 nF, source resistor silent, extracted OTA. Run D2, drawn by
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

The rejection is about 80 dB at 1 Hz and 49 dB at 1 kHz, where the coupling
onto the open hold node sets it. Above 10 kHz the buffer's own rejection
sets it, and it stays above 36 dB on 4.7 nF and above 32 dB on 100 nF at every
frequency up to 100 MHz and every corner. The gate of the PMOS current
buffers is filtered from VB2 (1 Mohm, 15 pF) and their wells are tied to
their sources, so that the folding node does not follow VDD, and each output
device's gate follows its own rail; the design notes give the path node by
node. A supply that carries 10 mV of ripple at any frequency from 1 kHz to
100 MHz puts at most 0.25 mV on VREF.

.. figure:: plots/psrr.png

   Supply rejection from VDD to VREF at tt on 4.7 and 100 nF, ESR 5 mohm,
   holding (from 1 kHz) and with VHOLD refreshed, extracted OTA. Run D2, drawn
   by ``doc/plots/psrr_plot.py``.

The supply_step bench holds the whole analog macro after one refresh and
steps VDD by 100 mV with 10 ns edges at 30 us and back at 50 us. VREF moves
by at most 1.48 mV at an edge, and 20 us after the first edge, with the
supply still stepped, it is still 0.69 to 0.77 mV from its level. After the
supply returns VREF is back within 0.5 mV in 7.1 to 12.1 us. VHOLD moves by
0.20 mV at tt while the supply is stepped and returns with it. The shift
left on VHOLD after the step, with the hold droop taken out, is at most
0.026 mV at every corner and load, which the next refresh removes.

.. figure:: plots/supply_step.png

   VDD, VREF and the shift of VHOLD through the supply step at tt on 4.7
   and 100 nF, ESR 5 mohm, extracted OTA. Run D2, drawn by
   ``doc/plots/supply_step_plot.py``.

Noise, supply rejection, the supply step and the load step were run at 4.7
and 100 nF with 5 mohm of ESR at tt, slow and fast; supply rejection and the
load step also at the corner crossings of the design notes. None of them was
run at 10 nF or at 50 mohm.

Layout
------

Every analog block is drawn. The OTA core, with its compensation network, is
a common-centroid layout of 469.03 by 184.81 um (86 679 um2). The four other
blocks are drawn beside it with the matching that each needs: the sampler's
switch and its dummy side by side with the hold capacitor on VHOLD by the
shortest run, the reference's multiplier in common centroid with its resistor
between dummy strips, the bias generator's mirrors interdigitated with VB1 to
VB4 leaving at the edge that faces the OTA, and the oscillator compact.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Wiring capacitance
   * - ``ota``
     - 469.03 by 184.81 um
     - 86 679 um2
     - 5841 fF
   * - ``sampler``
     - 64.69 by 50.26 um
     - 3 251 um2
     - 279 fF
   * - ``beta_ref``
     - 120.31 by 59.19 um
     - 7 121 um2
     - 577 fF
   * - ``bias_gen``
     - 96.53 by 69.17 um
     - 6 677 um2
     - 657 fF
   * - ``wake_osc``
     - 56.77 by 28.98 um
     - 1 645 um2
     - 225 fF

Each block is clean in Magic's DRC and the kit's KLayout deck, matches its
schematic in netgen's LVS and meets its own rows on its extraction (run E4,
``.ci/run`` of 2026-12-24 on commit e53728b). Density and antenna rules were
not run. The five blocks are not yet assembled into one macro layout: the
nets between them carry estimated wire loads.

The rows that the drawing moves, worst corner, schematic (run S3) against all
five blocks extracted (run E4). The reference's restart and the bias lines'
settling come from their block's own configuration, with that block extracted
and the others from their schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Schematic
     - Extracted
   * - Wake-up settling, CL 4.7 nF
     - at most 20 us
     - 9.88 us, slow
     - 11.6 us, slow
   * - Systematic VREF error
     - at most 2 mV
     - 0.098 mV, slow
     - 0.116 mV, slow
   * - Refresh step on VREF
     - at most 0.5 mV, own
     - 0.133 mV, tt
     - 0.140 mV, fast
   * - Charge injection on VHOLD, tt / slow / fast
     -
     - -0.111 / -0.092 / -0.036 mV
     - -0.047 / -0.056 / +0.036 mV
   * - Hold droop on VHOLD, tt / slow / fast
     -
     - -0.53 / -0.48 / -1.82 mV/ms
     - -0.51 / -0.46 / -2.84 mV/ms
   * - Wake clock period, tt / slow / fast
     -
     - 198 / 246 / 161 ns
     - 245 / 311 / 194 ns
   * - Reference restart after an EN_BIAS edge
     - at most 20 us, own
     - 1.08 us, slow
     - 1.26 us, slow
   * - Reference start-up after a 100 us supply ramp
     - at most 20 us
     - 0 us
     - 0 us
   * - Loop unity-gain frequency, CL 4.7 nF
     - at least 150 kHz
     - 199.1 kHz, slow
     - 193.3 kHz, slow
   * - Unity-gain frequency, mean less three sigma of 30 samples
     - at least 150 kHz, own
     - 187.8 kHz, slow
     - 181.7 kHz, slow
   * - Bias lines within 1 mV after EN_OTA rises
     - at most 20 wake clock cycles, own
     - 15.5 cycles, fast
     - 15.6 cycles, fast

.. figure:: plots/ota_layout.png

   The drawn OTA core, from ``make layout-plot`` (``doc/plots/layout_plot.py``).

.. figure:: plots/blocks_layout.png

   The sampler, the reference, the bias generator and the wake oscillator, from
   ``make layout-plot`` (``doc/plots/blocks_layout_plot.py``).

Wake-up sequencer
-----------------

The sequencer is synthesised onto ``sky130_fd_sc_hd``. Its wake clock WCLK
runs from the bias current at 1.8 to 8.5 MHz over the corners and stops once
the wake-up has ended. ``make flow`` takes it through the kit's stock OpenROAD
flow with WCLK constrained at 115 ns and a 5 % derate. The routed block has no
DRC or antenna violation, and its worst slacks are 24.649 ns (setup) and
0.900 ns (hold) at the slow Liberty corner, and 26.277 ns and 0.228 ns at the
fast one (``signoff sim signoff/tough_hold.toml flow``, 2026-12-24, commit
a0c1d7e, routed layout with its extracted parasitics; run E2 gave the same
figures). The design notes give each constraint with its reason.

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
     - 7.88 us
     - 11.12 us
     - 5.70 us
     -
   * - Wake-up settling, transistors
     - 7.90 us
     - 11.09 us
     - 5.61 us
     - at most 20 us
   * - Model error on the wake-up settling
     - 0.23 %
     - 0.28 %
     - 1.69 %
     - at most 15 %
   * - Refresh step, model less transistors
     - 0.023 mV
     - 0.020 mV
     - 0.008 mV
     - at most 0.1 mV, own
   * - VREF error, model less transistors
     - 0.0004 mV
     - 0.0003 mV
     - 0.0014 mV
     - at most 0.1 mV, own

These figures come from the ``model`` bench of run E2. The differences are
magnitudes.

The model runs records that are too long for the transistors. ``make
records`` fits it at each corner and runs 10 ms in power-down from VREF =
VHOLD = 0.9 V, and a wake-up followed by 100 refresh periods (run of
2026-12-24 on commit c26f987). Every figure in this table is from the model.

.. list-table:: Ten-millisecond records, model, CL 4.7 nF
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - VREF droop in power-down
     - -0.0003 mV/ms
     - -0.0003 mV/ms
     - -0.0584 mV/ms
   * - VREF change over 10 ms of power-down
     - -0.003 mV
     - -0.003 mV
     - -0.584 mV
   * - VREF error over 100 refresh periods
     - +0.005 mV
     - -0.091 mV
     - +0.114 mV
   * - Largest refresh step in 100 periods
     - 0.175 mV
     - 0.104 mV
     - 0.307 mV

Note that the refresh step in steady refresh is larger than the first
refresh after a wake-up (0.307 against 0.185 mV at fast), because each later
refresh follows 98 us of hold droop instead of 23 us. It stays inside the
0.5 mV settling band.

.. figure:: plots/pd_record.png

   VREF over 10 ms of power-down at tt, slow and fast, 4.7 nF, from the
   model. ``make records`` (``model/records.py``), 2026-12-24, commit
   c26f987.
