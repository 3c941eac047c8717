Column readout macro datasheet
==============================

The column readout macro is a hard macro for one column of a 3T image sensor on IHP SG13G2. In each line it
samples the pixel's reset level and signal level on two MIM capacitors and moves their difference onto two
feedback capacitors with a fully differential switched-capacitor amplifier. The correlated-double-sampling gain is
4.00, so a 250 mV pixel swing gives 1.0 V differential, from -0.5 V for a dark pixel to +0.5 V at full swing.

The amplifier is a fully differential symmetrical OTA. A cross-coupled PMOS pair at its diode-connected mirror
nodes cancels a fraction k = gm23/gm3 of the mirror conductance, which raises the transconductance, and with it the
DC gain, by 1/(1 - k). A 3-bit segment array on that pair sets k from 0.40 at code 0 to 0.75 at code 7 in steps of
0.05, and this code is the production trim of the column gain. The OTA is compensated by its load and has no Miller
capacitor. The technique follows section II of G. Ferri, V. Stornelli and A. Celeste, "Integrated Rail-to-Rail
Low-Voltage Low-Power Enhanced DC-Gain Fully Differential Operational Transconductance Amplifier", ETRI Journal,
vol. 29, no. 6, 2007.

Block diagram
-------------

::

    vddpix (3.0-3.6 V)                        vdda (1.14-1.26 V)
      |                                          |
    [pixel3t]--col--+--[hv sr]--o CR o--(inn)--+-[ota + boost + trim]--outp--> 1 pF
      |             |            |             |   |         ^    \--outn--> 1 pF
    [colsink]       +--[hv ss]--o CS o--(inp)--+   |  [cmfb: Rs||Cc sense]
      ^ iref             \--[hv sa]--/             |         |
    [lvlshift x3] <-- sr ss amp (1.2 V)        [lv gates: orst]  [bias] <-- ibias
      ^                                            ^
    sequencer (25 MHz)                          trim[2:0]

The pixel and the sequencer are not part of the macro. The macro (``spice/column.sp``) contains the column sink,
three level shifters, the CDS network, the OTA, the CMFB and the bias. The pixel (``spice/pixel3t.sp``) is the
benches' model of the sensor's pixel, and the sequencer (``rtl/sequencer.sv``) makes the phases from a 25 MHz
clock.

Pins
----

The ports below are those of the subcircuit ``column`` in ``spice/column.sp``, in its port order.

=====================  ===========  ==================  ======================================================
pin                    kind         level               use
=====================  ===========  ==================  ======================================================
col                    analog in    0.25 to 2.0 V       column line
outp, outn             analog out   0.30 to 0.90 V      to the next stage, 1 pF each; valid from 6.20 us to
                                                        7.80 us of the line
sr, ss, amp, orst      1.2 V logic  phases              sample reset, sample signal, amplify, OTA reset
trim0, trim1, trim2    1.2 V logic  static              gain trim code, trim2 the most significant bit
vicm                   reference    0.70 V              OTA input common mode during reset
vrefp, vrefn           reference    0.85 V, 0.35 V      outn and outp during reset (the dark level)
ibias                  bias in      5 uA into the pin   all mirrors
vdda                   supply       1.14 to 1.26 V      OTA, CMFB, bias, lv gates
vddpix                 supply       3.0 to 3.6 V        hv switches, level shifters, column current through
                                                        the pixel
vss                    ground       0 V
=====================  ===========  ==================  ======================================================

Operating conditions
--------------------

===================  ====================  ==========================
quantity             range                 note
===================  ====================  ==========================
vdda                 1.14 to 1.26 V        1.20 V typical
vddpix               3.0 to 3.6 V          3.3 V typical
temperature          -20 to 85 C           27 C typical
ibias                5 uA                  into the pin
next-stage load      1 pF on each output
line time            8 us                  200 clocks of 25 MHz
===================  ====================  ==========================

The sign-off corners are tt (tt devices, 1.20 V, 27 C, vddpix 3.3 V), slow (ss devices, 1.14 V, -20 C, wcs
passives, vddpix 3.0 V) and fast (ff devices, 1.26 V, 85 C, bcs passives, vddpix 3.6 V).

Phases
------

The sequencer starts a line at the clock edge that samples ``line_start``, and between lines it waits with orst
high. Times are from the start of the line.

=============  ========================  ========
phase          on (us)                   off (us)
=============  ========================  ========
pixel_reset    0.0                       1.0
sr             1.2                       2.0
ss             4.2                       5.0
orst           7.80 of the line before   5.12
amp            5.16                      7.84
out_valid      6.20                      7.76
=============  ========================  ========

The reset level is sampled when sr falls and the signal level when ss falls, 3.0 us later. amp closes one clock
after orst opens, and orst closes one clock before amp opens, so the OTA never sits in feedback with floating
bottom plates for more than one clock. ``out_valid`` falls one clock before orst rises and resets the outputs, so
your next stage must sample while ``out_valid`` is high.

Over-range input
----------------

A pixel swing beyond 250 mV drives the outputs out of their 0.30 to 0.90 V range, because the output stage has no
clamp. A line at twice full scale takes outp and outn to the rails, about 0 V and 1.15 V at typical in the run of
the first landing that the design review records (document "Design review", section "Review of the first
landing", finding T4). Your next stage must accept these levels on its inputs. orst resets the outputs at the end
of every line, so the next line is not disturbed: in the column bench the line after a 2x over-range line reads the
same level as the line before it within 0.054 mV at tt and 0.079 mV at fast, the worst corner (first_error_mv,
OTA and CMFB extracted).

Trim
----

The column gain depends on the OTA's DC gain through the feedback error, and the trim sets that gain. The gain
rises with the code, by about 0.004 (0.1%) a step, and the capacitor ratio is set so that every process corner
finds a code inside the range. The code is found once, at 27 C and 1.20 V, and then holds over supply and
temperature.

To trim a column:

1. Hold the die at 27 C with vdda at 1.20 V and vddpix at 3.3 V.
2. For each code from 0 to 7, drive two known pixel swings from a reset level near 1.45 V, the level that the pixel
   gives, and read outp - outn for each. The trim bench uses swings of 25 mV and 225 mV.
3. Take the gain of each code as the change of outp - outn over the change of swing.
4. Choose the code whose gain lies nearest 4.00. A tie goes to the lower code.
5. Drive trim2, trim1 and trim0 with that code for as long as the column runs.

Use a reset level near the pixel's own, because the sampling gates inject a charge that depends on the column
level. A search from a 1.0 V reset level read the gain 0.5% away from the gain of the column at the same code.

``python/column_readout/trim.py`` runs these steps in ngspice on the transistor netlists, and
``python/column_readout/search.py`` holds the gain and the choice of code. Build the tables, the sequencer and the
layout once with ``make``, then run the search at one corner:

::

    make
    signoff sim signoff/column.toml trim --corner tt

The bench prints the gain at each code (``trim_gain_code0`` to ``trim_gain_code7``), the chosen code, the gain
error at the corner (``gain_error_pct``) and the open-loop DC gain at that code (``dcgain_db``). ``make
trim-sweep`` runs the search at every process corner of the kit and holds the chosen code at the four supply and
temperature extremes. It records the result in the trim sweep record, ``doc/trim_sweep.rst``.

.. figure:: trim_gain.png

   Column gain against trim code at 27 C and 1.20 V, from the trim bench of ``signoff run
   signoff/column.toml`` on commit 788e32e, OTA and CMFB extracted, other blocks schematic. The lines at 3.97 and
   4.03 are the limits of the gain error. Drawn by ``scripts/plot_trim.py``.

At 27 C and 1.20 V the search picks code 3 at tt, 2 at slow and 5 at fast.

Real-number model
-----------------

``model/column_model.sv`` is a real-number SystemVerilog model of the macro for your system simulations. It
samples ``col`` on CR and CS when sr and ss fall, holds the dark level while orst is high, and moves the charge
onto Cf+ and Cf- when amp closes, through an OTA whose input error is a table against its output level at each
trim code. The outputs settle as a slew-limited first-order step and clip at the output limits.

==========  ============  ==================================================
port        type          use
==========  ============  ==================================================
col         input real    column line (V)
sr, ss      input         sample reset, sample signal
orst, amp   input         OTA reset, amplify
trim        input [2:0]   trim code
outp, outn  output real   outputs (V)
==========  ============  ==================================================

The model reads its parameters at time 0 from the file given as ``+parameters=PATH``, one ``name = value`` line
each, and stops with a message if a name is missing or garbled. The model bench writes these files for a corner
into its run folder, ``model_corner.txt`` for the corner and ``model_trim_point.txt`` for the corner's process at
27 C and 1.20 V:

::

    signoff sim signoff/column.toml model --corner tt

It takes the capacitances, the OTA's input capacitance, the open-loop gain at every code, the output limits, the
sampling switches' error against the column level and the settling time constant and slew rate from block runs
of the netlists at that corner. It then runs the trim search on the model, and the transistor column at the code
that the search picks, and prints ``trim_gain_error_pct`` and ``agreement_pct``. Charge injection of the orst and
amp gates, mismatch and the recovery from the rails are not in the model. The records of the model's
`linearity <model_linearity.rst>`_ and of its `gain against the trim code <model_trim_codes.rst>`_ at every corner
come from ``make model-records``.

Results
-------

Every figure below comes from ``signoff run signoff/column.toml`` or ``signoff run signoff/ota.toml`` on commit
788e32e, whose circuits this release keeps, except the rows of the model, the sequencer and its flow. The model
rows come from ``signoff sim signoff/column.toml model`` at tt, slow and fast (``make model-records``), and the
sequencer and flow rows from ``signoff sim signoff/column.toml sequencer`` and ``signoff sim signoff/column.toml
flow``. In every bench the OTA and CMFB are simulated from their extracted layouts (``layout/ota.py``, extracted
by Magic with capacitance only) and every other block from its schematic with estimated wire loads. The sequencer
runs as its RTL in Icarus Verilog inside the column bench. The worst figure is taken over the corners tt, slow and
fast, and the column Corner names where it lies. Rows marked (own) are the project's own, and rows marked
(stretch) gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 10 8

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Bench
     - Source
   * - column gain, whole column at typical, code 4
     - 3.90 to 4.10
     - 4.003
     - tt
     - column
     - extracted
   * - column gain, whole column, code 4
     - 3.80 to 4.20
     - 3.952
     - fast
     - column
     - extracted
   * - first line after power-up, and the line after a 2x over-range line, against the same level later
     - at most 1 mV
     - 0.079 mV
     - fast
     - column
     - extracted
   * - open-loop differential DC gain at the trimmed code
     - at least 50 dB
     - 52.6 dB
     - fast
     - trim
     - extracted
   * - column gain error after trim
     - within 0.75%
     - -0.30%
     - fast
     - trim
     - extracted
   * - local loop gain gm23/gm3, largest over codes
     - at most 0.9
     - 0.750
     - slow
     - loopgain
     - extracted
   * - phase margin, differential, amplify phase, smallest over codes
     - at least 55 deg
     - 74.8 deg
     - slow
     - stability
     - extracted
   * - phase margin, common mode, amplify phase, smallest over codes
     - at least 55 deg
     - 74.5 deg
     - fast
     - stability
     - extracted
   * - settling to 0.1% of a 1 V step into 1 pF, slowest code
     - at most 1000 ns
     - 309 ns
     - slow
     - settle
     - extracted
   * - input-referred rejection of 1 MHz ripple on vdda, whole sampling cycles
     - at least 46 dB
     - 56.4 dB
     - slow
     - psrr
     - extracted
   * - the same over 16 mismatch samples
     - at least 46 dB
     - 53.4 dB
     - tt, sample 7
     - psrr
     - extracted
   * - power, both supplies and the bias input
     - at most 160 uW
     - 69.3 uW
     - tt
     - column
     - extracted
   * - model column gain against the transistor column's at the same code
     - at most 0.3%
     - 0.013%
     - fast
     - model
     - model
   * - gain error after the trim search run on the model
     - within 0.75%
     - -0.289%
     - fast
     - model
     - model
   * - failures of the sequencer's self-checking bench
     - 0
     - 0
     - one run
     - sequencer
     - RTL
   * - unknown outputs in the sequencer's reset test
     - 0
     - 0
     - one run
     - sequencer
     - RTL
   * - routing violations of the sequencer in the kit's OpenROAD flow
     - 0
     - 0
     - one run
     - flow
     - routed
   * - setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 30.15 ns
     - slow
     - flow
     - routed
   * - hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.154 ns
     - fast
     - flow
     - routed
   * - noise referred to the column line, a .noise estimate (stretch)
     - at most 600 uV
     - 285 uV
     - fast
     - noise
     - extracted
   * - output offset sigma, untrimmed, 16 samples (stretch)
     - at most 3 mV
     - 13.2 mV, unmet
     - tt
     - offset
     - extracted
   * - gain error after trim at 85 C and 1.14 V (own)
     - within 0.75%
     - -0.38%
     - fast
     - trim
     - extracted
   * - DC gain at the trimmed code at 85 C and 1.14 V (own)
     - at least 50 dB
     - 51.96 dB
     - tt
     - trim
     - extracted
   * - output common-mode excursion during the step, every code (own)
     - at most 50 mV
     - 39.8 mV
     - slow
     - settle
     - extracted
   * - differential phase margin in the one-clock hold windows, code 7 (own)
     - at least 45 deg
     - 47.2 deg
     - tt
     - stability
     - extracted
   * - loop gain at code 7, geometric mean of both sides, 16 samples (own)
     - at most 0.9
     - 0.779
     - tt, sample 2
     - loopgain
     - extracted
   * - rejection of ripple at 1.167 MHz, the CDS comb's peak (own)
     - at least 46 dB
     - 49.4 dB
     - slow
     - psrr
     - extracted
   * - OTA open-loop DC gain at code 7, OTA alone (own, ``signoff/ota.toml``)
     - at least 50 dB
     - 54.8 dB
     - fast
     - core
     - extracted
   * - CMFB common-mode loop phase margin, CMFB alone (own, ``signoff/ota.toml``)
     - at least 55 deg
     - 75.9 deg
     - fast
     - core
     - extracted

In the Source column, extracted means the OTA and CMFB from their extracted layouts and the other blocks from
their schematics. Model means the real-number model with parameters from block runs of those netlists at the
same corner, compared with the transistor column at the code that the search on the model picks. RTL means the
sequencer's SystemVerilog in Icarus, and routed means the sequencer's layout from the kit's OpenROAD flow, timed
with its extracted parasitics at the kit's slow and fast standard-cell corners. The noise figure is an estimate from ``.noise``, because ngspice has no periodic noise analysis.
The OTA and CMFB layouts pass the kit's DRC, LVS and extraction in ``signoff run signoff/ota.toml``. The OTA is
57 um by 85 um and the CMFB 70 um by 78 um.

.. figure:: ota_layout.png

   OTA (left) and CMFB (right) as drawn by ``layout/ota.py``, plotted by ``layout/plot.py`` from the layouts in
   build/layout/.

Curves
------

The curves below come from runs of single benches at tt with the commit-788e32e circuits, OTA and CMFB extracted
and the other blocks schematic. Each curve run sets a parameter with ``--at`` that makes the bench write its
waveforms into the run folder, or moves its ripple frequencies. At their defaults these parameters leave every
figure that the benches print as it is in the sign-off run. ``make datasheet-plots`` runs the curve runs again and
redraws the plots.

.. figure:: loop_gain.png

   Differential loop gain and phase in the amplify phase at codes 0 and 7, outputs at +0.5 V differential, from
   ``signoff sim signoff/column.toml stability --corner tt --at curves=1``. Drawn by ``scripts/plot_loop.py``.

.. figure:: settle.png

   Output difference after amp rises for a 250 mV column step, and its distance from the final value, at codes 0
   and 7, from ``signoff sim signoff/column.toml settle --corner tt --at curves=1``. The dashed line is 0.1% of
   the 1 V step. Drawn by ``scripts/plot_settle.py``.

.. figure:: ripple.png

   Input-referred rejection of 10 mV of ripple on vdda at code 0, worst phase, over whole sampling cycles, from
   ``signoff sim signoff/column.toml psrr --corner tt --at ripple_shift=...``. Each run puts two frequencies on
   vdda, 1 MHz and 1.167 MHz moved by ripple_shift. The dotted lines mark the CDS null at 1 MHz, where the two
   samples lie three periods apart, and the comb's peak at 1.167 MHz. The dashed line is the specification's
   46 dB. Drawn by ``scripts/plot_ripple.py``.

At tt the differential loop keeps 89.4 deg at a 4.3 MHz crossover at code 0 and 77.4 deg at 8.5 MHz at code 7.
The output settles to 1 mV in 295 ns at code 0 and 168 ns at code 7. The ripple rejection at code 0 is highest at
the CDS null, 57.1 dB at 1 MHz, and lowest at the comb's peak, 51.3 dB at 1.167 MHz.

OTA figures
-----------

The OTA's own figures come from ``benches/ota_figures.sp``, which runs the OTA with its CMFB and bias alone, open
loop. A servo through 1 TOhm sets the inputs' DC level, so that the output difference sits at its target and the
input common mode at 0.70 V, and the signal is driven on top of it. Each output is loaded with a 1 pF cap_cmim,
besides the CMFB's own sense network. The figures are taken at trim code 3, the code that the search picks at tt,
with the OTA and CMFB extracted and the bias from its schematic.

======================================  ==============================================================
figure                                  how it is measured
======================================  ==============================================================
open-loop differential DC gain          AC gain of outp - outn over inp - inn at 100 Hz, outputs balanced
unity-gain frequency                    where that gain falls to 1
slew rate                               slowest of the four output edges between 0.45 V and 0.75 V, for a
                                        0.2 V differential input step from outp - outn at -0.5 V and back
power                                   OTA, CMFB and bias from vdda, and the bias input at its pin voltage
load                                    capacitance of the 1 pF load a side, read from its AC current
======================================  ==============================================================

The reference paper rates its OTA by two figures of merit, equations (21) and (22) of its section IV:
FOM_L = SR x C_LOAD / Power in (V/us) pF/mW, and FOM_S = GBW x C_LOAD / Power in MHz pF/mW. This OTA's figures use
the slew rate of one output and the load of one output. The paper's figures below are the simulated figures of
its NMOS version (its Table 2), whose input pair is NMOS like this OTA's. Its Table 3 lists 829 and 3,000 for
that version. Computed from Table 2 with the two equations (4.7 MHz and 17 V/us into 15 pF at 85 uW),
829 is FOM_S and 3,000 is FOM_L, although Table 3 heads the two columns the other way round. The comparison below
follows the equations.

=====================================  =========================  =========================
figure                                 this OTA, tt, code 3       paper, NMOS, simulated
=====================================  =========================  =========================
process and supply                     SG13G2, 1.20 V             AMS 0.35 um, +-0.75 V
load                                   1.00 pF a side             15 pF
open-loop DC gain                      54.7 dB                    79 dB
unity-gain frequency (GBW)             31.6 MHz                   4.7 MHz
slew rate                              4.9 V/us                   17 V/us
power                                  56.2 uW                    85 uW
FOM_S, equation (22)                   564 MHz pF/mW              829 MHz pF/mW
FOM_L, equation (21)                   88 (V/us) pF/mW            3,000 (V/us) pF/mW
=====================================  =========================  =========================

This OTA's figures come from ``signoff sim signoff/ota.toml ota_figures --corner tt`` on the commit-788e32e
circuits. The same bench at the other codes and corners, with ``--at code=0,7`` and ``--corner slow`` or
``--corner fast``, gives the figures below. The code stays at 3 at slow and fast, although the search picks 2 and
5 there.

=============================  ==========  ==========  ==========  ============  ============
figure                         tt, code 0  tt, code 3  tt, code 7  slow, code 3  fast, code 3
=============================  ==========  ==========  ==========  ============  ============
open-loop DC gain (dB)         52.3        54.7        58.9        57.3          51.0
unity-gain frequency (MHz)     27.4        31.6        37.9        28.3          32.2
slew rate (V/us)               4.98        4.93        4.87        4.09          5.79
power (uW)                     57.7        56.2        54.6        48.8          64.0
load a side (pF)               1.00        1.00        1.00        1.10          0.90
FOM_S (MHz pF/mW)              477         564         697         639           455
FOM_L ((V/us) pF/mW)           86.5        87.9        89.5        92.3          81.7
=============================  ==========  ==========  ==========  ============  ============

At tt and code 3 the OTA draws 32.1 uW, the CMFB 14.2 uW and the bias 9.9 uW. The bias figure holds the 1.5 uW of
the bias input and the reference current of the column sink. The paper's OTA raises its tail current with an
adaptive bias under a large input (its section II), which this OTA does not have, so its slew rate, and FOM_L with
it, is far higher. This OTA holds k at or below 0.75 so that mismatch keeps the boost loop below 0.9, which limits
its DC gain.

What is not met
---------------

The open items stand in ``signoff/pending``, which CI prints.

=====================================  ====================================================================
item                                   figure and reason
=====================================  ====================================================================
output offset (stretch)                13.2 mV sigma over 16 samples at tt against 3 mV, OTA and CMFB
                                       extracted. The OTA's input offset from its pair, mirrors and boost
                                       pair reaches the output about six times, and this reset scheme does
                                       not store it. An offset-storing reset is the planned fix.
ripple bench start at one crossing     At ss, -20 C and vddpix 3.6 V every operating point of the psrr bench
                                       comes from ngspice's transient ramp, which drops the deck's .ic
                                       values. The runs start alike, but not from the intended state, and
                                       read 48.4 dB at 1.167 MHz.
=====================================  ====================================================================

Running the figures again
-------------------------

===============================================================  ==================================================
command                                                          what it gives
===============================================================  ==================================================
``signoff run signoff/column.toml``                              every row of the results table but the two of the
                                                                 OTA and CMFB alone
``signoff run signoff/ota.toml``                                 DRC, LVS, extraction and the rows of the OTA and
                                                                 CMFB alone
``signoff sim signoff/ota.toml ota_figures --corner tt``         the OTA's own figures
``signoff sim signoff/column.toml BENCH --corner tt``             one bench at one corner
``make datasheet-plots``                                         the curves of this datasheet
``make model-records``                                           the model bench at tt, slow and fast, and the
                                                                 model's linearity and trim-code records
``make sequencer-bench``, ``make sequencer-flow``                the sequencer's benches and its flow
``make trim-sweep``, ``make crossings``                          the trim sweep and crossings records
===============================================================  ==================================================
