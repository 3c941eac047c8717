Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.

Column side
-----------

Floating photodiode at power-up
   With the reset gate low at the start, the photodiode node floated and the operating point failed at the fast
   corner with "timestep too small" at the diode's internal node. The benches now start with the pixel in reset.

Photodiode leakage
   The kit diode leaks 0.2 nA at tt and up to 0.85 nA at ff and 85 C, nearly independent of its area. With only
   its few femtofarads, the photodiode drifted 100 mV in 2.5 us at tt. A 31 fF cap_cmim on the node brings the dark
   drift to 18 mV at tt and 72 mV at fast.

Column sink output conductance
   At L = 1 um the hv sink held only 86% of its current from 1.0 V down to 0.25 V, and 92.5% at 2 um. L = 4 um
   holds 96% at the slow corner, and 16 um per finger keeps Vdsat at or below 0.144 V.

Level shifter ratio
   At ss, 1.14 V, -20 C with vddpix at 3.6 V, a 0.5 um hv pull-down never flipped the cross-coupled pair, and 1 um
   took 9 ns. A 4 um pull-down switches in 1.5 ns.

Column level
   The column runs from about 0.9 V (slow) to 1.9 V (fast), well above the 0.56 V that the plan assumed for the
   reset level. The design keeps the 0.25 V floor for the sink, and the sampling switches are sized for the top
   end.

CDS network
-----------

hv NMOS switch at the top of the column range
   A 2u/0.45u hv NMOS is 208 kOhm at col = 2.0 V at ss, -20 C with vddpix at 3.0 V, because body effect lifts its
   threshold close to its gate drive. The sampling switches are hv transmission gates with equal halves, 9.5 kOhm
   there.

Slow lv reset gates near mid-rail
   The 1u/0.13u orst gate reaches about 50 kOhm at 0.6 V at the slow corner. It was kept, because the gates only
   hold DC levels for microseconds and give 3 to 5 kOhm at the 0.35 V and 0.85 V reference levels.

Amplifier
---------

Low DC gain of the first cut
   A0 came out 47 to 49 dB at code 0. The lv NMOS has a gm/gds of only 20 to 30, so the cascoded NMOS side has far
   less output resistance than planned, M1's gds loads the mirror node, and channel-length modulation of M5 gives
   an effective mirror ratio of 0.88. A wider M1, longer NMOS cascodes and sinks, and Rs of 2.4 MOhm in place of
   1.6 MOhm bought 3.4 dB.

Mirror and boost transconductance read low
   Reading gm3 as the output finger's current came out 12% low, because M5 sat at 0.14 V drain-source against M3's
   0.42 V. gm23 read 8% low, because driving one mirror node moved the tail. The loopgain bench now holds M5's drain
   at M3's drain voltage and holds the tail node, and k agrees with the device probes within 0.1%.

Column sink reference current
   iref_sink was 27% high from DIBL in the NMOS unit at 0.7 V drain-source. A cascode over it and a 1.1x width
   bring it to 0.91 to 1.11 uA.

Bias that did not start
   At the slow corner the column bench showed the first line 425 mV away from the same level two lines later. The
   cascode added for iref_sink took its gate from vbnc, which the PMOS reference itself makes, so the bias had a
   stable zero-current state and left it only through leakage, after 23 us. The cascode gate now comes from vbpc,
   which the input mirror sets alone, and the first line agrees with the third within 0.01 mV.

CMFB common-mode error
   The CMFB left a 20 mV systematic output common-mode error from its finite gain. A sink ratio of 1:2.2 centres it
   over the codes.

Common-mode excursion during the step
   The output common mode moved 58.1 mV during the 1 V step at the slow corner and code 7, against the 50 mV that
   the plan budgets. While the input pair is fully steered, one output mirror sources the whole 16 uA tail and the
   other none, so each output takes about 3.4 uA of common-mode current that only the CMFB can remove. The CMFB
   has no integrator, so the excursion is that current over its transconductance from output common mode to sink
   current.

   Attempt 1 doubled the CMFB sense capacitance to 0.2 pF. The excursion fell to 54.9 mV, the common-mode phase
   margin rose from 71 deg to 78 deg and the differential settling slowed from 275 ns to 297 ns.

   Attempt 2 doubled that transconductance. With a diode chain between the error pair and the steered sinks, the
   transconductance is fixed by the pair's gm/ID times the quiescent steered current, whatever the mirror ratios.
   The CMFB output mirror (XMC5) now carries the whole 4 uA of its diode and a bleed of two bias units (XMC7)
   takes 2 uA back, so the sink diode keeps its 2 uA while the signal current doubles. The excursion fell to
   36.0 mV at slow, 34.7 mV at tt and 30.1 mV at fast (settle bench, code 7 worst), the static common-mode error
   fell from 18 mV to 4 mV, and the common-mode phase margin is 71.0 deg at worst. The row is met, so no third
   attempt was made.

Parameter named ln
   A .param named ln collides with ngspice's ln() and gives "Undefined parameter". It was renamed.

Trim and benches
----------------

Pixel floating through power-up
   At the fast corner the whole-column bench spent more than 10 minutes of CPU on its first 0.5 us, because the
   photodiode floated while vddpix ramped. Holding the pixel in reset through the ramp did not help and moved the
   first line's reset level. The bench now has vddpix up from the start and ramps the macro's analog supply, bias
   input and references, which is the power-up that the start-up row judges. 10 us of the fast column then take
   38 s.

Passive servo against summing-node leakage
   A divider of 1 TOhm resistors from the outputs to the summing nodes put them 330 mV away from vicm at tt,
   because the off switches leak picoamperes into the summing nodes. The servo now drives each summing node
   through 1 TOhm from a bench source that corrects both the output difference and the input common mode. Its
   gain of 1000 still left 6 mV at ff and 85 C, in the DC-gain run and in the noise bench, so both use a gain
   of 1e5. The noise bench feeds it through a 1 F filter, so that the servo stays out of the noise band.

Level-dependent charge injection
   With the trim search driving a 1.0 V reset level, the search found a code near the middle at tt, while the
   column, whose pixel resets near 1.47 V, read 0.5% higher at the same code. The sampling gates inject a charge
   that depends on the column level. The search now drives a reset level of 1.45 V, and Cf was enlarged by 0.24%
   to centre the typical code.

Measures in .control
   ngspice rejects expressions such as v(a,b) or par('...') in a .meas inside .control, and a vector made with let
   is gone once a later analysis makes a new plot. The benches make differences with let before measuring, and
   carry values across analyses with set.

Power-up reset edge
   orst rises at power-up as the sequencer takes its reset state, so a measure of the first rising edge of orst
   found the reset edge and not the end of the line. The measures take the second edge.
