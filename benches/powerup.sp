* Power-up state of the column sink's hold
.include ../spice/colsink.sp
.include ../spice/bias.sp

* Ramp vdda from zero over ramp_time with the phases low, as the sequencer's reset holds sr and amp, and feed ibias
* from the plain PMOS bias line, whose reference current rises with vdda. The hold latch must come up clear, so
* that hold tracks the sink's reference at the end of the ramp.
.param ramp_time=1m
bsupply vdda 0 v = {vdd}*min(time/{ramp_time}, 1)
.include bias_line.sp
bline ibias_reference 0 i = 5u*v(vdda)/{vdd}
xline ibias ibias_reference vdda bias_line

* phases held low by the sequencer's reset, through their drivers' resistance
vsr sr_source 0 0
rsr sr_source sr 1k
vamp amp_source 0 0
ramp amp_source amp 1k

* column line held at a typical reset level by the pixel's follower
vcol col_source 0 {vddpix/3}
rcol col_source col 10k
ccolumn col 0 1p

xbias ibias vbnc vbpc iref_sink vdda 0 bias
xsink col iref_sink sr amp vdda 0 colsink

.control
set num_threads=1
save v(xsink.hold) v(iref_sink) v(vdda)
set holding = 0

* Ramp over 50 us, 1 ms and 10 ms, each from a parsed circuit, and read hold 20 us after each ramp ends
foreach ramp 50u 1m 10m
  alterparam ramp_time = $ramp
  reset
  let stop = $ramp + 20u
  let step = $ramp/2000
  tran $&step $&stop 0 $&step
  let offset_mv = 1e3*abs(v(xsink.hold) - v(iref_sink))
  let end_mv = offset_mv[length(offset_mv) - 1]
  echo hold_offset_{$ramp}_mv = $&end_mv
  if end_mv > 50
    let holding = $holding + 1
    set holding = $&holding
  end
  destroy all
end
echo ramps_holding = $holding
.endc
.end
