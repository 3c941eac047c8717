* OTA open-loop gain and CMFB common-mode loop
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp

* supply, bias line, references and trim code 7
Vvdda vdda 0 {vdd}
.param bit0=1 bit1=1 bit2=1
.include ota_bench.sp

* amplifier with its CMFB and bias
Xbias ibias vbnc vbpc iref vdda 0 bias
Xota inp inn op on trim0 trim1 trim2 ibias vbnc vbpc vcmfb vdda 0 ota
Xcmfb outp outn vrefp vrefn vcmfb ibias vdda 0 cmfb

* next stage, and the feedback capacitor in series with the sampling side, about 0.2 pF
XCLP outp 0 cap_cmim w=25.8u l=25.8u
XCLN outn 0 cap_cmim w=25.8u l=25.8u
XCFP outp 0 cap_cmim w=11.5u l=11.5u
XCFN outn 0 cap_cmim w=11.5u l=11.5u

* common-mode loop probe at both outputs, voltage and current injection
Vinjp outp op dc 0 ac 0
Vinjn outn on dc 0 ac 0
Iinjp 0 outp dc 0 ac 0
Iinjn 0 outn dc 0 ac 0

* DC servo through 1 TOhm, which sets outp - outn to the target and the input common mode to vicm (0.70 V)
Vtarget target 0 -0.5
Bservop servop 0 v = 0.7 + 500*(v(target) - v(outp) + v(outn)) + 1e4*(1.4 - v(inp) - v(inn))/2
Bservon servon 0 v = 0.7 - 500*(v(target) - v(outp) + v(outn)) + 1e4*(1.4 - v(inp) - v(inn))/2
Rservop servop inp 1T
Rservon servon inn 1T

* Start every operating point at the balanced state. Without it the servo's high gain can land the solver on a
* solution with the inputs far outside the supplies and the outputs at a rail.
.nodeset v(inp)=0.7 v(inn)=0.7 v(outp)=0.6 v(outn)=0.6

.control
set num_threads=1
set cmworst = 0
set pmworst = 1000

* codes 0 and 7, outputs at both amplify extremes
foreach code 0 7
  let bit = $code/7
  alterparam bit0 = $&bit
  alterparam bit1 = $&bit
  alterparam bit2 = $&bit
  reset
  foreach extreme -0.5 0.5
    alter vtarget dc = $extreme
    op
    let vid = v(inp) - v(inn)
    let vod = v(outp) - v(outn)
    let miss = abs(vod - $extreme)
    let vicmmiss = abs((v(inp) + v(inn))/2 - 0.7)
    if (miss > 5m) | (vicmmiss > 5m)
      echo Error: servo missed at code $code, target $extreme: outp - outn $&vod, input common mode off by $&vicmmiss
    end

    * output common mode against the references' midpoint
    let cmerr = ((v(outp) + v(outn))/2 - 0.60)*1e3
    echo cm_error_code{$code}_at{$extreme}_mv = $&cmerr
    if abs(cmerr) > $cmworst
      let cmabs = abs(cmerr)
      set cmworst = $&cmabs
    end
    if $extreme = -0.5
      set vidlow = $&vid
      set vodlow = $&vod
    else
      let gain = (vod - $vodlow)/(vid - $vidlow)
      let gaindb = 20*log10(gain)
      echo dcgain_code{$code}_db = $&gaindb
      set gainlast = $&gaindb
    end

    * inject a common-mode voltage
    alter vinjp acmag = 1
    alter vinjn acmag = 1
    alter iinjp acmag = 0
    alter iinjn acmag = 0
    ac dec 20 10k 2g
    set vplot = $curplot
    let vl = v(outp) + v(outn)
    let vo = v(op) + v(on)

    * inject a common-mode current
    alter vinjp acmag = 0
    alter vinjn acmag = 0
    alter iinjp acmag = 1
    alter iinjn acmag = 1
    ac dec 20 10k 2g
    let iy = i(vinjp) + i(vinjn)

    * combine both injections into the loop gain
    let tv = -{$vplot}.vo/{$vplot}.vl
    let ti = iy/(2 - iy)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    meas ac fu when tmag = 1 fall = 1
    meas ac phu find tph at = fu
    let pm = 180 + phu
    let fumhz = fu/1e6
    echo pm_cm_code{$code}_at{$extreme}_deg = $&pm at $&fumhz MHz
    if pm < $pmworst
      set pmworst = $&pm
    end
    alter iinjp acmag = 0
    alter iinjn acmag = 0
    destroy all
  end
end
echo dcgain_db = $gainlast
echo cm_error_mv = $cmworst
echo pm_cm_min_deg = $pmworst
.endc
.end
