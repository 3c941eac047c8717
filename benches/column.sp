* Whole column over four lines from the sequencer
.include ../spice/pixel3t.sp
.include ../spice/colsink.sp
.include ../spice/lvlshift.sp
.include ../spice/cds.sp
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp
.include ../spice/column.sp

.param vddpix=3.3
.param code=4

* Ramp the analog supply, bias and references up over 1 us with vddpix already up. A pixel supply that ramps
* under a floating photodiode leaves ngspice on femtosecond steps at the fast corner.
vdda vdda_source 0 pwl(0 0 1u {vdd})
rdda vdda_source vdda 1
vpix vddpix_source 0 {vddpix}
rpix vddpix_source vddpix 10
.include bias_line.sp
iline ibias_reference 0 pwl(0 0 1u 5u)
* Measure the bias line apart, so that the power figure holds only what enters the ibias pin
vline_supply vdda line_supply 0
xline line_out ibias_reference line_supply bias_line
vline_out line_out ibias 0

* references
vicm vicm_source 0 pwl(0 0 1u 0.70)
ricm vicm_source vicm 100
vrefp vrefp_source 0 pwl(0 0 1u 0.85)
rrefp vrefp_source vrefp 100
vrefn vrefn_source 0 pwl(0 0 1u 0.35)
rrefn vrefn_source vrefn 100

* Supply the row logic and the phase buffers apart, so the macro's power is its own
vlogic vlogic 0 pwl(0 0 1u {vdd})
vrow vrow 0 {vddpix}

* clock, reset and line starts at 2, 10, 18 and 26 us
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 19n 40n)
rclock clock_source clock 200
vreset reset_source 0 pwl(0 0 1.21u 0 1.211u {vdd})
rreset reset_source reset 200
vline line_source 0 pwl(0 0 1.98u 0 1.981u {vdd} 2.02u {vdd} 2.021u 0
+ 9.98u 0 9.981u {vdd} 10.02u {vdd} 10.021u 0
+ 17.98u 0 17.981u {vdd} 18.02u {vdd} 18.021u 0
+ 25.98u 0 25.981u {vdd} 26.02u {vdd} 26.021u 0)
rline line_source line 200

* sequencer through d_cosim, with explicit bridge delays
ainputs [clock reset line] [clock_digital reset_digital line_digital] tologic
.model tologic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
asequencer [clock_digital reset_digital line_digital] [pixel_reset_digital sr_digital ss_digital orst_digital amp_digital valid_digital] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
aoutputs [pixel_reset_digital sr_digital ss_digital orst_digital amp_digital valid_digital] [pixel_reset_logic sr_logic ss_logic orst_logic amp_logic valid_logic] toanalog
.model toanalog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n

* phases to the macro's pins through kit buffers
xbuffer_sr sr sr_logic vlogic 0 sg13g2_buf_1
xbuffer_ss ss ss_logic vlogic 0 sg13g2_buf_1
xbuffer_orst orst orst_logic vlogic 0 sg13g2_buf_1
xbuffer_amp amp amp_logic vlogic 0 sg13g2_buf_1
xbuffer_valid out_valid valid_logic vlogic 0 sg13g2_buf_1
xbuffer_reset pixel_reset pixel_reset_logic vlogic 0 sg13g2_buf_1
cvalid out_valid 0 5f

* row logic: pixel reset at vddpix level, row select on
xrow_shift pixel_reset pixel_rst pixel_rstb vlogic vrow 0 lvlshift
vselect select_source 0 {vddpix}
rselect select_source row 1k

* Load the photodiode with 150 fF more, so that its dark current drifts a line by under 15 mV even at 85 C. The kit
* diode leaks about 1 nA at fast whatever its area, 75 mV over the 3 us between the samples on the pixel's own 36 fF,
* which took a fixed photocurrent past full scale. The capacitor is ideal, so every corner converts nearly alike.
cstore pd 0 150f

* Draw photocurrent out of the photodiode from 2.2 us to 4.2 us into each line: lines 1 and 3 near 100 mV, line 2
* twice full scale, line 4 just under full scale
.param current_small=11n current_over=56n current_full=25n
ipd pd 0 pwl(0 0
+ 4.2u 0 4.21u {current_small} 6.2u {current_small} 6.21u 0
+ 12.2u 0 12.21u {current_over} 14.2u {current_over} 14.21u 0
+ 20.2u 0 20.21u {current_small} 22.2u {current_small} 22.21u 0
+ 28.2u 0 28.21u {current_full} 30.2u {current_full} 30.21u 0)

* trim code from bench sources
vtrim0 trim0_source 0 {1.2*(code-2*floor(code/2))}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {1.2*(floor(code/2)-2*floor(code/4))}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {1.2*floor(code/4)}
rtrim2 trim2_source trim2 1k

* pixel, macro and next-stage load
xpixel vddpix pixel_rst row col pd 0 pixel3t
* column line of the pixel array, which the benches model as 1 pF
ccolumn col 0 1p
xdut col outp outn sr ss amp orst trim0 trim1 trim2 vicm vrefp vrefn ibias vdda vddpix 0 column
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(col) v(xdut.xsink.hold) v(vdda) v(vddpix) v(ibias) i(vdda) i(vpix) i(vline_supply) i(vline_out)
tran 2n 34u

* Sample column and output levels in each line (line k starts at 2 + 8k us)
let vod = v(outp) - v(outn)
meas tran reset1 find v(col) at=3.99u
meas tran signal1 find v(col) at=6.99u
meas tran out1 find vod at=9.7u
meas tran reset2 find v(col) at=11.99u
meas tran signal2 find v(col) at=14.99u
meas tran reset3 find v(col) at=19.99u
meas tran signal3 find v(col) at=22.99u
meas tran out3 find vod at=25.7u
meas tran reset4 find v(col) at=27.99u
meas tran signal4 find v(col) at=30.99u
meas tran out4 find vod at=33.7u
meas tran col_min_v min v(col) from=3u to=34u

* Take the held gate's movement between the two samples of line 4, the largest regular line. This figure has no row.
meas tran hold_reset4 find v(xdut.xsink.hold) at=27.99u
meas tran hold_signal4 find v(xdut.xsink.hold) at=30.99u
let hold_move_mv = (hold_reset4 - hold_signal4) * 1e3

* Take each line's swing at the column
let swing1_mv = (reset1 - signal1) * 1e3
let swing2_mv = (reset2 - signal2) * 1e3
let swing3_mv = (reset3 - signal3) * 1e3
let swing4_mv = (reset4 - signal4) * 1e3
print swing1_mv
print swing2_mv
print swing3_mv
print swing4_mv
print out1
print out3
print out4

* Take the gain between the full-scale and the small line
let gain = (out4 - out3) / (swing4_mv - swing3_mv) * 1e3
let first_error_mv = abs(out1 - out3) * 1e3

* Average the power of the fourth line from both supplies and the bias input
let power_total = -(i(vdda) + i(vline_supply)) * v(vdda) - i(vpix) * v(vddpix) + i(vline_out) * v(ibias)
meas tran power_avg avg power_total from=26u to=34u
let power_uw = power_avg * 1e6
print power_uw
print col_min_v
print hold_move_mv

* Print the gain only with every regular line inside full scale, because past it the gain reads compression.
* Print first_error_mv only after a line well past full scale, because line 3 must recover from it.
* Print each figure on its own line, so that a failed measure withholds only the figures that it feeds.
if (swing1_mv > 250) | (swing3_mv > 250) | (swing4_mv > 250)
  echo Error: a regular line leaves the 250 mV full scale and the gain is not printed
else
  print gain
end
if swing2_mv < 450
  echo Error: line 2 swings under 450 mV and first_error_mv is not printed
else
  print first_error_mv
end
.endc
.end
