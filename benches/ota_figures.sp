* OTA figures of merit
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp

* trim code that the search picks at typical
.param code=3
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* supply, one ammeter a block
Vvdda vdda 0 {vdd}
Vota vdda vdda_ota 0
Vcmfb vdda vdda_cmfb 0
Vbias vdda vdda_bias 0

* bias line, references and trim pins
.include ota_bench.sp

* amplifier with its CMFB and bias
Xbias ibias vbnc vbpc iref vdda_bias 0 bias
Xota inp inn outp outn trim0 trim1 trim2 ibias vbnc vbpc vcmfb vdda_ota 0 ota
Xcmfb outp outn vrefp vrefn vcmfb ibias vdda_cmfb 0 cmfb

* next stage, 1 pF a side, through ammeters that read its capacitance
Vloadp outp loadp 0
Vloadn outn loadn 0
XCLP loadp 0 cap_cmim w=25.8u l=25.8u
XCLN loadn 0 cap_cmim w=25.8u l=25.8u

* Hold the inputs' DC level with a servo through 1 TOhm onto 1 uF, which sets outp - outn to the target and the
* input common mode to 0.70 V, and drive the signal on top of it. The servo's time constant of 1e6 s keeps it
* out of the figures from 100 Hz up; 1 F made the transient fail with a timestep too small.
Vtarget target 0 0
Bservop servop 0 v = 0.7 + 500*(v(target) - v(outp) + v(outn)) + 1e4*(1.4 - v(inp) - v(inn))/2
Bservon servon 0 v = 0.7 - 500*(v(target) - v(outp) + v(outn)) + 1e4*(1.4 - v(inp) - v(inn))/2
Rservop servop holdp 1T
Rservon servon holdn 1T
Choldp holdp 0 1u
Choldn holdn 0 1u
Vdrivep inp holdp dc 0 ac 0.5 pwl(0 0 0.5u 0 0.501u 0.1 1.75u 0.1 1.751u -0.1)
Vdriven inn holdn dc 0 ac 0.5 180 pwl(0 0 0.5u 0 0.501u -0.1 1.75u -0.1 1.751u 0.1)

.nodeset v(inp)=0.7 v(inn)=0.7 v(outp)=0.6 v(outn)=0.6

.control
set num_threads=1

* Measure the quiescent power at a balanced output, with the bias input at its pin voltage
op
let vodmiss = abs(v(outp) - v(outn))
let vicmmiss = abs((v(inp) + v(inn))/2 - 0.7)
if (vodmiss > 5m) | (vicmmiss > 5m)
  echo Error: servo missed: outp - outn $&vodmiss, input common mode off by $&vicmmiss
end
let power_ota = v(vdda)*i(vota)
let power_cmfb = v(vdda)*i(vcmfb)
let power_bias = v(vdda)*i(vbias) + v(ibias)*i(vline_out)
let power_total = power_ota + power_cmfb + power_bias
let power_uw = power_total*1e6
let power_ota_uw = power_ota*1e6
let power_cmfb_uw = power_cmfb*1e6
let power_bias_uw = power_bias*1e6
print power_ota_uw power_cmfb_uw power_bias_uw power_uw
let power_mw = power_uw/1e3
set power_mw = $&power_mw

* Measure the open-loop differential gain and the load's capacitance
ac dec 20 100 1g
let adm = v(outp) - v(outn)
let admmag = mag(adm)
let dcgain_db = db(admmag[0])
meas ac ugf when admmag = 1 fall = 1
let ugf_mhz = ugf/1e6
let iloadmag = mag(i(vloadp))
let vloadmag = mag(v(outp))
meas ac iload find iloadmag at = 1k
meas ac vload find vloadmag at = 1k
let load_pf = iload/vload/(2*pi*1k)*1e12
print dcgain_db ugf_mhz load_pf
set ugf_mhz = $&ugf_mhz
set load_pf = $&load_pf

* Time each output between 0.45 V and 0.75 V, for a 0.2 V input step from outp - outn at -0.5 V and back
alter vtarget dc = -0.5
tran 0.5n 3u
meas tran outp_rise_start when v(outp) = 0.45 rise = 1 td = 0.5u
meas tran outp_rise_end when v(outp) = 0.75 rise = 1 td = 0.5u
meas tran outn_fall_start when v(outn) = 0.75 fall = 1 td = 0.5u
meas tran outn_fall_end when v(outn) = 0.45 fall = 1 td = 0.5u
meas tran outp_fall_start when v(outp) = 0.75 fall = 1 td = 1.75u
meas tran outp_fall_end when v(outp) = 0.45 fall = 1 td = 1.75u
meas tran outn_rise_start when v(outn) = 0.45 rise = 1 td = 1.75u
meas tran outn_rise_end when v(outn) = 0.75 rise = 1 td = 1.75u
let slew_outp_rise = 0.3/(outp_rise_end - outp_rise_start)/1e6
let slew_outn_fall = 0.3/(outn_fall_end - outn_fall_start)/1e6
let slew_outp_fall = 0.3/(outp_fall_end - outp_fall_start)/1e6
let slew_outn_rise = 0.3/(outn_rise_end - outn_rise_start)/1e6
print slew_outp_rise slew_outn_fall slew_outp_fall slew_outn_rise
let slews = vector(4)
let slews[0] = slew_outp_rise
let slews[1] = slew_outn_fall
let slews[2] = slew_outp_fall
let slews[3] = slew_outn_rise
let slew_v_per_us = vecmin(slews)
print slew_v_per_us

* Compute the figures of merit per output, in MHz pF/mW and (V/us) pF/mW
let fom_s = $ugf_mhz*$load_pf/$power_mw
let fom_l = slew_v_per_us*$load_pf/$power_mw
print fom_s fom_l
.endc
.end
