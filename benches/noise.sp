* Noise referred to the column line, a .noise estimate
.include ../spice/colsink.sp
.include ../spice/cds.sp
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp

.param vddpix=3.3
.param sampling=1 reset=1 amplify=0 feedback=0

* supplies, references and bias
vdda vdda 0 {vdd}
vpix vddpix 0 {vddpix}
.include bias_line.sp
iline ibias_reference 0 dc 5u
xline ibias ibias_reference vdda bias_line
vicm vicm 0 0.70
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35

* column through the pixel's output resistance, with the sink on the line
vcol col_source 0 dc 1.0 ac 1
rcol col_source col 20k
xsink col iref_sink 0 vdda vdda 0 colsink
* column line of the pixel array, which the benches model as 1 pF
ccolumn col 0 1p

* sampling (sr and orst on), reset alone (orst on) or amplify (sa on) through the drivers' resistance
vsr sr_source 0 {sampling*vddpix}
rsr sr_source sr 1k
vsrb srb_source 0 {(1-sampling)*vddpix}
rsrb srb_source srb 1k
vss ss_source 0 0
rss ss_source ss 1k
vssb ssb_source 0 {vddpix}
rssb ssb_source ssb 1k
vsa sa_source 0 {amplify*vddpix}
rsa sa_source sa 1k
vsab sab_source 0 {(1-amplify)*vddpix}
rsab sab_source sab 1k
vorst orst_source 0 {reset*1.2}
rorst orst_source orst 1k

* Hold the feedback gates' drive, which follows orst two stages late, high through the instant after the
* summing-node gates have opened (feedback = 1 with orst low). It is orst's own level in every other run.
vorst1 xcds.orst1 0 {(reset + feedback)*vdd}
vtrim0 trim0 0 1.2
vtrim1 trim1 0 1.2
vtrim2 trim2 0 1.2

* amplifier and next-stage load
xcds col sr srb ss ssb sa sab orst inp inn outp outn vicm vrefp vrefn vdda vddpix 0 cds
xota inp inn outp outn trim0 trim1 trim2 ibias vbnc vbpc vcmfb vdda 0 ota
xcmfb outp outn vrefp vrefn vcmfb ibias vdda 0 cmfb
xbias ibias vbnc vbpc iref_sink vdda 0 bias
cloadp outp 0 1p
cloadn outn 0 1p

* Hold the summing nodes through noiseless 1 TOhm resistors from a bench servo that sets outp - outn to the
* dark level and the input common mode to the reset's, 0.60 V: in the amplify phase the inputs touch only
* capacitors and off switches, so .op has no point without it, and their leakage alone would move a passive
* divider by volts. A 1 F filter keeps the servo out of the noise band. The reset sets its own point, so the
* servo is off there.
bservop servop_drive 0 v = (1 - {reset} - {feedback})*(0.6 + 5e4*(-0.5 - v(outp) + v(outn)) + 1e5*(1.2 - v(inp) - v(inn))/2)
bservon servon_drive 0 v = (1 - {reset} - {feedback})*(0.6 - 5e4*(-0.5 - v(outp) + v(outn)) + 1e5*(1.2 - v(inp) - v(inn))/2)
rfilterp servop_drive servop 1 noisy=0
rfiltern servon_drive servon 1 noisy=0
cfilterp servop 0 1
cfiltern servon 0 1
rservop servop inp 1e12 noisy=0
rservon servon inn 1e12 noisy=0

* The summing nodes behind the storage caps touch only capacitors and off switches outside reset; vicm through
* noiseless 1 GOhm is their DC point. 1 TOhm beside the off reset gates kept the operating point from converging.
rsump xcds.sump vicm 1e9 noisy=0
rsumn xcds.sumn vicm 1e9 noisy=0

* Hold the inputs' common mode at the reset's in the run with orst low and the feedback gates on, through
* noiseless 1 GOhm from a filtered bench servo. Unity feedback has a second stable state with the inputs and
* outputs at vss, which the start-up pulls, off with orst, would otherwise leave to the operating point.
bholdp hold_drive 0 v = {feedback}*(0.6 + 1e4*(1.2 - v(inp) - v(inn))/2)
rholdfilter hold_drive hold 1 noisy=0
choldfilter hold 0 1
rholdp hold inp {1e9/(feedback + 1e-6)} noisy=0
rholdn hold inn {1e9/(feedback + 1e-6)} noisy=0

.control
set num_threads=1

* Sample on CR, reset and signal samples alike. The top plate sits at vicm through its reset gate.
alterparam sampling = 1
alterparam reset = 1
reset
noise v(xcds.bottomr, xcds.sumn) vcol dec 20 1k 10g
setplot noise2
let sample_rms = onoise_total
set sample_value = $&sample_rms
destroy all

* Reset noise that orst leaves on the capacitors, an estimate from .noise of the instant after the summing-node
* gates have opened, when the feedback gates still hold the OTA in unity feedback and the dark-level gates hold
* the right plates. The summing nodes' own sample cancels in the transfer, because the OTA returns each input to
* its stored level and each summing node with it. Two terms remain: the OTA's noise in unity feedback with the
* feedback gates' kT/C, stored at its inputs, and the dark-level gates' noise on the right plates. The inputs
* reach the column through (CS + Cf + Cp + Ctotal Cgate/Cstorage)/CS, 1.6 with the 0.14 pF of gate and wiring
* that the model's block run reads on each input, and the right plates through Cf/CS, 0.25.
alterparam sampling = 0
alterparam reset = 0
alterparam feedback = 1
reset
op
let reset_miss_mv = max(abs(v(inp) - 0.6), abs(v(inn) - 0.6)) * 1e3
if reset_miss_mv > 50
  echo Error: the OTA inputs sit $&reset_miss_mv mV from the reset common mode in unity feedback
end
noise v(inp, inn) vcol dec 20 1k 10g
setplot noise2
let stored_rms = onoise_total * 1.6
set stored_value = $&stored_rms
destroy all
noise v(xcds.rightp, xcds.rightn) vcol dec 20 1k 10g
setplot noise2
let plate_rms = onoise_total * 0.25
set plate_value = $&plate_rms
destroy all

* amplify, output referred to the column line through the gain of 4
alterparam sampling = 0
alterparam reset = 0
alterparam feedback = 0
alterparam amplify = 1
reset
op
let summing_miss_mv = max(abs(v(inp) - 0.6), abs(v(inn) - 0.6)) * 1e3
if summing_miss_mv > 5
  echo Error: the OTA inputs miss the reset common mode by $&summing_miss_mv mV
end
noise v(outp, outn) vcol dec 20 1k 10g
setplot noise2
let amplify_rms = onoise_total / 4
let sample_uv = $sample_value * 1e6
let reset_uv = sqrt($stored_value^2 + $plate_value^2) * 1e6
let amplify_uv = amplify_rms * 1e6
let col_rms_uv = sqrt(2 * sample_uv^2 + reset_uv^2 + amplify_uv^2)
let stored_uv = $stored_value * 1e6
let plate_uv = $plate_value * 1e6
print sample_uv stored_uv plate_uv reset_uv amplify_uv col_rms_uv
.endc
.end
