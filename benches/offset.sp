* Output offset of a dark line
.include ../spice/colsink.sp
.include ../spice/lvlshift.sp
.include ../spice/cds.sp
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp
.include ../spice/column.sp

* column: a dark pixel, reset and signal levels equal
vcol col_source 0 1.0
rcol col_source col 20k

.include cycle_sources.sp

.control
set num_threads=1
save v(outp) v(outn)

* code 0, weakest boost
alterparam code = 0
reset
tran 2n 4.8u
let vod = v(outp) - v(outn)
meas tran dark0 find vod at=4.78u
let out_code0_mv = (dark0 + 0.5) * 1e3
print out_code0_mv
destroy all

* Code 7, strongest boost, the figure judged. It is the dark output's departure from -0.5 V after the reset has
* stored the OTA's offset at this code, so over mismatch samples its sigma is what the storage leaves: the
* mismatch of the feedback gates' charge injection onto the OTA inputs and of the storage caps.
alterparam code = 7
reset
tran 2n 4.8u
let vod = v(outp) - v(outn)
meas tran dark7 find vod at=4.78u
let out_mv = (dark7 + 0.5) * 1e3
print out_mv
.endc
.end
