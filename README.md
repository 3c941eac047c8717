# hilgaincolumn

hilgaincolumn is a column readout hard macro for image sensors on IHP SG13G2. It samples the reset and signal
levels of a 3T pixel on two MIM capacitors and moves their difference onto two feedback capacitors with a fully
differential switched-capacitor amplifier. The correlated-double-sampling gain is 4.00, so a 250 mV pixel swing
gives 1.0 V differential, from -0.5 V for a dark pixel to +0.5 V at full swing.

The amplifier is a fully differential symmetrical OTA whose DC gain is raised by negative conductance. A
cross-coupled PMOS pair at the diode-connected mirror nodes cancels a fraction k = gm23/gm3 of the mirror
conductance, which multiplies the transconductance by 1/(1 - k). A 3-bit segment array on that pair sets k from
0.40 to 0.75 and is the production trim of the column gain. The OTA is compensated by its load and has no Miller
capacitor. During each line's reset the OTA, in unity feedback at the trimmed code, stores its own input offset on
two capacitors in series with its inputs, so the offset does not reach the output. The column sink holds its gate
through both samples, so it carries one current in both, whatever ripple its reference picks up from vdda.

```
 vddpix (3.0-3.6 V)                        vdda (1.14-1.26 V)
   |                                          |
 [pixel3t]--col--+--[hv sr]--o CR o--(inn)--+-[ota + boost + trim]--outp--> 1 pF
   |             |            |             |   |         ^    \--outn--> 1 pF
 [colsink]       +--[hv ss]--o CS o--(inp)--+   |  [cmfb: Rs||Cc sense]
   ^ iref             \--[hv sa]--/             |         |
 [lvlshift x3] <-- sr ss amp (1.2 V)        [lv gates: orst]  [bias] <-- ibias
   ^                                            ^
 sequencer (25 MHz)                          trim[2:0]
```

## Results

The figures below come from one run, `.ci/run` on a clean clone of commit 04814cc with an empty HOME, which ran
`signoff run signoff/column.toml` and `signoff run signoff/macro.toml` side by side at the corners of the
specification: tt (1.20 V, 27 C), slow (ss, 1.14 V, -20 C, wcs passives) and fast (ff, 1.26 V, 85 C, bcs
passives). In every bench each block of the macro, OTA, CMFB, level shifter, column sink, bias and CDS network, is
simulated from its extracted layout (the scripts under layout/, extracted by Magic with capacitance only); only the
bench pixel is a schematic, and the wiring between the blocks is not drawn yet. The model rows use the real-number
model with parameters from block runs of those netlists; the sequencer rows run its RTL in Icarus, and the flow
rows its routed layout. macro.toml read SIGNOFF PASS. column.toml read SIGNOFF FAIL: two rows are missed, startup
and model_agreement, both now in `signoff/pending` (see below). The last column names the bench.

| Row | Limit | Worst figure | Where | Bench |
|---|---|---|---|---|
| column gain, whole column at typical, code 4 | 3.90 to 4.10 | 3.997 | tt | column |
| column gain, whole column, code 4 | 3.80 to 4.20 | 3.974 | fast | column |
| first line after power-up against the same level two lines later | at most 1 mV | **1.31 mV, missed** | tt | column |
| open-loop differential DC gain at the trimmed code | at least 50 dB | 52.7 dB | fast | trim |
| column gain error after trim | within 0.75% | 0.132% | slow | trim |
| local loop gain gm23/gm3, largest over codes | at most 0.9 | 0.750 | slow | loopgain |
| phase margin, differential, smallest over codes | at least 55 deg | 76.6 deg | slow | stability |
| phase margin, common mode, smallest over codes | at least 55 deg | 75.5 deg | fast | stability |
| settling to 0.1% of a 1 V step into 1 pF, slowest code | at most 1000 ns | 362 ns | fast | settle |
| input-referred rejection of 1 MHz ripple on vdda, whole sampling cycles | at least 46 dB | 53.8 dB | slow | psrr |
| the same over 16 mismatch samples | at least 46 dB | 51.2 dB | tt, sample 8 | psrr |
| power, both supplies and the bias input | at most 160 uW | 69.4 uW | tt | column |
| model column gain against the transistor column's at the same code | at most 0.3% | **0.460%, missed** | fast | model |
| gain error after the trim search run on the model | within 0.75% | -0.346% | fast | model |
| failures of the sequencer's self-checking bench | 0 | 0 | one run | sequencer |
| unknown outputs after reset | 0 | 0 | one run | sequencer |
| routing violations of the sequencer | 0 | 0 | one run | flow |
| sequencer setup slack, slow and fast, 5% derate | at least 0 ns | 30.19 ns | slow | flow |
| sequencer hold slack, slow and fast, 5% derate | at least 0 ns | 0.144 ns | fast | flow |
| noise referred to the column line, a .noise estimate with the reset's stored noise (stretch) | at most 600 uV | 519 uV | fast | noise |
| output offset sigma, untrimmed, 16 samples (stretch) | at most 3 mV | 0.483 mV | tt | offset |
| gain error after trim at 85 C and 1.14 V (own) | within 0.75% | -0.154% | fast | trim |
| DC gain at the trimmed code at 85 C and 1.14 V (own) | at least 50 dB | 52.26 dB | fast | trim |
| output common-mode excursion during the step (own) | at most 50 mV | 34.6 mV | slow | settle |
| phase margin in the one-clock hold windows, code 7 (own) | at least 45 deg | 53.9 deg | slow | stability |
| phase margin of the offset-storing reset, smallest over codes (own) | at least 45 deg | 57.8 deg | slow | stability |
| reset settled before the next reset sample (own) | at most 2160 ns | 1644 ns | slow | settle |
| loop gain at code 7, geometric mean of both sides, 16 samples (own) | at most 0.9 | 0.771 | tt, sample 13 | loopgain |
| rejection of ripple at 1.167 MHz, the CDS comb's peak (own) | at least 46 dB | 50.7 dB | fast | psrr |
| ramps of vdda after which the sink's hold is off its reference, 16 samples at each corner (own) | 0 | 0 | every sample | powerup |
| OTA open-loop DC gain at code 7, OTA alone (own, macro.toml) | at least 50 dB | 54.9 dB | fast | core |
| CMFB common-mode loop phase margin, CMFB alone (own, macro.toml) | at least 55 deg | 76.1 deg | fast | core |
| level shifter's slowest edge into one sampling switch (own, macro.toml) | at most 4 ns | 0.878 ns | slow | lvlshift_block |
| held gate's step per step of vdda, sink alone (own, macro.toml) | at most 300 ppm | 71 ppm | fast | colsink_block |
| sink reference current of the bias alone (own, macro.toml) | 0.95 to 1.05 uA | 0.983 uA | tt | bias_block |
| CDS transfer of a sampled difference into an ideal amplifier (own, macro.toml) | 4.031 to 4.039 | 4.038 | fast | cds_block |

The psrr bench feeds ibias from a plain PMOS mirror on vdda and carries 2 fF of stray capacitance from vdda onto
the sink's reference line, onto ibias and onto the sink's held gate, until the strip is drawn. The six blocks pass
the kit's DRC, LVS and extraction in `signoff run signoff/macro.toml`, and every planted fault is caught: the
sink's hold capacitor left out takes psrr_offnull to 39.9 dB, the sink's track switch on the wrong latch output to
39.6 dB. At the trim point (27 C, 1.20 V) the search picks code 4 at tt, 3 at slow and 5 at fast. The run took
20.5 minutes wall on 8 cores and 135.9 CPU minutes (user plus system), against 30 minutes and 180 CPU minutes.

Two rows of the specification are missed with every block extracted. The first line after power-up misses the
level two lines later by 1.31 mV at tt, because the signal plate's power-up level reaches the held reset sample
through 0.35 fF between the bottom plates; three attempts are recorded in the
[design notes](doc/design_notes.rst). The model misses the transistor column by 0.46% at fast; no attempt is
recorded yet. Both stand in `signoff/pending`.

The trim procedure is proven at every process corner of the kit in [the trim sweep](doc/trim_sweep.rst), run
outside CI with `make trim-sweep` on commit d4d469d, OTA and CMFB extracted. At 27 C and 1.20 V, with typical
passives, the search picks code 4 at tt, ff, sf and fs and code 5 at ss, and the chosen code then holds at all four
supply and temperature extremes:

| figure of the trim sweep | limit | worst | where |
|---|---|---|---|
| gain error after trim | within 0.75% | -0.364% | sf, 1.14 V, 85 C |
| open-loop DC gain at the chosen code | at least 50 dB | 52.77 dB | sf, 1.14 V, 85 C |
| loop gain, largest side or mean, every code | at most 0.9 | 0.750 | every point |

The block benches at five crossings of the specification's ranges are recorded in [the crossings](doc/crossings.rst),
run with `scripts/crossings.py --jobs 8` on commit bfa9d9a with every block of the macro extracted. psrr_offnull
reads 50.1 dB at slow_cold_high_pixel (ss, -20 C, vddpix 3.6 V), where the bench now finds its operating point at
every code, and 50.2 dB at slow_bcs_cold_low_supply (ss devices, bcs capacitors, -20 C, 1.14 V, vddpix 3.0 V).
Every bench but one ran at every crossing and holds every row that applies there. The CDS block bench failed at
every crossing, because it read its switches' on-resistance from device probes, which an extracted netlist does
not have; it now reads them from node currents, and its crossings have not been run again. The layout scripts were
refactored into one command line while the record ran, without changing a shape, which the record notes.

![Column gain against trim code at the trim point](doc/trim_gain.png)

The plot is generated by `scripts/plot_trim.py` from the trim bench's logs of the `.ci/run` of commit d4d469d, before the blocks other than the OTA and CMFB were drawn.

The [datasheet](doc/datasheet.rst) gives the pins, phases and trim procedure, every figure with the run that made
it, the OTA's own figures and figures of merit beside the reference paper's, and curves of the loop gain, the
settling and the ripple rejection against frequency, which `make datasheet-plots` redraws. The model's
[linearity](doc/model_linearity.rst) and [gain against trim code](doc/model_trim_codes.rst) records come from
`make model-records`.

Figures that are not met yet, and parts of the specification that are not built yet, are listed in
`signoff/pending`, which CI prints.

## Getting started

You need a machine with ngspice, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys,
the ihp-sg13g2 kit under `$PDK_ROOT` and the sign-off command `signoff`. Two commands set everything up on a fresh machine:

| command | what it does |
|---|---|
| `make install column` | installs the packages, builds the tables and the sequencer, and runs the whole column at typical; the line `column tt:` prints its gain |
| `make install check` | installs the packages, builds everything, and runs the tests: pytest, then `signoff run` on every configuration in `signoff/`, side by side, then prints the open items |

While you work on one bench, run it at one corner, for example
`signoff sim signoff/column.toml settle --corner tt`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. Read `signoff help` for its checks.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list, `signoff/pending`.

| configuration | what it judges |
|---|---|
| `signoff/column.toml` | every row of the specification through `signoff/column.limits.toml`, an exact copy of the locked limits that `signoff lock` checks, and the rows of the project's own; every block of the macro comes from its extracted layout, and only the bench pixel from its schematic |
| `signoff/macro.toml` | DRC, LVS and extraction of the six drawn blocks (ota, cmfb, lvlshift, colsink, bias, cds), and one row on each block alone |

Each configuration also plants a fault in a copy of the project and checks that it is caught:

| fault | slip | caught by |
|---|---|---|
| `tests/faults/sink_track_switch_on_flagb.patch` | the column sink's track switch PMOS takes its gate from the hold latch's other output, in schematic and layout alike, so the sink tracks its reference through both samples | the row psrr_offnull |
| `tests/faults/sink_hold_capacitor_left_out.patch` | the column sink's hold capacitor left out of schematic and layout alike | the row psrr_offnull |
| `tests/faults/ota_input_gate_swapped.patch` | one input-pair finger's gate strapped to the other input in the layout script | LVS |
| `tests/faults/lvlshift_load_gate_on_own_drain.patch` | a level shifter's cross-coupled load with its gate on its own drain in the layout script | LVS |
| `tests/faults/feedback_cap_small.patch` | both feedback capacitors drawn 2% small, schematic and layout | the row trim_on_model |
| `tests/faults/amp_one_clock_early.patch` | amp rises one clock before orst falls | the row sequencer_bench |

## Pins

| pin | kind | level | use |
|---|---|---|---|
| vdda, vss | supply | 1.14 to 1.26 V | OTA, CMFB, bias, lv gates |
| vddpix | supply | 3.0 to 3.6 V | hv switches, level shifters, column current through the pixel |
| col | analog in | 0.25 to 2.0 V | column line |
| outp, outn | analog out | 0.30 to 0.90 V | to the next stage, 1 pF each; valid from 6.2 us to 7.80 us of the line; both near 0.60 V while orst is high; an over-range pixel drives them to the rails (see below) |
| vicm | reference | 0.70 V | summing nodes, the sampling capacitors' top plates, during reset |
| vrefp, vrefn | reference | 0.85 V, 0.35 V | feedback capacitors' output plates during reset (the dark level); their midpoint sets the output common mode |
| ibias | bias in | 5 uA into the pin | all mirrors; one output of the chip's bias mirror for each column, at worst a plain sg13_lv_pmos mirror with L = 1 um (see the datasheet) |
| sr, ss, orst, amp | 1.2 V logic | phases | sample reset, sample signal, OTA reset, amplify |
| trim0, trim1, trim2 | 1.2 V logic | static | gain trim code |

A pixel swing beyond 250 mV drives the outputs out of their range, because the output stage has no clamp. A
line at twice full scale takes outp and outn to the rails, about 0 V and 1.15 V at typical in the design review's run of the first landing, and the next stage
must accept that level on its inputs. orst resets the outputs at the end of every line, but the next line keeps a
small part of the over-range line. first_error_mv of the column bench, which compares the first line after
power-up with the line after a 2x over-range line, reads 1.31 mV at tt (every block extracted,
`signoff run signoff/column.toml` in `.ci/run` of commit 04814cc). No bench separates the over-range part.

The sequencer (`rtl/sequencer.sv`) makes the phases from the 25 MHz clock. A line starts on a rising edge of
`line_start`, so a strobe of any width is one request, and between lines the sequencer waits with orst and ss
high. A rising edge that arrives while a line runs is held, and its line starts on the edge where the running line
ends, 200 clocks after that line's start. More rising edges during the same line merge into the held one, so the
hold windows never break. Its `out_valid` output falls one clock
before orst rises and resets the outputs, so that a next stage samples while the output is valid.

| phase | on (us) | off (us) |
|---|---|---|
| pixel_reset | 0.0 | 1.0 |
| sr | 1.2 | 2.0 |
| ss | 4.2, and between lines | 5.0, and at 0.0 |
| orst | 7.80 of the line before | 5.12 |
| amp | 5.16 | 7.84 |
| out_valid | 6.20 | 7.76 |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and `column.sp`, the macro |
| benches/ | ngspice decks of the benches |
| layout/ | one gdstk script a block that draws it from the kit's PCells into build/layout/ (`ota.py` draws the OTA and the CMFB; `lvlshift.py`, `colsink.py`, `bias.py`, `cds.py`), `rows.py`, their shared rows and tracks, and `plot.py`, which draws doc/ota_layout.png and doc/blocks_layout.png from them |
| rtl/ | the sequencer and its co-simulation wrapper |
| model/ | `column_model.sv`, the real-number model of the column, and the testbench that the model bench runs on the sequencer's phases |
| flow/ | `flow.py`, the sequencer's run of the kit's OpenROAD flow, with its configuration, constraints and final STA |
| python/column_readout/ | trim search, model bench, measurement, record and table code |
| scripts/ | the gm/ID and switch-delay table sweeps, the trim sweep, crossings and model records, the datasheet's plots (`plot_*.py`), and the install script |
| sweeps/ | configurations of the records that run outside CI |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, the sequencer's benches in tests/rtl/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, design review, design notes, the trim sweep, crossings and model records, and plots |

## Packages

Python uses numpy, scipy, pytest, gdstk and matplotlib from the package registry. `make install` puts them in a
virtual environment under `build/venv`, because a system Python may be externally managed and refuse pip, and
the Makefile and the sign-off configurations run the project's Python from there. The sequencer's flow uses
OpenROAD-flow-scripts, OpenROAD and Yosys as the machine has them, under `$FLOW_HOME`.

## References

G. Ferri, V. Stornelli and A. Celeste, "Integrated Rail-to-Rail Low-Voltage Low-Power Enhanced DC-Gain Fully
Differential Operational Transconductance Amplifier", ETRI Journal, vol. 29, no. 6, 2007, section II describes
the positive-feedback gain enhancement that this design uses at the mirror nodes.
