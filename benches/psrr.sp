* Supply rejection over whole sampling cycles
.include ../spice/pixel3t.sp
.include ../spice/colsink.sp
.include ../spice/lvlshift.sp
.include ../spice/cds.sp
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp
.include ../spice/column.sp

.param code=0

* Curve runs move both ripple bands by ripple_shift (Hz), set with --at; the sign-off runs leave it at zero.
.param ripple_shift=0

* supplies, the ripple on vdda through the supply's own resistance
* The ripple's sine and cosine parts at each frequency are set per run by four DC sources. It rises over the
* first 0.1 us through vrise, a source that is zero at the operating point, so every run starts from the same
* operating point even where ngspice finds it by a transient ramp of the sources.
vsupply supply_dc 0 {vdd}
vrise rise 0 pwl(0 0 100n 1)
bripple supply_source supply_dc v = v(rise)*(v(sine1)*sin((6.283185307e6 + 6.283185307*{ripple_shift})*time)
+ + v(cosine1)*cos((6.283185307e6 + 6.283185307*{ripple_shift})*time)
+ + v(sine2)*sin((7.330382858e6 + 6.283185307*{ripple_shift})*time)
+ + v(cosine2)*cos((7.330382858e6 + 6.283185307*{ripple_shift})*time))
rsupply supply_source vdda 1
vsine1 sine1 0 0
vcosine1 cosine1 0 0
vsine2 sine2 0 0
vcosine2 cosine2 0 0
vpix vddpix_source 0 {vddpix}
rpix vddpix_source vddpix 10
.include bias_line.sp
iline ibias_reference 0 dc 5u
xline ibias ibias_reference vdda bias_line

* Allow 2 fF of stray capacitance from vdda onto the sink's reference line and onto ibias. Remove the allowance
* once the bias and the strip are drawn and this bench simulates them extracted.
cstray_reference vdda xdut.iref_sink 2f
cstray_ibias vdda ibias 2f

* references, with ripple of their own for the references' figure
* vrefp - vrefn carries band 1 differentially and vicm carries band 2, each set per run by two DC sources and
* zero in the runs on vdda.
bvicm vicm_source 0 v = 0.70 + v(rise)*(v(sine4)*sin((7.330382858e6 + 6.283185307*{ripple_shift})*time)
+ + v(cosine4)*cos((7.330382858e6 + 6.283185307*{ripple_shift})*time))
ricm vicm_source vicm 100
bvrefp vrefp_source 0 v = 0.85 + 0.5*v(rise)*(v(sine3)*sin((6.283185307e6 + 6.283185307*{ripple_shift})*time)
+ + v(cosine3)*cos((6.283185307e6 + 6.283185307*{ripple_shift})*time))
rrefp vrefp_source vrefp 100
bvrefn vrefn_source 0 v = 0.35 - 0.5*v(rise)*(v(sine3)*sin((6.283185307e6 + 6.283185307*{ripple_shift})*time)
+ + v(cosine3)*cos((6.283185307e6 + 6.283185307*{ripple_shift})*time))
rrefn vrefn_source vrefn 100
vsine3 sine3 0 0
vcosine3 cosine3 0 0
vsine4 sine4 0 0
vcosine4 cosine4 0 0

* phases of one line through their drivers' resistance
vsr sr_source 0 pwl(0 0 1.2u 0 1.202u {vdd} 2.0u {vdd} 2.002u 0)
rsr sr_source sr 1k
vss ss_source 0 pwl(0 0 4.2u 0 4.202u {vdd} 5.0u {vdd} 5.002u 0)
rss ss_source ss 1k
vorst orst_source 0 pwl(0 {vdd} 5.12u {vdd} 5.122u 0)
rorst orst_source orst 1k
vamp amp_source 0 pwl(0 0 5.16u 0 5.162u {vdd})
ramp amp_source amp 1k

* row logic: pixel reset at vddpix level, row select on
vreset reset_source 0 pwl(0 0 2n {vddpix} 1.0u {vddpix} 1.002u 0)
rreset reset_source pixel_rst 1k
vselect select_source 0 {vddpix}
rselect select_source row 1k

* photodiode without photocurrent: every run takes a dark line
ipd pd 0 pwl(0 0 2.2u 0 2.21u 0 4.2u 0 4.21u 0)

* Start the photodiode where a full-scale line leaves it, and the sampling capacitors' bottom plates, which
* float until sr closes, at a fixed level. The pixel reset rises just after the operating point, because a soft
* reset held at DC leaves the photodiode at a level that differs between runs.
.ic v(pd)={vddpix-1.1} v(xdut.xcds.bottomr)=1.2 v(xdut.xcds.bottoms)=1.2

* Start the column sink's hold latch cleared, as the last line's amp leaves it. Both its states are stable while
* sr and amp are low, and a .nodeset left it between them.
.ic v(xdut.xsink.flag)=0

* trim code
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {vdd*floor(code/4)}
rtrim2 trim2_source trim2 1k

* pixel, macro and next-stage load
xpixel vddpix pixel_rst row col pd 0 pixel3t
xdut col outp outn sr ss amp orst trim0 trim1 trim2 vicm vrefp vrefn ibias vdda vddpix 0 column
cloadp outp 0 1p
cloadn outn 0 1p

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

  * Ripple the references at code 0 alone, to save the bench's time. These figures have no row.
  if $code eq 0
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
    let window = (time ge 6.2u) & (time le 7.76u)
    let in_phase1 = ({$plot1}.error - {$plot3}.error)/2
    let quadrature1 = ({$plot2}.error - {$plot4}.error)/2
    let in_phase2 = ({$plot1}.error + {$plot3}.error)/2
    let quadrature2 = ({$plot2}.error + {$plot4}.error)/2
    let reference_error_uv = 1e6*vecmax(sqrt(in_phase1^2 + quadrature1^2)*window)/$gain
    let vicm_error_uv = 1e6*vecmax(sqrt(in_phase2^2 + quadrature2^2)*window)/$gain
    let reference_db = 20*log10(1e6*$ripple/reference_error_uv)
    let vicm_db = 20*log10(1e6*$ripple/vicm_error_uv)
    set reference_db = $&reference_db
    set reference_error_uv = $&reference_error_uv
    set vicm_db = $&vicm_db
    set vicm_error_uv = $&vicm_error_uv
  end
  destroy all
end
echo min_db = $min_db
echo offnull_min_db = $offnull_min_db
echo reference_db = $reference_db
echo reference_error_uv = $reference_error_uv
echo vicm_db = $vicm_db
echo vicm_error_uv = $vicm_error_uv
.endc
.end
