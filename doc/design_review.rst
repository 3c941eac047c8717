Design review
=============

The plan was reviewed before the first circuit, by reading and hand calculation only. Each finding below gives the
failing case, its severity, the fix that the design carries or the reason for none, and the bench or run that
covers it. Unless another command is named, figures come from ``signoff run signoff/column.toml``, with the OTA and
CMFB simulated from their extracted layouts and every other block from its schematic: in the first three tables on
commit 788e32e, before the sampled column sink and the offset-storing reset, and in the last table on commit
d4d469d, the run of ``.ci/run`` on a clean clone.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
   * - R1
     - A plain output branch at 5 uA has only 0.4 to 0.5 MOhm, so A0 is 40 to 50 dB and the best code leaves a
       gain error of -1% to -2% at every corner.
     - Breaks binding rows
     - Output branches cascoded. The lv NMOS has a gm/gds of only 20 to 30, so A0 is set by Rs in parallel with
       Rout (about 5 MOhm), and Rs was raised to 2.4 MOhm. Cs/Cf is set so that the trim range spans every corner.
     - trim bench, dcgain_db with the outputs at both amplify extremes: 54.6 dB tt, 56.2 dB slow, 52.6 dB fast
   * - R2
     - A minimum-width trim segment beside a wide M3 lowers the mirror pole to 13 to 16 MHz at code 7 against a
       12.5 MHz crossover.
     - Breaks phase_margin
     - B = 1, every mirror, boost and segment device one PMOS finger of 0.4/0.3 um, k from 0.40 to 0.75 in steps
       of 0.05.
     - stability bench: on the schematic the mirror pole at code 7 was 55 MHz slow and 62 MHz tt, against a
       crossover of 9.1 to 9.6 MHz. With the OTA extracted it is 19.4 MHz slow and 31.1 MHz fast, and the
       smallest DM phase margin is 74.8 deg (slow).
   * - R3
     - Narrow segment fingers change k with the corner, and mismatch can push one column past 0.9.
     - Breaks loop_gain and the function
     - One finger for every mirror and boost device, so k is a finger-count ratio, 0.75 at code 7.
     - loopgain bench, k_max 0.750 at tt, slow and fast; 16 samples at code 7 in the row loopgain_mismatch (see
       L2).
   * - R4
     - k read as an impedance ratio reads 0.75 for a true 0.818, and a true 0.97 could pass.
     - False pass of loop_gain
     - gm23 and gm3 read as device transconductances, a drive at one mirror node and the current at the other,
       with the tail and the output mirror drain held.
     - loopgain_probes bench on the schematic (``signoff sim signoff/column.toml loopgain_probes --corner tt
       --schematic``): both sides agree with the device probes within 0.002% at codes 0 and 7. Device probes do
       not reach an extracted netlist, so CI does not run it.
   * - R5
     - In the amplify configuration the OTA inputs touch only capacitors and off switches, so .op has no point,
       and a mismatch sample rails the outputs.
     - False pass of phase_margin, psrr, dc_gain
     - A bench-only servo drives each summing node through 1 TOhm and sets the outputs at both amplify extremes.
       Every such bench fails when the summing nodes miss vicm by more than 5 mV.
     - stability, psrr, noise and trim benches; the 16 psrr mismatch samples all held the 5 mV check
   * - R6
     - While slewing, the CMFB cannot take the branches' common-mode current, and the output common mode rises
       by 0.16 V at the slow corner.
     - Erodes settling margin
     - Long-L NMOS CMFB pair with an 8 uA tail, and most of M7/M8 steered by the CMFB.
     - settle bench, cm_excursion_mv at every code: 54.9 mV at slow and code 7 misses the 50 mV target, and the
       row settle_cm_excursion stands open
   * - R7
     - Between orst opening and amp closing, the OTA sits in feedback with floating bottom plates at a feedback
       factor near 0.5.
     - Erodes margin
     - amp closes one clock after orst opens, and orst closes one clock before amp opens. The stability bench adds
       the hold configuration.
     - stability bench, pm_hold_deg at code 7: 59.0 deg slow, 59.7 deg tt, 59.6 deg fast
   * - R8
     - A sink sized for a 0.5 V floor drops out when the column reaches 0.31 V at full swing at the slow corner.
     - Breaks function at slow
     - The sink holds its current down to 0.25 V (hv NMOS, L = 4 um, Vdsat 0.11 to 0.14 V).
     - colside bench (``signoff sim signoff/column.toml colside --corner slow``), 96% of the sink current at
       0.25 V; column bench at slow with a 2x over-range line, col_min_v 0.66 V. The column runs higher than the plan assumed (0.9 to 1.9 V).
   * - R9
     - Mismatch alone gives about 12 mV sigma at the output, four times the 3 mV stretch row.
     - Stretch row unmet
     - The output range is 0.30 to 0.90 V and the headroom budget counts 3 sigma of offset. No fix within this
       reset scheme. An offset-storing reset is the first mode planned beyond the specification.
     - offset bench, 16 samples at code 7: 11.3 mV sigma, the stretch row offset stays unmet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
   * - S1
     - orst closes 40 ns before amp falls and resets the outputs, so a next stage that samples on amp's falling
       edge reads the dark level for every pixel.
     - Breaks the function at the next stage
     - The output is valid from 6.2 us to 7.80 us of the line. The sequencer has an out_valid output that falls
       one clock before orst rises.
     - sequencer_cosim bench (``signoff sim signoff/column.toml sequencer_cosim --corner tt``): out_valid falls
       at 7.76 us, orst rises at 7.80 us. The self-checking bench is not
       built yet.
   * - S2
     - No run takes a trimmed code to 85 C and 1.14 V, where the output headroom is least and the gain lowest.
     - Hides a gain_error miss
     - Two rows of the project's own run the trim bench with the code chosen at 27 C and 1.20 V, measured at
       85 C and 1.14 V, at every process corner.
     - trim bench, gain_error_hot_low_supply: -0.38% worst (fast); dc_gain_hot_low_supply: 52.0 dB worst (tt).
       The recorded sweep over all four supply and temperature extremes is not run yet.
   * - S3
     - The sequencer runs free from the clock, so a pause between frames that is no multiple of 200 clocks puts
       the pixel reset inside the reset sample.
     - Breaks the function
     - The sequencer has a synchronous line_start input and waits in the orst state until it comes. The pixel
       reset window is an output of the sequencer, timed from line start.
     - sequencer_cosim bench with a line start 25 clocks late; the column bench drives the pixel reset from the
       sequencer. The self-checking bench with an irregular gap is not built yet.

Review of the first landing
---------------------------

The findings T1 to T4 of the review of the first landing, in the document "Design review", section "Review of the
first landing", are entered here under the project's own ids.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
   * - L1 (T1)
     - The 1 MHz row was met only through the CDS null: the samples are three periods of 1 MHz apart. At
       1.1 MHz the column read 0.83 mV of input-referred error for 10 mV of ripple, through the column sink's
       reference current. The psrr bench ran the amplify phase in AC without the column sink.
     - Breaks the intent of psrr and psrr_mismatch
     - The sink reference has a regulated cascode, a cascoded mirror and a small cancelling capacitor, and the
       input reset gates are 1 um wide so that they hold the top plates against the OTA's ripple. The psrr bench
       runs whole sampling cycles with the pixel and the column sink, ripple through the supply's resistance at
       four phases, and both bands at once.
     - psrr bench (``signoff sim signoff/column.toml psrr``): psrr 56.4 dB (slow), psrr_mismatch 53.4 dB (tt,
       sample 7), and the project's row psrr_offnull at 1.167 MHz 49.4 dB (slow), 51.0 dB (tt), 52.1 dB (fast).
       The planted fault sink_cancel_cap_to_vss took psrr_offnull to 41.6 dB at slow. These figures are of the
       landing that this review covered; the cancelling capacitor and its fault have since gone (see M1).
   * - L2 (T2)
     - Under mismatch at code 7 the two boost sides split, so a one-sided bench reads a latch where there is
       none.
     - False alarm or false pass of loop_gain
     - The loopgain bench reads gm23/gm3 and gm24/gm4 as device transconductances, and their geometric mean,
       the loop's gain.
     - loopgain bench, 16 samples at tt in the project's row loopgain_mismatch: at code 7 the loop reads 0.712
       to 0.779, while one side reads 0.589 to 1.058 and the other 0.489 to 0.939.
   * - L3 (T3)
     - The output common mode moved 54.9 mV during the 1 V step at slow and code 7, against 50 mV.
     - Erodes settling margin
     - Attempt 2 doubled the CMFB's transconductance from output common mode to sink current (see the design
       notes, "Common-mode excursion during the step").
     - settle bench, the project's row settle_cm_excursion: 39.8 mV worst (slow, code 7); settling 309 ns
       (slow).
   * - L4 (T4)
     - A 2x over-range line drives the outputs to the rails, with no clamp.
     - None for this macro; a next stage must accept the rails
     - None in the circuit. The README states the over-range output where the pins are described.
     - column bench, first_error_mv, the line after the over-range line against the same level before it:
       0.054 mV at tt, 0.079 mV at worst (fast).


Review of the signed-off landing
--------------------------------

The findings U1 to U6 of the document "Design review", section "Review of the signed-off landing", and V2 and V4 of
its section "Review of the plan for the hard macro", are entered here under the project's own ids. V1, V3 and V5
concern the drawn macro, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
   * - M1 (U1)
     - The sink reference rejected vdda ripple by a 9 fF cancelling capacitor matched to the bias's parasitics:
       46.2 dB at 1.167 MHz at ss devices, bcs capacitors, -20 C, 1.14 V and vddpix 3.0 V, and 44.6 dB with 1 fF
       of stray from vdda onto iref_sink.
     - Breaks psrr_offnull once drawn
     - The column sink holds its gate on a transmission-gate track switch from sr rising to amp rising, so it
       carries one current through both samples; the cancelling capacitor is gone. The psrr bench carries 2 fF
       from vdda onto iref_sink and 2 fF onto ibias, until the bias and the strip are drawn and extracted. The
       planted fault sink_track_switch_on_flagb leaves the switch on through the hold.
     - psrr bench with the bias line and the stray allowance: psrr_offnull 52.9 dB tt, 49.7 dB slow, 56.0 dB fast;
       psrr 51.9 dB (slow); psrr_mismatch 52.1 dB (tt, sample 3). The crossings record of commit d4d469d reads
       psrr_offnull 48.85 dB at the crossing slow_bcs_cold_low_supply. The planted fault takes psrr_offnull to 38.5 dB
       at every corner.
   * - M2 (U2)
     - The column bench drove line 4 to 323 mV at fast, past full scale, so the function row read the output's
       compression.
     - False figure of a locked row
     - The bench pixel's photodiode carries 150 fF more, so that its dark current drifts a line by under 15 mV at
       every corner, and one set of photocurrents keeps lines 1, 3 and 4 inside 250 mV. The bench prints each
       line's swing and withholds the gain when a regular line leaves 250 mV; line 2, at twice full scale, only
       feeds first_error_mv.
     - column bench: line swings 99.7, 494.4, 99.7 and 222.6 mV at tt, 95.3, 481.2, 95.3 and 215.7 mV at slow, 111.5,
       512.8, 111.5 and 236.2 mV at fast; gain 3.999 tt, 4.008 slow, 3.977 fast.
   * - M3 (U3)
     - The dark level is vrefp - vrefn stored on Cf, and vicm sets the summing nodes, with no rejection: references
       that follow vdda read 20 dB.
     - None for this macro as specified; a chip that derives its references from vdda fails the 1 MHz rejection
     - No circuit change. The psrr bench prints the input-referred error of ripple on vrefp - vrefn and on vicm as
       figures of their own, and the datasheet states the ripple and noise that the references may carry, shared
       by every column.
     - psrr bench, figures without a row: reference_error_uv 2450 uV for 10 mV of 1 MHz ripple on vrefp - vrefn (12.2
       dB), and vicm_error_uv 18.9 mV for 10 mV at 1.167 MHz on vicm (-5.5 dB), alike at tt, slow and fast. The
       datasheet's section "References" gives the allowed ripple and noise.
   * - M4 (U4)
     - The output offset read 13.2 mV sigma over 16 samples against the 3 mV stretch row.
     - Stretch row unmet
     - An offset-storing reset: during orst the OTA sits in unity feedback at the trimmed code and stores its input
       error on 1 pF storage capacitors in series with its inputs, while the summing nodes, the sampling
       capacitors' top plates, sit at vicm. A switched load on the outputs during orst keeps the reset
       crossover below the hold window's.
     - offset bench, 16 samples at tt: 0.526 mV sigma at code 7, the row's figure, and 1.09 mV at code 0, against 13.2
       mV before; psrr and psrr_offnull as in M1; noise bench, with the noise that the reset leaves on the capacitors:
       578 uV tt, 586 uV slow, 595 uV fast against 600 uV.
   * - M5 (U5)
     - ``make install`` ran pip on the first python3 on PATH, which stops on an externally managed system Python.
     - A fresh machine may not set up
     - ``make install`` makes a virtual environment under build/venv, and the Makefile and the sign-off
       configurations run the project's Python from it.
     - ``.ci/run`` on a clean clone of commit d4d469d with HOME empty: passed.
   * - M6 (U6)
     - CI took 27.7 minutes wall, near the 30-minute aim.
     - The next layout would push CI past its aim
     - The configurations run side by side in ``make signoff``. No bench was shortened in this landing; the offset-
       storing reset made the stability, trim, settle and psrr benches slower.
     - ``.ci/run`` on a clean clone of commit d4d469d: 46.0 minutes wall on 8 cores, 299.5 CPU minutes, over the
       30-minute aim. The project's open item ci_wall_time carries it.
   * - M7 (V2)
     - An offset-storing reset in unity feedback at code 7 would cross over about 1.5 times higher than the hold
       window, near 35 deg, and a reset at another code stores the wrong offset.
     - Breaks the reset's stability or its offset
     - The reset runs at the trimmed code; a 0.73 pF capacitor switched between the outputs during orst loads the
       reset configuration, so its crossover stays at or below the hold window's.
     - stability bench, the project's row reset_phase_margin: 61.5 deg tt, 59.7 deg slow, 59.5 deg fast, worst over
       the codes, with the reset crossover at 16.4, 15.3 and 16.9 MHz against the hold window's 23.1, 21.0 and 22.5
       MHz; settle bench, the project's row reset_settling: 1583 ns tt, 1631 ns slow, 1551 ns fast against the 2160 ns
       from amp's end to the next sr's falling edge.
   * - M8 (V4)
     - A cascoded bench source for ibias would pass a chip whose plain bias mirror brings back the sink path.
     - False pass of the supply rejection
     - Every bench feeds ibias from one output of a plain, uncascoded sg13_lv_pmos mirror on vdda with L = 1 um
       (``benches/bias_line.sp``), and the datasheet names it as the weakest source that the macro accepts.
     - psrr bench and every other bench; the mirror's output carries 2.5 nA of 1 MHz ripple for 10 mV on vdda at tt
       (an AC run of the mirror into the bias block).

Review of the sampled sink and the offset-storing reset
-------------------------------------------------------

The findings W1 to W4 of the document "Design review", section "Review of the sampled sink and the offset-storing
reset", and V5 of its section "Review of the plan for the hard macro", are entered here under the project's own
ids. Unless another run is named, figures come from the run of ``.ci/run`` on a clean clone of commit 04814cc,
with every leaf block simulated from its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
   * - N1 (W1)
     - The sink's held gate was its own 0.61 pF of gate capacitance: 2 fF of stray from vdda onto hold took
       psrr_offnull to 40.1 dB at slow and 40.3 dB at the ss, bcs, cold, low-supply crossing.
     - Breaks psrr_offnull once drawn
     - A 2.4 pF MIM capacitor from hold to vss, five times the gate. In the drawn sink its vss bottom plate lies
       between hold's top plate and every device and wire below, a vss TopMetal2 plane covers it, and hold's
       track runs between vss tracks under a vss Metal3 strip. The psrr bench carries 2 fF from vdda onto hold
       beside the two earlier allowances. The planted fault sink_hold_capacitor_left_out removes the capacitor
       from schematic and layout alike.
     - psrr bench with the three strays: psrr_offnull 50.8 dB tt, 52.0 dB slow, 50.7 dB fast; psrr 53.8 dB (slow); psrr_mismatch 51.2 dB (tt, sample 8). Crossings record: psrr_offnull 50.2 dB at slow_bcs_cold_low_supply and 50.1 dB at slow_cold_high_pixel (``scripts/crossings.py --jobs 8`` on commit bfa9d9a). The extracted sink has 0.03 fF
       from hold to vdda, flag and flagb together, read from its extracted netlist. The planted faults
       sink_hold_capacitor_left_out and sink_track_switch_on_flagb take psrr_offnull to 39.9 dB and 39.6 dB.
   * - N2 (W2)
     - The held gate followed the column through the sink's gate-drain capacitance, 2.8 mV for 100 mV of column at
       tt, so the sink's output conductance rose to about 2 uS over the hold.
     - Column swing and column-to-column gain spread
     - The same hold capacitor shrinks the movement five times.
     - column bench, figure hold_move_mv over the 230 mV line 4: 1.17 mV tt, 1.07 mV slow, 1.31 mV fast, against 2.8 mV for 100 mV of column before. colside bench, run by hand with
       ``signoff sim signoff/column.toml colside``: the sink's output resistance over the hold 1.97 MOhm tt, 1.92 MOhm slow, 2.08 MOhm fast, against 5.89, 5.20 and 6.84 MOhm while it tracks (commit c04b417, sink extracted).
   * - N3 (W3)
     - Strobes of line_start 1, 2, 5 and 250 clocks wide started 1, 2, 2 and 3 lines.
     - Extra lines, a second pixel reset of the same row
     - A line starts on a rising edge of line_start, and one rising edge during a running line is held for its
       end. The datasheet states the rule.
     - sequencer bench: strobes 1, 2, 5 and 250 clocks wide and a wide strobe that rises during a line, against a
       reference that counts rising edges, 0 failures; the sequencer before the fix reads 1195 failures in the
       same bench.
   * - N4 (W4)
     - The hold latch's power-up state was shown for one fast vdda ramp only.
     - First line after power-up unproven for slow supply ramps
     - No circuit change. The datasheet states that ibias must rise with vdda.
     - powerup bench, the project's row power_up_tracking: vdda ramps of 50 us, 1 ms and 10 ms, ibias from the
       plain PMOS bias line, 16 samples at tt, slow and fast: no sample ends with hold more than 50 mV from its
       reference. A run with sr forced high early in the ramp reads all three ramps holding, so the figure sees a
       held latch.
   * - N5 (V5)
     - An analog configuration of the strip alone could not run its LVS, and the new blocks had no drc or lvs
       home.
     - Blocks the landing
     - signoff/macro.toml lists every drawn leaf cell, ota, cmfb, lvlshift, colsink, bias and cds, with drc, lvs,
       pex and one short row on each block, and takes over from the OTA's own configuration. The strip and the
       cell of two strips join it in the next piece of work; the open item macro_strip carries them.
     - ``signoff run signoff/macro.toml`` in CI: SIGNOFF PASS, drc, lvs and pex clean on all six cells, every block row met at tt, slow and fast, both layout faults caught by LVS.
