* Noise referred to the column line, a .noise estimate
.include ../spice/colsink.sp
.include ../spice/cds.sp
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp

.param vddpix=3.3
.param sampling=1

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
xsink col iref_sink 0 colsink

* sampling (sr and orst on) or amplify (sa on) through the drivers' resistance
vsr sr_source 0 {sampling*vddpix}
rsr sr_source sr 1k
vsrb srb_source 0 {(1-sampling)*vddpix}
rsrb srb_source srb 1k
vss ss_source 0 0
rss ss_source ss 1k
vssb ssb_source 0 {vddpix}
rssb ssb_source ssb 1k
vsa sa_source 0 {(1-sampling)*vddpix}
rsa sa_source sa 1k
vsab sab_source 0 {sampling*vddpix}
rsab sab_source sab 1k
vorst orst_source 0 {sampling*1.2}
rorst orst_source orst 1k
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
* dark level and the input common mode to vicm: in the amplify phase the inputs touch only capacitors and off
* switches, so .op has no point without it, and their leakage alone would move a passive divider by volts.
* A 1 F filter keeps the servo out of the noise band.
bservop servop_drive 0 v = 0.7 + 5e4*(-0.5 - v(outp) + v(outn)) + 1e5*(1.4 - v(inp) - v(inn))/2
bservon servon_drive 0 v = 0.7 - 5e4*(-0.5 - v(outp) + v(outn)) + 1e5*(1.4 - v(inp) - v(inn))/2
rfilterp servop_drive servop 1 noisy=0
rfiltern servon_drive servon 1 noisy=0
cfilterp servop 0 1
cfiltern servon 0 1
rservop servop inp 1e12 noisy=0
rservon servon inn 1e12 noisy=0

.control
set num_threads=1

* sample on CR, reset and signal samples alike
alterparam sampling = 1
reset
noise v(xcds.bottomr, inn) vcol dec 20 1k 10g
setplot noise2
let sample_rms = onoise_total
set sample_value = $&sample_rms
destroy all

* amplify, output referred to the column line through the gain of 4
alterparam sampling = 0
reset
op
let summing_miss_mv = max(abs(v(inp) - 0.7), abs(v(inn) - 0.7)) * 1e3
if summing_miss_mv > 5
  echo Error: the summing nodes miss vicm by $&summing_miss_mv mV
end
noise v(outp, outn) vcol dec 20 1k 10g
setplot noise2
let amplify_rms = onoise_total / 4
let sample_uv = $sample_value * 1e6
let amplify_uv = amplify_rms * 1e6
let col_rms_uv = sqrt(2 * sample_uv^2 + amplify_uv^2)
print sample_uv amplify_uv col_rms_uv
.endc
.end
