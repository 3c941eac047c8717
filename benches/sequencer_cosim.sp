* Phase sequencer in d_cosim
.param period=40n

* Supplies
Vvdda vdda 0 {vdd}

* Clock, first rising edge at 80 ns
Vclock clocksource 0 pulse(0 {vdd} 80n 1n 1n {period/2-1n} {period})
Rclock clocksource clock 200

* Release reset between clock edges
Vreset resetsource 0 pwl(0 0 50n 0 51n {vdd})
Rreset resetsource reset 200

* Start lines at 120 ns, 200 clocks later, then 25 clocks late
Vline linesource 0 pwl(0 0 90n 0 91n {vdd} 130n {vdd} 131n 0
+ 8.09u 0 8.091u {vdd} 8.13u {vdd} 8.131u 0
+ 17.09u 0 17.091u {vdd} 17.13u {vdd} 17.131u 0)
Rline linesource line 200

* Convert to logic
Ainputs [clock reset line] [clockdigital resetdigital linedigital] tologic
.model tologic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

* Run the compiled RTL
Asequencer [clockdigital resetdigital linedigital] [pixel_resetdigital srdigital ssdigital orstdigital ampdigital validdigital] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* Convert back with 1 ns edges
Aoutputs [pixel_resetdigital srdigital ssdigital orstdigital ampdigital validdigital] [pixel_resetlogic srlogic sslogic orstlogic amplogic validlogic] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n

* Buffer each phase with a kit cell
Xpixel_reset pixel_reset pixel_resetlogic vdda 0 sg13g2_buf_1
Xsr sr srlogic vdda 0 sg13g2_buf_1
Xss ss sslogic vdda 0 sg13g2_buf_1
Xorst orst orstlogic vdda 0 sg13g2_buf_1
Xamp amp amplogic vdda 0 sg13g2_buf_1
Xvalid out_valid validlogic vdda 0 sg13g2_buf_1

* Load with level shifter and gate inputs
Cpixel_reset pixel_reset 0 5f
Csr sr 0 5f
Css ss 0 5f
Corst orst 0 10f
Camp amp 0 5f
Cvalid out_valid 0 5f

.control
set num_threads=1
save vdda clock line sr ss orst amp out_valid pixel_reset
tran 1n 25.5u

* Find the sampling clock edge of the first line
let half = 0.5*v(vdda)[0]
meas tran line_start when v(clock)=half rise=2

* Measure the first line
meas tran sr_rise when v(sr)=half rise=1
meas tran sr_fall when v(sr)=half fall=1
meas tran ss_rise when v(ss)=half rise=1
meas tran ss_fall when v(ss)=half fall=1
meas tran orst_fall when v(orst)=half fall=1
meas tran orst_rise when v(orst)=half rise=2
meas tran amp_rise when v(amp)=half rise=1
meas tran amp_fall when v(amp)=half fall=1
meas tran valid_rise when v(out_valid)=half rise=1
meas tran valid_fall when v(out_valid)=half fall=1
meas tran pixel_reset_rise when v(pixel_reset)=half rise=1
meas tran pixel_reset_fall when v(pixel_reset)=half fall=1

* Measure the back-to-back and the late line
meas tran line2_pixel_reset_rise when v(pixel_reset)=half rise=2
meas tran line2_orst_fall when v(orst)=half fall=2
meas tran line3_pixel_reset_rise when v(pixel_reset)=half rise=3
meas tran line3_orst_fall when v(orst)=half fall=3
meas tran line3_amp_fall when v(amp)=half fall=3

* Print edges from line start in us
let sr_rise_us = (sr_rise - line_start)/1u
let sr_fall_us = (sr_fall - line_start)/1u
let ss_rise_us = (ss_rise - line_start)/1u
let ss_fall_us = (ss_fall - line_start)/1u
let orst_fall_us = (orst_fall - line_start)/1u
let orst_rise_us = (orst_rise - line_start)/1u
let amp_rise_us = (amp_rise - line_start)/1u
let amp_fall_us = (amp_fall - line_start)/1u
let out_valid_rise_us = (valid_rise - line_start)/1u
let out_valid_fall_us = (valid_fall - line_start)/1u
let pixel_reset_rise_us = (pixel_reset_rise - line_start)/1u
let pixel_reset_fall_us = (pixel_reset_fall - line_start)/1u
let line2_start_us = (line2_pixel_reset_rise - line_start)/1u
let line2_orst_fall_us = (line2_orst_fall - line_start)/1u
let line3_start_us = (line3_pixel_reset_rise - line_start)/1u
let line3_orst_fall_us = (line3_orst_fall - line_start)/1u
let line3_amp_fall_us = (line3_amp_fall - line_start)/1u
print pixel_reset_rise_us pixel_reset_fall_us sr_rise_us sr_fall_us ss_rise_us ss_fall_us
print orst_fall_us orst_rise_us amp_rise_us amp_fall_us out_valid_rise_us out_valid_fall_us
print line2_start_us line2_orst_fall_us line3_start_us line3_orst_fall_us line3_amp_fall_us

* Take the buffer delay from the clock edge
let clock_to_phase_ns = (pixel_reset_rise - line_start)/1n
print clock_to_phase_ns
.endc
.end
