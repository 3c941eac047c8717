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
capacitor. During each line's reset the OTA stores its own input offset on two storage capacitors in series with
its inputs, so the offset does not reach the output. The technique follows section II of G. Ferri, V. Stornelli and A. Celeste, "Integrated Rail-to-Rail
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
                                                        7.80 us of the line; both near 0.60 V while orst is
                                                        high
sr, ss, amp, orst      1.2 V logic  phases              sample reset, sample signal, amplify, OTA reset
trim0, trim1, trim2    1.2 V logic  static              gain trim code, trim2 the most significant bit
vicm                   reference    0.70 V              summing nodes, the sampling capacitors' top plates,
                                                        during reset; 0.3 to 0.9 uA into the start-up pulls
vrefp, vrefn           reference    0.85 V, 0.35 V      feedback capacitors' output plates during reset (the
                                                        dark level); their midpoint sets the output common
                                                        mode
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

The sequencer starts a line on a rising edge of ``line_start``: at the first clock edge that samples it high after
an edge that sampled it low, so a strobe of any width is one request. A rising edge during a running line is held
and starts its line at the edge where the running line ends, and further rising edges in that line merge into
it. After reset, a ``line_start`` that is already high at the first clock counts as a rising edge.
``line_start`` is sampled on the rising edge of the 25 MHz clock. Drive it from that clock, meeting setup and hold,
or pass it through a synchronizer first: a change inside an edge's setup and hold window can lose the request.
Between lines and in reset the sequencer waits with orst and ss high, so that the signal sample's plate follows the
column from power-up. Times are from the start of the line.

=============  ========================  =====================
phase          on (us)                   off (us)
=============  ========================  =====================
pixel_reset    0.0                       1.0
sr             1.2                       2.0
ss             4.2, and between lines    5.0, and at 0.0
orst           7.80 of the line before   5.12
amp            5.16                      7.84
out_valid      6.20                      7.76
=============  ========================  =====================

The reset level is sampled when sr falls and the signal level when ss falls, 3.0 us later. amp closes one clock
after orst opens, and orst closes one clock before amp opens, so the OTA never sits in feedback with floating
bottom plates for more than one clock. ``out_valid`` falls one clock before orst rises and resets the outputs, so
your next stage must sample while ``out_valid`` is high.

Reset and offset storage
------------------------

While orst is high, the OTA sits in unity feedback at the trimmed code, outp on inn and outn on inp, with a
0.73 pF capacitor switched between its outputs so that this loop crosses over no higher than the hold window's.
Its inputs then hold its own input error on two 1 pF storage capacitors, whose far plates, the summing nodes,
sit at vicm together with the sampling capacitors' top plates. The feedback capacitors' output plates sit at
vrefn and vrefp. When orst falls, the gates open in stages: the summing-node gates first, the feedback gates two
and three stages later, the dark-level and load gates after four and five, and six stages later the feedback
capacitors join the outputs. In amplify the storage capacitors put the stored error back in series with the
inputs, so the transfer cancels it; what remains is the mismatch of the feedback gates' injection and of the
storage capacitors.

Because the reset runs at the trimmed code, set the trim code before the first line and leave it. The outputs
sit near 0.60 V, the output common mode, while orst is high, and reach the dark level, -0.5 V differential,
only after orst falls, during the hold window and into amp.

Column sink
-----------

The column sink holds its own gate from sr rising to amp rising and tracks its reference at all other times, so
it carries one current through both samples, and ripple that its reference picks up from vdda or from the bias
input cancels in the difference. A latch set by sr and cleared by amp makes the hold; it powers up cleared, so
the sink tracks, and the first line needs no extra phase.

The held gate carries a 2.4 pF MIM capacitor to vss, five times the sink's own gate. In the layout its vss bottom
plate lies between hold and every device and wire below, and a vss TopMetal2 plane covers it, so wires above the
macro cannot reach it. Over the 230 mV line 4 of the column bench the held gate moves 1.17 mV at tt, 1.07 mV at slow
and 1.31 mV at fast between the two samples (figure hold_move_mv of the column bench in the CI run of commit
04814cc, every block extracted). The sink's output resistance over the hold is 1.97 MOhm at tt, 1.92 MOhm at slow
and 2.08 MOhm at fast, against 5.89, 5.20 and 6.84 MOhm while it tracks (colside bench, ``signoff sim
signoff/column.toml colside --corner tt,slow,fast`` on commit c04b417, sink extracted).

Bias input
----------

Feed ibias from its own output of the chip's bias mirror; do not share one line among columns. ibias must rise
with vdda at power-up, as a mirror output on vdda does, and not flow ahead of it. The weakest source
that the macro accepts is one output of a plain, uncascoded sg13_lv_pmos mirror on vdda with L = 1 um (W = 5 um at
5 uA), which is the source of every bench (``benches/bias_line.sp``). Such an output carries 2.5 nA of ripple at
1 MHz for 10 mV of ripple on vdda at tt, 3.3 nA at slow and 1.9 nA at fast (an AC run of that mirror into the
macro's bias block, schematic). A source with less ripple, or a cascoded one, is better.

References
----------

The macro does not reject ripple or noise on its references. vrefp - vrefn is stored on the feedback capacitors as
the dark level once a line, and vicm is sampled on both sampling capacitors' top plates, at the reset sample and
at the signal sample 3.0 us later. The references are shared by every column, so their ripple and noise are the
same on every column of a line and show as row banding, not as random noise. The psrr_references bench, which
runs outside CI, prints their input-referred errors as figures of their own, with no row:

=================================  ===============================  =====================================
reference ripple, 10 mV            input-referred error             figure of the bench
=================================  ===============================  =====================================
vrefp - vrefn, 1 MHz               2.45 to 2.46 mV (12.2 dB)        reference_error_uv, reference_db
vicm, 1.167 MHz                    18.1 to 18.5 mV (-5.2 to -5.4    vicm_error_uv, vicm_db
                                   dB)
=================================  ===============================  =====================================

The figures are alike at tt, slow and fast (``signoff sim signoff/column.toml psrr_references --corner tt,slow,fast``
on commit 91cbf70, every block extracted). The error of
vrefp - vrefn is a quarter of its ripple, because it is sampled once and divided by the gain. The error of vicm is
the difference of its two samples, 3.0 us apart, which at 1.167 MHz, the comb's peak, is about twice the ripple.

For the 46 dB rows, 10 mV of vdda ripple may leave 50 uV at the input. The macro's own worst figure at 1.167 MHz
leaves 29.3 uV (fast, code 0, in the CI run of commit 04814cc), so 20.7 uV remain for the references. Keep the
ripple of vrefp - vrefn under 80 uV peak and that of vicm under 10 uV peak, each taken alone; with no ripple on
vdda, 200 uV and 26 uV.

For the noise row, 600 uV rms at the column, the macro's own estimate is 487 uV at tt and 519 uV at fast in the
same run, so 350 uV and 301 uV rms remain. Noise of vrefp - vrefn reaches the input at a quarter of its rms, and
white noise of vicm at about 1.4 times its rms, because its two samples are independent. At fast, keep the sampled
noise of vrefp - vrefn under 1.2 mV rms, or that of vicm under 210 uV rms, each taken alone, in the band that the
reset and summing-node gates pass, tens of MHz. These limits are worked out from the figures above; no bench runs
noise on the references.

Over-range input
----------------

A pixel swing beyond 250 mV drives the outputs out of their 0.30 to 0.90 V range, because the output stage has no
clamp. A line at twice full scale takes outp and outn to the rails, about 0 V and 1.15 V at typical in the run of
the first landing that the design review records (document "Design review", section "Review of the first
landing", finding T4). Your next stage must accept these levels on its inputs. orst resets the outputs at the end
of every line, but the next line keeps a small part of the over-range line. ``first_error_mv`` of the column bench,
which compares the first line after power-up with the line after a 2x over-range line, reads 1.31 mV at tt (every
block extracted, ``.ci/run`` of commit 04814cc). No bench separates the over-range part.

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
   signoff/column.toml`` in ``.ci/run`` of commit d4d469d, OTA and CMFB extracted, other blocks schematic. The lines at 3.97 and
   4.03 are the limits of the gain error. Drawn by ``scripts/plot_trim.py``.

In the trim bench of ``.ci/run`` on a clean clone of commit 04814cc, every block extracted, the search at 27 C and
1.20 V picks code 4 at tt, 3 at slow and 5 at fast.

Real-number model
-----------------

``model/column_model.sv`` is a real-number SystemVerilog model of the macro for your system simulations. It
samples ``col`` on CR and CS when sr and ss fall, stores the OTA's input error at the trim code when orst falls,
and moves the charge onto Cf+ and Cf- when amp closes, through an OTA whose input error is a table against its
output level at each trim code; the stored error is subtracted through the storage capacitors' share of each
input. The outputs settle as a slew-limited first-order step and clip at the output limits. While orst is high
the model shows the dark level on its outputs, where the circuit holds both outputs near 0.60 V; read the outputs
only while out_valid is high.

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

Every figure below comes from one run, ``.ci/run`` on a clean clone of commit 04814cc, which ran ``signoff run
signoff/column.toml`` and ``signoff run signoff/macro.toml``. macro.toml read SIGNOFF PASS; column.toml read
SIGNOFF FAIL, with two rows missed that now stand in the open list (see "What is not met"). In every bench the OTA,
CMFB, level shifter, column sink, bias and CDS network are simulated from their extracted layouts (the scripts
under layout/, extracted by Magic with capacitance only); the bench pixel is a schematic, and the wiring between
the blocks is not drawn yet. The sequencer runs as its RTL in Icarus Verilog inside the column bench. The worst
figure is taken over the corners tt, slow and fast, and the column Corner names where it lies. Rows marked (own)
are the project's own, and rows marked (stretch) gate nothing.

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
     - 3.997
     - tt
     - column
     - extracted
   * - column gain, whole column, code 4
     - 3.80 to 4.20
     - 3.974
     - fast
     - column
     - extracted
   * - first line after power-up against the same level two lines later
     - at most 1 mV
     - 1.31 mV, missed
     - tt
     - column
     - extracted
   * - open-loop differential DC gain at the trimmed code
     - at least 50 dB
     - 52.7 dB
     - fast
     - trim
     - extracted
   * - column gain error after trim
     - within 0.75%
     - 0.132%
     - slow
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
     - 76.6 deg
     - slow
     - stability
     - extracted
   * - phase margin, common mode, amplify phase, smallest over codes
     - at least 55 deg
     - 75.5 deg
     - fast
     - stability
     - extracted
   * - settling to 0.1% of a 1 V step into 1 pF, slowest code
     - at most 1000 ns
     - 362 ns
     - fast
     - settle
     - extracted
   * - input-referred rejection of 1 MHz ripple on vdda, whole sampling cycles
     - at least 46 dB
     - 53.8 dB
     - slow
     - psrr
     - extracted
   * - the same over 16 mismatch samples
     - at least 46 dB
     - 51.2 dB
     - tt, sample 8
     - psrr
     - extracted
   * - power, both supplies and the bias input
     - at most 160 uW
     - 69.4 uW
     - tt
     - column
     - extracted
   * - model column gain against the transistor column's at the same code
     - at most 0.3%
     - 0.460%, missed
     - fast
     - model
     - model
   * - gain error after the trim search run on the model
     - within 0.75%
     - -0.346%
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
     - 30.19 ns
     - slow
     - flow
     - routed
   * - hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.144 ns
     - fast
     - flow
     - routed
   * - noise referred to the column line, a .noise estimate with the reset's stored noise (stretch)
     - at most 600 uV
     - 519 uV
     - fast
     - noise
     - extracted
   * - output offset sigma, untrimmed, 16 samples (stretch)
     - at most 3 mV
     - 0.483 mV
     - tt
     - offset
     - extracted
   * - gain error after trim at 85 C and 1.14 V (own)
     - within 0.75%
     - -0.154%
     - fast
     - trim
     - extracted
   * - DC gain at the trimmed code at 85 C and 1.14 V (own)
     - at least 50 dB
     - 52.26 dB
     - fast
     - trim
     - extracted
   * - output common-mode excursion during the step, every code (own)
     - at most 50 mV
     - 34.6 mV
     - slow
     - settle
     - extracted
   * - differential phase margin in the one-clock hold windows, code 7 (own)
     - at least 45 deg
     - 53.9 deg
     - slow
     - stability
     - extracted
   * - differential phase margin of the offset-storing reset, smallest over codes (own)
     - at least 45 deg
     - 57.8 deg
     - slow
     - stability
     - extracted
   * - reset settled before the next reset sample, from amp's end (own)
     - at most 2160 ns
     - 1644 ns
     - slow
     - settle
     - extracted
   * - loop gain at code 7, geometric mean of both sides, 16 samples (own)
     - at most 0.9
     - 0.771
     - tt, sample 13
     - loopgain
     - extracted
   * - rejection of ripple at 1.167 MHz, the CDS comb's peak (own)
     - at least 46 dB
     - 50.7 dB
     - fast
     - psrr
     - extracted
   * - vdda ramps after which the sink's hold ends off its reference, 16 samples at each corner (own)
     - 0
     - 0
     - every sample
     - powerup
     - extracted
   * - OTA open-loop DC gain at code 7, OTA alone (own, ``signoff/macro.toml``)
     - at least 50 dB
     - 54.9 dB
     - fast
     - core
     - extracted
   * - CMFB common-mode loop phase margin, CMFB alone (own, ``signoff/macro.toml``)
     - at least 55 deg
     - 76.1 deg
     - fast
     - core
     - extracted
   * - level shifter's slowest edge into one sampling switch (own, ``signoff/macro.toml``)
     - at most 4 ns
     - 0.878 ns
     - slow
     - lvlshift_block
     - extracted
   * - held gate's step per step of vdda, sink alone (own, ``signoff/macro.toml``)
     - at most 300 ppm
     - 71 ppm
     - fast
     - colsink_block
     - extracted
   * - sink reference current, bias alone (own, ``signoff/macro.toml``)
     - 0.95 to 1.05 uA
     - 0.983 uA
     - tt
     - bias_block
     - extracted
   * - CDS transfer into an ideal amplifier, CDS alone (own, ``signoff/macro.toml``)
     - 4.031 to 4.039
     - 4.038
     - fast
     - cds_block
     - extracted

In the Source column, extracted means every block of the macro from its extracted layout and the bench pixel from
its schematic. Model means the real-number model with parameters from block runs of those netlists at the
same corner, compared with the transistor column at the code that the search on the model picks. RTL means the
sequencer's SystemVerilog in Icarus, and routed means the sequencer's layout from the kit's OpenROAD flow, timed
with its extracted parasitics at the kit's slow and fast standard-cell corners. The noise figure is an estimate from
``.noise``, because ngspice has no periodic noise analysis. It adds in power the noise sampled with each of the two
pixel levels, the noise that the offset-storing reset leaves on the storage capacitors and the feedback
capacitors' plates, and the amplify phase's noise, each taken from its own configuration. At fast these are
149 uV each sample, 442 uV and 172 uV; the reset's share dominates.

The offset row's figure is the sigma at code 7; at code 0 the same 16 samples give 0.82 mV. Their means, 1.75 mV
at code 7 and 6.55 mV at code 0, are a fixed shift of the dark level by the finite-gain error, the same at every
column.

The six drawn blocks pass the kit's DRC, LVS and extraction in ``signoff run signoff/macro.toml``. The OTA is
57 um by 85 um, the CMFB 70 um by 78 um, the CDS network 68 um by 178 um, the column sink 45 um by 41 um, the bias
36 um by 39 um and one level shifter 8 um by 20 um, so every block fits the CMFB's 70.4 um width.

.. figure:: ota_layout.png

   OTA (left) and CMFB (right) as drawn by ``layout/ota.py``, plotted by ``layout/plot.py`` from the layouts in
   build/layout/.

.. figure:: blocks_layout.png

   Column sink, level shifter, CDS network and bias as drawn by ``layout/colsink.py``, ``layout/lvlshift.py``,
   ``layout/cds.py`` and ``layout/bias.py``, plotted by ``layout/plot.py --cells colsink lvlshift cds bias``.

Curves
------

The curves below come from runs of single benches at tt on a clean clone of commit d4d469d, OTA and CMFB extracted
and the other blocks schematic. Each curve run sets a parameter with ``--at`` that makes the bench write its
waveforms into the run folder, or moves its ripple frequencies. At their defaults these parameters leave every
figure that the benches print as it is in the sign-off run. ``make datasheet-plots`` runs the curve runs again and
redraws the plots.

.. figure:: loop_gain.png

   Differential loop gain and phase in the amplify phase at codes 0 and 7, outputs at +0.5 V differential, from
   ``signoff sim signoff/column.toml stability --corner tt --at curves=1``. Drawn by ``scripts/plot_loop.py``.

.. figure:: settle.png

   Output difference after amp rises for a 250 mV column step, and its distance from the final value, at codes 0
   and 7. The outputs leave the reset near the common mode and pass the dark level on the way, so the step starts
   at 0 V. From ``signoff sim signoff/column.toml settle --corner tt --at curves=1``. The dashed line is 0.1% of
   the 1 V step. Drawn by ``scripts/plot_settle.py``.

.. figure:: ripple.png

   Input-referred rejection of 10 mV of ripple on vdda at code 0, worst phase, over whole sampling cycles, from
   ``signoff sim signoff/column.toml psrr --corner tt --at ripple_shift=...``. Each run puts two frequencies on
   vdda, 1 MHz and 1.167 MHz moved by ripple_shift. The dotted lines mark 1 MHz, where the two samples lie three
   periods apart, and the comb's peak at 1.167 MHz. The dashed line is the specification's
   46 dB. Drawn by ``scripts/plot_ripple.py``.

At tt the differential loop keeps 89.5 deg at a 3.7 MHz crossover at code 0 and 79.0 deg at 7.2 MHz at code 7.
The output settles to 1 mV in 325 ns at code 0 and 190 ns at code 7. With the column sink holding its current
through both samples, the ripple rejection at code 0 no longer has its deepest null at 1 MHz: it reads 55.6 dB at
1 MHz, 57.1 dB at 1.05 MHz, 52.9 dB at 1.167 MHz and 51.1 dB at 1.217 MHz, the lowest of the runs.

OTA figures
-----------

The OTA's own figures come from ``benches/ota_figures.sp``, which runs the OTA with its CMFB and bias alone, open
loop. A servo through 1 TOhm sets the inputs' DC level, so that the output difference sits at its target and the
input common mode at 0.70 V, and the signal is driven on top of it. Each output is loaded with a 1 pF cap_cmim,
besides the CMFB's own sense network. The figures are taken at trim code 3, with the OTA and CMFB extracted and the
bias from its schematic. The codes that the trim search picks are in the section "Trim".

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
open-loop DC gain                      54.8 dB                    79 dB
unity-gain frequency (GBW)             32.2 MHz                   4.7 MHz
slew rate                              5.0 V/us                   17 V/us
power                                  57.6 uW                    85 uW
FOM_S, equation (22)                   561 MHz pF/mW              829 MHz pF/mW
FOM_L, equation (21)                   88 (V/us) pF/mW            3,000 (V/us) pF/mW
=====================================  =========================  =========================

This OTA's figures come from ``signoff sim signoff/ota.toml ota_figures --corner tt`` on a clean clone of commit
d4d469d, whose bench feeds ibias from the plain PMOS mirror of every bench. The same bench at the other codes and
corners, with ``--at code=0,7`` and ``--corner slow`` or ``--corner fast``, gives the figures below. The code stays
at 3 at slow and fast.

=============================  ==========  ==========  ==========  ============  ============
figure                         tt, code 0  tt, code 3  tt, code 7  slow, code 3  fast, code 3
=============================  ==========  ==========  ==========  ============  ============
open-loop DC gain (dB)         52.4        54.8        59.0        57.3          51.2
unity-gain frequency (MHz)     27.9        32.2        38.6        28.6          33.1
slew rate (V/us)               5.10        5.04        4.99        4.15          5.98
power (uW)                     59.1        57.6        55.9        49.5          66.1
load a side (pF)               1.00        1.00        1.00        1.10          0.90
FOM_S (MHz pF/mW)              473         561         692         636           452
FOM_L ((V/us) pF/mW)           86.5        87.8        89.4        92.3          81.6
=============================  ==========  ==========  ==========  ============  ============

At tt and code 3 the OTA draws 32.8 uW, the CMFB 14.6 uW and the bias 10.2 uW. The bias figure holds the power of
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
first line after power-up (startup)    With every block extracted, the first line after power-up misses the
                                       same level two lines later by 1.31 mV at tt, 0.46 mV at slow and
                                       0.85 mV at fast, against 1 mV: the signal plate's power-up level
                                       reaches the held reset sample through 0.35 fF between the bottom
                                       plates. Three attempts are recorded in the design notes. Discard the
                                       first line after power-up if you need it within 1 mV.
strip                                  The strip, the cell of two strips and the strip's LEF are not drawn
                                       yet, so the wiring between the blocks is estimated and the ripple
                                       bench carries three stray allowances.
=====================================  ====================================================================

Running the figures again
-------------------------

===============================================================  ==================================================
command                                                          what it gives
===============================================================  ==================================================
``signoff run signoff/column.toml``                              every row of the results table but those of the
                                                                 blocks alone
``signoff run signoff/macro.toml``                               DRC, LVS, extraction and the rows of the six
                                                                 drawn blocks alone
``signoff sim signoff/macro.toml ota_figures --corner tt``       the OTA's own figures
``signoff sim signoff/column.toml psrr_references --corner tt``  the reference ripple figures
``signoff sim signoff/column.toml colside --corner tt``          the column sink's output resistance
``signoff sim signoff/column.toml BENCH --corner tt``             one bench at one corner
``make datasheet-plots``                                         the curves of this datasheet
``make model-records``                                           the model bench at tt, slow and fast, and the
                                                                 model's linearity and trim-code records
``make sequencer-bench``, ``make sequencer-flow``                the sequencer's benches and its flow
``make trim-sweep``, ``make crossings``                          the trim sweep and crossings records
===============================================================  ==================================================
