* Supply rejection over whole sampling cycles
.include ../spice/pixel3t.sp
.include ../spice/colsink.sp
.include ../spice/lvlshift.sp
.include ../spice/cds.sp
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp
.include ../spice/column.sp
.include psrr_circuit.sp

.control
set num_threads=1
save v(outp) v(outn)
set ripple = 10m
* Refer errors to the input with the trimmed gain; the trim holds it within 0.75%, under 0.07 dB here.
set gain = 4.00
set min_db = 1000
set offnull_min_db = 1000

* Run the two ends of the trim range. The ripple path through the OTA changes monotonically with the boost
* strength, and the path through the column sink does not depend on the code.
foreach code 0 7
  alterparam code = $code
  reset

  * take a dark line without ripple as the reference
  tran 10n 7.8u 0 20n
  linearize v(outp) v(outn)
  let vod = v(outp) - v(outn)
  set refplot = $curplot

  * Put ripple at 1 MHz (band 1) and 1.167 MHz (band 2) on vdda together, band 1 at phases 0, 90, 180 and 270
  * against the sampling edges and band 2 at 0, 90, 0 and 90. Sums and differences of the four errors then
  * give each band's in-phase and quadrature parts, whose magnitude is the error at the band's worst phase.
  foreach run 1 2 3 4
    * Start each run from the parsed circuit, so that every run reaches its operating point by the same route.
    * Without it, at slow, -20 C and vddpix 3.6 V, the runs started from states that differed by hundreds of uV.
    reset
    let phase1 = 90*($run - 1)
    let phase2 = 90*(1 - $run + 2*floor($run/2))
    let sine_part = $ripple*cos(phase1*pi/180)
    let cosine_part = $ripple*sin(phase1*pi/180)
    alter vsine1 dc = $&sine_part
    alter vcosine1 dc = $&cosine_part
    let sine_part = $ripple*cos(phase2*pi/180)
    let cosine_part = $ripple*sin(phase2*pi/180)
    alter vsine2 dc = $&sine_part
    alter vcosine2 dc = $&cosine_part
    tran 10n 7.8u 0 20n
    linearize v(outp) v(outn)
    let vod = v(outp) - v(outn)
    let error = vod - {$refplot}.vod
    set plot$run = $curplot
  end
  alter vsine1 dc = 0
  alter vcosine1 dc = 0
  alter vsine2 dc = 0
  alter vcosine2 dc = 0

  * combine the runs and refer the worst error in the valid window to the input
  let window = (time ge 6.2u) & (time le 7.76u)
  let in_phase1 = ({$plot1}.error - {$plot3}.error)/2
  let quadrature1 = ({$plot2}.error - {$plot4}.error)/2
  let in_phase2 = ({$plot1}.error + {$plot3}.error)/2
  let quadrature2 = ({$plot2}.error + {$plot4}.error)/2
  let error1_uv = 1e6*vecmax(sqrt(in_phase1^2 + quadrature1^2)*window)/$gain
  let error2_uv = 1e6*vecmax(sqrt(in_phase2^2 + quadrature2^2)*window)/$gain
  let rejection1 = 20*log10(1e6*$ripple/error1_uv)
  let rejection2 = 20*log10(1e6*$ripple/error2_uv)
  echo psrr_code{$code}_db = $&rejection1
  echo psrr_code{$code}_error_uv = $&error1_uv
  echo offnull_code{$code}_db = $&rejection2
  echo offnull_code{$code}_error_uv = $&error2_uv
  if rejection1 < $min_db
    set min_db = $&rejection1
  end
  if rejection2 < $offnull_min_db
    set offnull_min_db = $&rejection2
  end

  destroy all
end
echo min_db = $min_db
echo offnull_min_db = $offnull_min_db
.endc
.end
