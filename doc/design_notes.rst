Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.

In the entries on supply ripple, the figures come from the psrr bench's deck at one corner and trim code, run on
copies that change one block at a time, with the OTA and CMFB extracted; other entries name their bench.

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

Supply ripple through the column sink
   The column sink took its reference from a PMOS mirror on vdda, so 10 mV of ripple at 1.1 MHz moved the sink
   current, and with it the column through the pixel's output impedance, between the two samples: 0.83 mV of
   input-referred error at tt. At 1 MHz the CDS subtraction hid it, because the samples are three periods apart.
   The reference now has its drain held by a regulated cascode and its mirror cascoded on both sides, and a 9 fF
   capacitor from vdda into the regulation node cancels the current that the mirror's own gate and drain
   capacitance draws at the ripple frequency. With the sink reference replaced by an ideal current source, the
   error at slow and code 0 moved only from 55.9 uV to 55.1 uV, so the sink is no longer the path. The
   cancelling capacitor has since gone; see "Cancelling capacitor without margin".

Operating point of the regulated sink reference
   With a start-up trickle of about 30 nA from a 10 um PMOS, the reference's regulation loop made gmin stepping
   fail: every operating point took source stepping, about 12 s against 4 s, several benches fell back to a
   transient operating point, and the noise bench at slow found none. A 3 um trickle of 0.14 uA at slow converges
   with gmin stepping, and the ripple error at 1.167 MHz moved only from 31.7 uV to 33.0 uV at slow. Taking the
   regulation amplifier's load from the PMOS reference instead removed the zero-current state too, but carried
   that reference's ripple into the loop: 50.4 uV at slow.

Cancelling capacitor without margin
   The 9 fF capacitor matched the parasitics of the drawn-to-be bias, so it had no margin: at the crossing of ss
   devices, bcs capacitors, -20 C, 1.14 V and vddpix 3.0 V the psrr bench read 46.2 dB at 1.167 MHz, and 1 fF of
   stray from vdda onto iref_sink took it to 44.6 dB. The column sink now holds its own gate on a track switch
   from sr rising to amp rising, so it carries one current through both samples whatever the reference does, and
   the capacitor is gone. The psrr bench feeds ibias from a plain PMOS mirror on vdda and carries 2 fF of stray
   from vdda onto iref_sink and onto ibias.

Sink hold ending at sr
   The first sampled sink tracked while sr was high and held from its falling edge. The column then lagged the
   new current by about 40 ns at the reset sample, and psrr_offnull read 49.2 dB at slow. The hold now starts on
   sr's rising edge, 0.8 us before the reset sample, so the column has settled to the held current at both
   samples.

Held gate without a DC path
   With the latch free to start either way, the held sink gate had no DC path in the static benches and the
   operating point failed. The psrr bench starts the latch cleared with .ic, and the static benches (trim, model,
   noise, colside) tie the sink's sr input low and its amp input high, so that it tracks.

Leak across the track switch
   An always-on leak device of L = 40 um beside the track switch, meant to give the held gate a DC path, relaxed
   the held value during the hold, and psrr_offnull fell to 45.1 dB. It was removed.

NMOS track switch at the slow corner
   An NMOS-only track switch passes nothing above 0.64 V at ss and -20 C, where the sink's gate sits at 0.69 V.
   The switch is a transmission gate, and its PMOS has its well on iref rather than vdda, so that no junction
   couples vdda onto the held gate.

Latch left metastable by .nodeset
   A .nodeset on the hold latch left it at 0.57 V, between its states, in the psrr bench's operating point. The
   bench sets the latch's flag low with .ic instead. A run of 64 mismatch samples at each of tt, slow and fast,
   with vdda ramped in 1 us, found the latch powered up cleared and tracking in every sample.

Plain mirror for the sink reference
   Replacing the regulated cascode of the sink reference by a plain PMOS mirror, once the hold took over the
   ripple, put the sink current 15% to 41% high over the corners. The regulated cascode stays for the DC current.

Top-plate ripple through the input reset gates
   With the sink repaired, the column still read 55.9 uV of input-referred error at 1.167 MHz at slow and code 0
   (45.0 dB against 46 dB), with the OTA and CMFB extracted. Running the OTA and its bias from a clean supply took
   it to 2.3 uV; a clean supply for the CMFB, the CDS gates or the level shifters alone changed nothing. The OTA
   moves its summing nodes with vdda, and each sample capacitor keeps its top plate's ripple from the moment its
   sample ends, which the subtraction does not cancel off the 1 MHz null. The 0.5 um input reset gates were
   about the only impedance holding the top plates at slow, where the NMOS half is weak at 0.70 V. Gates of
   1 um, both halves, bring it to 31.7 uV (50.0 dB); wider NMOS halves alone gave 48.3 uV and wider output reset
   gates 57.7 uV.

Held gate on the sink's own gate capacitance
   The sampled sink held its gate on its own 0.61 pF. With 2 fF of stray capacitance from vdda onto hold, the psrr
   bench read 40.2 dB at 1.167 MHz at slow (schematic sink, OTA and CMFB extracted), against 46 dB, and the column
   bench moved hold by 2.8 mV for 100 mV of column through the sink's gate-drain capacitance. A 2.4 pF MIM capacitor
   from hold to vss, five times the gate, brought the same run to 49.2 dB, and the column bench now moves hold by
   1.17 mV over a 230 mV line at tt, every block extracted (CI run of commit 04814cc). In the layout the capacitor's
   vss bottom plate lies between hold's top plate and every device and wire below, and a vss TopMetal2 plane covers
   it.

Held sink in the block bench that never held
   The column side bench's held sink first carried 24 nA instead of 4 uA: with sr and amp both low at the
   operating point, its latch came up holding at whatever hold sat at. The bench now clears the latch with amp
   until 0.3 us and sets it with sr at 0.5 us, as a line does.

CDS network
-----------

hv NMOS switch at the top of the column range
   A 2u/0.45u hv NMOS is 208 kOhm at col = 2.0 V at ss, -20 C with vddpix at 3.0 V, because body effect lifts its
   threshold close to its gate drive. The sampling switches are hv transmission gates with equal halves, 9.5 kOhm
   there.

Slow lv reset gates near mid-rail
   The 1u/0.13u orst gate reaches about 50 kOhm at 0.6 V at the slow corner. It was kept, because the gates only
   hold DC levels for microseconds and give 3 to 5 kOhm at the 0.35 V and 0.85 V reference levels.

Top plates held by the OTA during the samples
   The first offset-storing reset stored the OTA's offset on the sampling capacitors themselves, with their top
   plates on the OTA inputs in unity feedback while sr and ss sampled. The top plates then followed the OTA's
   common-mode supply ripple, which the two samples, 3.0 us apart, turned into a differential error:
   psrr_offnull read 27.5 dB at slow, although the offset sigma came to 0.665 mV over 16 samples at tt. The
   sampling and feedback capacitors now sit on summing nodes that vicm holds during orst, and 1 pF storage
   capacitors between the summing nodes and the OTA inputs hold the offset.

Second stable state in unity feedback
   In unity feedback the OTA has a second stable state, with its inputs and outputs at vss, where the input pair
   carries no current and the sinks hold the outputs down. An operating point at code 0 found it. Weak pulls from
   each input toward vicm during orst, 0.15 um by 2 um, take the OTA out of that state and carry only 0.3 to
   0.9 uA near the reset common mode.

Reset crossover above the hold window's
   In unity feedback alone the reset configuration crossed over at 28 MHz at code 7, against the hold window's
   23 MHz, with 40 deg of phase margin at slow. A 0.73 pF capacitor switched between the outputs during orst
   brings the reset crossover to 15 to 17 MHz and its phase margin to 59.5 deg or more at every corner
   (stability bench).

Top-plate lead short of the plate
   The CDS capacitors' TopMetal1 leads started 0.2 um inside the MIM, but the kit draws TopMetal1 0.285 um in on a
   25.77 um capacitor, so the lead floated and LVS failed. The leads now overlap the plate by 0.6 um.

Summing nodes loaded by the top-plate joins
   TopMetal1 joins over the Metal5 margins of the sample units, and sump's trunk beside rightn's, put 6 to 8 fF on
   the summing nodes. TopMetal1 stays inside each MIM, the joins run on TopMetal2, and the trunks were reordered.

Unequal unit edges in the capacitor ratio
   With 12.86 um sample units and 12.86 x 6.35 um feedback units, the extracted CS/Cf read 0.2% low and moved by
   0.1% over the capacitor corners, because the edge and fringe terms differed. Units of 9.08 um and 9.04 um, eight
   for each sample capacitor and two for each feedback capacitor, fixed both. Merged Metal5 plates had given the
   merged units extra fringe, so each unit keeps the kit's own margin and the plates join on Metal4 beneath.

Held reset sample pulled by the signal plate
   Facing CR and CS plates coupled bottomr to bottoms by 8.5 fF, so the held reset sample moved while ss tracked
   the column. vss Metal5 shields between the unit columns and separate taps brought it to 0.35 fF.

OTA inputs coupled to the outputs
   The first extracted CDS lost 6.7% of column gain: the feedback gates' alternating sources and drains, their
   stubs and a right-plate riser between the storage capacitors coupled each OTA input to its own side's output,
   and each femtofarad there costs 0.45% of gain and moved the dark level by 14 mV. The OTA inputs now take the
   nearest tracks, the risers moved out, and a pair of 19.8 um Metal2 wires couples each input to the other side's
   output. These wires are deliberate coupling that the schematic does not show: if the feedback gates or their
   tracks change, retune their length, at 0.15% of gain per um.

A block bench that could not see the coupling
   The first CDS block bench held the OTA inputs with sources and read an AC capacitor ratio, so it could not see
   the two couplings above. It was replaced by a two-line transfer into an ideal amplifier with a common-mode loop.

First line after power-up with the CDS extracted
   With the CDS extracted the startup row read 1.73 mV at tt against 1 mV (0.11 mV on its schematic). At power-up
   the signal plate bottoms floats near 2.55 V, where the column sat while the sink was off, and when ss first
   closed it fell by about 1.2 V; the 0.35 fF left between the bottom plates, about half of it the short switch's
   own source and drain, carried that step onto the held reset sample. Three changes were tried, each in the
   column bench at tt, slow and fast with every block extracted. Closing ss from the start of every line read
   0.21 mV at tt and 0.10 mV at fast but 8.87 mV at slow, where line 1's column swing came out 2.4 mV larger than
   line 3's; closing it between lines as well gave the same figures. Closing ss between lines and in reset, with
   the line's own ss window left at 4.2 to 5.0 us, reads 1.31 mV at tt, 0.46 mV at slow and 0.85 mV at fast, the
   best of the three, and is in the sequencer. The row stays open with that figure.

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

Servo on a rail at slow
   With the drawn OTA, the operating point of the OTA's own DC-gain bench at slow and code 7 found a solution with
   the inputs far outside the supplies and the outputs at a rail, and the servo missed its target. Bounding the
   servo's drive made it worse, because the common-mode term must make up the drop of the gate current through
   1 TOhm. The bench now starts every operating point at the balanced state with .nodeset, and gives 61.4 dB at
   slow (``signoff sim signoff/ota.toml core --corner slow``).

Mirror-node wiring of the first drawn OTA
   The first layout put about 85 fF of wiring on each mirror node, which moved the code-7 mirror pole from 55 to
   62 MHz on the schematic down to 23 MHz, and left the hold windows with 41.8 deg of phase margin at slow and
   39.0 deg at fast against 45 deg (stability bench, first layout extracted). The mirror fingers now share their diffusion strips, each node has its own M1
   track along its row and one M4 spine between the rows, and the mirror nodes carry 38.5 fF each. The hold margin
   is back over 45 deg at every corner; the figures are in the results table of the README.

Parameter named ln
   A .param named ln collides with ngspice's ln() and gives "Undefined parameter". It was renamed.

Layout
------

Minimum area of short trunks
   A short M3 trunk between two vias failed rule M3.d (minimum area). The via pads of such trunks are drawn long
   enough to meet the area alone.

Tracks that overlapped
   Two M2 tracks drawn at the same offset merged vrefp with vdda, and the capacitor bottom plates of the CMFB's
   sense and reference dividers merged. LVS found both as shorts; every track now has its own offset in the
   script's routing grid.

Coupling between the mirror nodes
   With da and db on neighbouring M2 tracks, the two mirror nodes coupled by 54 fF, which the differential mode
   sees twice. A wider pitch did not help, because the via pads faced each other 0.18 um apart. The mirror nodes
   now run on M3 and M4, clear of the M2 tracks.

Top plate lead never drawn
   The column sink's hold capacitor failed LVS with its top plate on a net of its own: the lead's track was
   recorded after the script had drawn every track, so it was never drawn. The whole of hold's track is now
   recorded with its channel, before the tracks are drawn.

Narrow fingers under the row helper
   The row helper assumed a finger pitch of L + 0.38 um and an active area w high. A finger narrower than 0.3 um
   has contact pads that push its gate out, so the stubs missed the contacts and the poly contact came 0.04 um
   from the pads (Gat.d, M1.a). A second row helper takes the column and gate centres from the PCell's own shapes
   and starts the gate contact at least 0.3 um up; the sink and the bias generator use it.

Slits in a wide TopMetal2 shield
   The vss TopMetal2 plane over the sink's hold capacitor, 45 um wide, failed Slt.c, because TopMetal2 wider than
   30 um needs slits. The plane has a 2 um slot down its middle, too narrow for a wire.

Shield vias on the trunk
   A via of hold's vss shield overlapped the vss trunk's own via where they cross (V2.a), and a bottom-plate via
   stack past the end of the vss trunk left a lone Metal3 pad (M3.d). The shield leaves out vias within 0.6 um of
   the trunk, and the stacks sit within it.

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

Cost of the ripple bench
   Whole sampling cycles at every code, each ripple band at four phases on its own, took about 7 minutes of CPU
   a code, far too long for 16 samples at three corners. The bench now runs codes 0 and 7, the ends of the trim
   range, and puts both bands on vdda together in four runs besides a reference run: band 1 at 0, 90, 180 and
   270 deg and band 2 at 0, 90, 0 and 90 deg. Band 1's parts come from differences of opposite phases, free of
   the reference; band 2's carry any even-order response to band 1, which can only make its figure worse. A run
   of one sample takes about 100 s.

Reference run on another operating point
   At the crossing of slow devices, -20 C and vddpix at 3.6 V, the 1.167 MHz figure read 24.9 dB, and halving the
   ripple left its error unchanged, so the runs did not start alike. There every operating point comes from
   ngspice's transient ramp of the sources, which does not apply the deck's .ic values: the photodiode started
   near 0.06 V against the 2.5 V that .ic sets. The bench now resets the circuit before every run and starts the
   ripple from a source that is zero at the operating point, so the runs start alike; the crossing then reads
   48.4 dB at code 0. The start still differs from the one that the deck intends at that crossing.

Summing nodes on 1 TOhm beside the off reset gates
   With the offset-storing reset, the summing nodes in the amplify benches touch only capacitors and off gates.
   With 1 TOhm from vicm the operating point did not converge: gmin and source stepping failed, the stability
   servo missed its target by 30 to 50 mV, and the model's open-loop sweep stopped with "timestep too small".
   1 GOhm puts the pole near 70 Hz, far below every band that the benches measure, and converges.

Input leakage at fast
   About 50 pA of leakage into each OTA input at ff and 85 C left the inputs 6.4 mV off the reset common mode
   with a servo common-mode gain of 1e4, and the stability bench's check voided the run. The servo's common-mode
   gain is 1e5.

Noise bench in the unity-feedback trap
   With the start-up pulls off in the noise bench's reset run, the operating point fell into the state with the
   inputs at vss, and the reset term read a false 284 uV at tt against 491 uV. A filtered bench servo through
   1 GOhm holds the inputs' common mode in that run, and the run fails unless the inputs sit within 50 mV of
   0.6 V.

Column bench lines past full scale
   The column bench drove line 4 to 310 to 323 mV at fast, because the bench pixel's dark current, about 1 nA at
   85 C whatever the diode's area, drifts the pixel's 36 fF by 75 mV between the two samples. The function row
   then read the output's compression, 3.948. Photocurrents picked per corner by vddpix break at the crossings,
   where vddpix does not tell the process or the temperature. The bench now adds an ideal 150 fF on the
   photodiode, which keeps the dark drift under 15 mV at every corner, so one set of photocurrents keeps lines 1,
   3 and 4 inside 250 mV; line 2 swings 481 to 513 mV.

Commas in ngspice echo
   ngspice's echo drops commas, which garbled the column bench's error messages. The messages have none.

Ripple bench without an operating point at one crossing
   In the crossings record of commit d4d469d the psrr bench at ss, -20 C and vddpix 3.6 V found no operating point
   at code 7: dynamic and true gmin stepping, source stepping and the transient operating point all failed, the
   last at the pixel's photodiode. Code 0 ran and read 49.3 dB at 1.167 MHz. The cause is not settled. A run of
   the deck with .option rshunt=1e12 added found every operating point there; it is not in the bench yet, and
   the item stands in the open list as psrr_start_state.

Bench time of the supply and stability benches
   The psrr bench took 106 s at tt and the stability bench 620 s at slow. With .option rshunt=1e12 they take
   66 s and 268 s, because each operating point's gmin stepping ends sooner. The psrr figures move by up to 1.2 dB,
   lower with the shunt, and the phase margins by at most 0.7 deg. The same option found the psrr bench's
   operating point at every code at ss, -20 C and vddpix 3.6 V, where every method had failed before.

Model and sequencer
-------------------

Sampled swing larger than the column swing
   The first cut of the model read the column gain 0.149% below the transistor column at tt, and about 0.17% low
   at every code, so the open-loop gain was not the cause. A transient of the CDS block showed that each sampling
   switch leaves an error that grows as the column falls (-1.27 mV at 1.37 V, -1.63 mV at 1.15 V), so the sampled
   swing is 0.146% larger than the swing on the column line. The model bench now tabulates each switch's error
   against the column level from a block run of the CDS network with its level shifters, sink and bias, and the
   model adds it when it samples. The model bench at tt then agreed within 0.013%, with no factor fitted.

A line start during a running line
   The sequencer restarted its count on every line_start, so a line_start inside the amplify phase dropped amp and
   raised orst on the same edge, and out_valid fell on the edge where orst rose. The self-checking bench, which
   starts lines during a running line, caught it. A line_start during a line is now held and starts its line at
   the edge where the running line ends, and further requests in the same line merge into it. Lines 200 clocks
   apart give the same outputs clock for clock, which a run of the old and new RTL against each other over 2000
   lines and the column's co-simulation at tt both showed.

Unknown test in Icarus
   In Icarus 13, $isunknown on a concatenation of known bits returned true, so the first reset test read unknown
   outputs where there were none. The reset test reduces the outputs with xor, which gives x for any unknown bit.

Servo of the OTA figures bench
   The OTA figures bench sets its DC point through 1 TOhm onto a servo capacitor. With 1 F the slew transient
   stopped with 'timestep too small'; with 1 uF it runs, and the servo is still far below 100 Hz.

Open-loop gain by one step
   The trim bench reached the high output extreme in one operating point from the low one, a step that had failed
   to converge in the hold bench at one crossing. The open-loop deck of the trim bench now sweeps its target from
   -0.5 V to +0.5 V in 20 steps, and the hold bench and the model bench use the same servo.

Model step run before the dark level
   With the offset-storing reset, the outputs leave orst at the output common mode and travel to the dark level
   during the hold window. The model bench measured its step while the outputs were still moving, read a slew of
   0.34 V/us at fast, and the model missed the column by 1.53% (trim_on_model -1.82%). The step run now starts
   0.33 us after orst falls, and its crossings are searched from amp onward: 0.0047% at fast.

Sequencer bench parameters
   The sequencer's bench runs the model from a parameter file of its own, which lacked the storage capacitors'
   entries, so the model stopped with a fatal error. The file has them.

A wide line strobe that started two lines
   The sequencer took line_start as a level, so the clock after a line started took the same strobe as a second
   request: strobes 1, 2, 5 and 250 clocks wide started 1, 2, 2 and 3 lines. A line now starts on a rising edge of
   line_start, held for the running line's end when it comes during one. The self-checking bench drives those four
   widths against a reference that counts rising edges; on the old sequencer it reports 1195 failures. Its request
   at line clock 1 now merges into the starting strobe, so that case moved to line clock 2.

Model gain with the CDS extracted
   In the CI run of commit 04814cc, the first with the CDS extracted, the model read the column gain 0.46% below
   the transistor column at fast (3.986 against 4.005 at code 6), against 0.09% at tt and 0.07% at slow. The
   drawn CDS couples each OTA input to both outputs, through the feedback gates and through the neutralizing
   wires, and the model's capacitance runs hold the outputs still, so they count that coupling as capacitance to
   ground. This is the suspected cause and has not been tested; the row model_agreement stands open.
