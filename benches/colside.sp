Column side bench: pixel, column sink and level shifter over one line
.include ../spice/pixel3t.sp
.include ../spice/colsink.sp
.include ../spice/lvlshift.sp

* supplies
Vpix vpix 0 {vddpix}
Vdda vdda 0 {vdd}
Vhalf half 0 {vdd/2}
Vhalfpix halfpix 0 {vddpix/2}

* pixel: reset 0 to 1 us, row selected, photocurrent 2.2 to 4.2 us
Vrst rstdrive 0 PULSE({vddpix} 0 1u 2n 2n 7u 8u)
Rrst rstdrive rst 1k
Vrow rowdrive 0 {vddpix}
Rrow rowdrive row 1k
Iph pd 0 PULSE(0 4.93n 2.2u 2n 2n 2u 8u)
Xpixel vpix rst row col pd 0 pixel3t

* column sink fed as the bias block feeds it
Iref vdda iref 1u
Xsink col iref 0 vdda vdda 0 colsink
* column line of the pixel array, which the benches model as 1 pF
ccolumn col 0 1p

* two more sinks held at 0.25 V and 1.0 V
Iref25 vdda iref25 1u
Vcol25 col25 0 0.25
Xsink25 col25 iref25 0 vdda vdda 0 colsink
Iref100 vdda iref100 1u
Vcol100 col100 0 1.0
Xsink100 col100 iref100 0 vdda vdda 0 colsink

* two more sinks under a 100 mV column ramp from 2 us to 5 us, one tracking and one held from 0.5 us, its latch
* cleared by amp until 0.3 us
Vramp colramp 0 pwl(0 1.0 2u 1.0 5u 0.9)
Vsrheld srheld 0 pwl(0 0 0.5u 0 0.502u {vdd} 1.3u {vdd} 1.302u 0)
Irefheld vdda irefheld 1u
Vcolheld colheld colramp 0
Vampheld ampheld 0 pwl(0 {vdd} 0.3u {vdd} 0.302u 0)
Xsinkheld colheld irefheld srheld ampheld vdda 0 colsink
Ireftrack vdda ireftrack 1u
Vcoltrack coltrack colramp 0
Xsinktrack coltrack ireftrack 0 vdda vdda 0 colsink

* level shifter with its own supplies, loaded by an hv sampling switch gate on each output
Vls_a ls_vdda 0 {vdd}
Vls_pix ls_vddpix 0 {vddpix}
Vin indrive 0 PULSE(0 {vdd} 1.2u 2n 2n 0.8u 8u)
Rin indrive in 1k
Xls in out outb ls_vdda ls_vddpix 0 lvlshift
Xswitch 0 out 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xswitchb 0 outb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

.options method=gear reltol=1e-4
.save v(col) v(pd) v(iref) v(in) v(out) v(outb) v(half) v(halfpix) i(Vcol25) i(Vcol100) i(Vcolheld) i(Vcoltrack) i(Vls_a) i(Vls_pix)

.control
set num_threads=1
tran 1n 5.2u 0 0.5n

* read the column at the two sampling edges
meas tran col_reset_v find v(col) at=2.0u
meas tran col_signal_v find v(col) at=5.0u
meas tran pd_reset_v find v(pd) at=2.0u
meas tran sink_iref_v find v(iref) at=2.0u
meas tran isink25 find i(Vcol25) at=2.0u
meas tran isink100 find i(Vcol100) at=2.0u
let col_swing_mv = (col_reset_v - col_signal_v)*1000
let sink_ua_at_0v25 = -isink25*1e6
let sink_ua_at_1v0 = -isink100*1e6

* take the sink's output resistance over the hold and while tracking from the column ramp
meas tran iheld_start find i(Vcolheld) at=2.0u
meas tran iheld_end find i(Vcolheld) at=5.0u
meas tran itrack_start find i(Vcoltrack) at=2.0u
meas tran itrack_end find i(Vcoltrack) at=5.0u
let rout_held_mohm = 0.1/abs(iheld_start - iheld_end)/1e6
let rout_track_mohm = 0.1/abs(itrack_start - itrack_end)/1e6

* time the level shifter, 50% in to 50% out
let logic_half = v(half)[0]
let pix_half = v(halfpix)[0]
meas tran tr_out trig v(in) val=logic_half rise=1 targ v(out) val=pix_half rise=1
meas tran tf_out trig v(in) val=logic_half fall=1 targ v(out) val=pix_half fall=1
meas tran tf_outb trig v(in) val=logic_half rise=1 targ v(outb) val=pix_half fall=1
meas tran tr_outb trig v(in) val=logic_half fall=1 targ v(outb) val=pix_half rise=1
let ls_rise_ns = tr_out*1e9
let ls_fall_ns = tf_out*1e9
let ls_outb_rise_ns = tr_outb*1e9
let ls_outb_fall_ns = tf_outb*1e9

* take the static current in both states, well after each edge
meas tran ipix_high avg i(Vls_pix) from=1.6u to=1.95u
meas tran ipix_low avg i(Vls_pix) from=2.6u to=3.0u
meas tran ia_high avg i(Vls_a) from=1.6u to=1.95u
meas tran ia_low avg i(Vls_a) from=2.6u to=3.0u
let ls_static_na = max(abs(ipix_high), abs(ipix_low))*1e9
let ls_static_vdda_na = max(abs(ia_high), abs(ia_low))*1e9

echo "col_reset_v = $&col_reset_v"
echo "col_signal_v = $&col_signal_v"
echo "col_swing_mv = $&col_swing_mv"
echo "pd_reset_v = $&pd_reset_v"
echo "sink_iref_v = $&sink_iref_v"
echo "sink_ua_at_0v25 = $&sink_ua_at_0v25"
echo "sink_ua_at_1v0 = $&sink_ua_at_1v0"
echo "rout_held_mohm = $&rout_held_mohm"
echo "rout_track_mohm = $&rout_track_mohm"
echo "ls_rise_ns = $&ls_rise_ns"
echo "ls_fall_ns = $&ls_fall_ns"
echo "ls_outb_rise_ns = $&ls_outb_rise_ns"
echo "ls_outb_fall_ns = $&ls_outb_fall_ns"
echo "ls_static_na = $&ls_static_na"
echo "ls_static_vdda_na = $&ls_static_vdda_na"
.endc
.end
