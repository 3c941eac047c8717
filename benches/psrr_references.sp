* Reference ripple over whole sampling cycles
.include ../spice/pixel3t.sp
.include ../spice/colsink.sp
.include ../spice/lvlshift.sp
.include ../spice/cds.sp
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp
.include ../spice/column.sp
.include psrr_circuit.sp

* Ripple vrefp - vrefn differentially at 1 MHz and vicm at 1.167 MHz at code 0, against a dark line without
* ripple. These figures have no row, so the bench runs outside CI.
.control
set num_threads=1
save v(outp) v(outn)
set ripple = 10m
set gain = 4.00

* take a dark line without ripple as the reference
tran 10n 7.8u 0 20n
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
set refplot = $curplot

* Ripple both references at four phases, as the psrr bench ripples vdda
foreach run 1 2 3 4
  reset
  let phase1 = 90*($run - 1)
  let phase2 = 90*(1 - $run + 2*floor($run/2))
  let sine_part = $ripple*cos(phase1*pi/180)
  let cosine_part = $ripple*sin(phase1*pi/180)
  alter vsine3 dc = $&sine_part
  alter vcosine3 dc = $&cosine_part
  let sine_part = $ripple*cos(phase2*pi/180)
  let cosine_part = $ripple*sin(phase2*pi/180)
  alter vsine4 dc = $&sine_part
  alter vcosine4 dc = $&cosine_part
  tran 10n 7.8u 0 20n
  linearize v(outp) v(outn)
  let vod = v(outp) - v(outn)
  let error = vod - {$refplot}.vod
  set plot$run = $curplot
end
alter vsine3 dc = 0
alter vcosine3 dc = 0
alter vsine4 dc = 0
alter vcosine4 dc = 0

* combine the runs and refer the worst error in the valid window to the input
let window = (time ge 6.2u) & (time le 7.76u)
let in_phase1 = ({$plot1}.error - {$plot3}.error)/2
let quadrature1 = ({$plot2}.error - {$plot4}.error)/2
let in_phase2 = ({$plot1}.error + {$plot3}.error)/2
let quadrature2 = ({$plot2}.error + {$plot4}.error)/2
let reference_error_uv = 1e6*vecmax(sqrt(in_phase1^2 + quadrature1^2)*window)/$gain
let vicm_error_uv = 1e6*vecmax(sqrt(in_phase2^2 + quadrature2^2)*window)/$gain
let reference_db = 20*log10(1e6*$ripple/reference_error_uv)
let vicm_db = 20*log10(1e6*$ripple/vicm_error_uv)
echo reference_db = $&reference_db
echo reference_error_uv = $&reference_error_uv
echo vicm_db = $&vicm_db
echo vicm_error_uv = $&vicm_error_uv
.endc
.end
