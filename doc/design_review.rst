Design review
=============

The plan was reviewed before the first circuit, by reading and hand calculation only. Each finding below gives the
failing case, its severity, the fix that the design carries or the reason for none, and the bench or run that
covers it. Unless another command is named, figures come from ``signoff run signoff/column.toml`` on this landing,
with the OTA and CMFB simulated from their extracted layouts and every other block from its schematic.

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
       The planted fault sink_cancel_cap_to_vss takes psrr_offnull to 41.6 dB at slow.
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

