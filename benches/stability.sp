* Amplify and hold loop stability
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp
.include ../spice/cds.sp

* Give every node 1 TOhm to ground. It halves the bench's time, because each operating point's gmin stepping ends
* sooner, and it moves no phase margin by more than a degree.
.option rshunt=1e12

* supplies, bias and references
Vvdda vdda 0 {vdd}
Vvddpix vddpix 0 {vddpix}
.include bias_line.sp
iline ibias_reference 0 dc 5u
xline ibias ibias_reference vdda bias_line
Vvicm vicmsource 0 0.70
Rvicm vicmsource vicm 100
Vvrefp vrefpsource 0 0.85
Rvrefp vrefpsource vrefp 100
Vvrefn vrefnsource 0 0.35
Rvrefn vrefnsource vrefn 100

* column sink reference stand-in, its diode sits near 0.7 V
Vsink sinksource 0 0.70
Rsink sinksource iref 10k

* amplify (amp = 1), hold (amp = 0) or reset (rst = 1), sampling switches open
.param amp=1 rst=0
Vorst orstsource 0 {rst*vdd}
Rorst orstsource orst 1k
Vsr srsource 0 0
Rsr srsource sr 1k
Vsrb srbsource 0 {vddpix}
Rsrb srbsource srb 1k
Vss sssource 0 0
Rss sssource ss 1k
Vssb ssbsource 0 {vddpix}
Rssb ssbsource ssb 1k
Vsa sasource 0 {amp*vddpix}
Rsa sasource sa 1k
Vsab sabsource 0 {(1-amp)*vddpix}
Rsab sabsource sab 1k
Vcol colsource 0 1.0
Rcol colsource col 10k

* trim code
.param bit0=0 bit1=0 bit2=0
Vt0 t0source 0 {bit0*vdd}
Rt0 t0source trim0 1k
Vt1 t1source 0 {bit1*vdd}
Rt1 t1source trim1 1k
Vt2 t2source 0 {bit2*vdd}
Rt2 t2source trim2 1k

* amplifier, CDS network and next-stage loads
Xbias ibias vbnc vbpc iref vdda 0 bias
Xota inp inn op on trim0 trim1 trim2 ibias vbnc vbpc vcmfb vdda 0 ota
Xcmfb outp outn vrefp vrefn vcmfb ibias vdda 0 cmfb
Xcds col sr srb ss ssb sa sab orst inp inn outp outn vicm vrefp vrefn vdda vddpix 0 cds
XCLP outp 0 cap_cmim w=25.8u l=25.8u
XCLN outn 0 cap_cmim w=25.8u l=25.8u

* Curve runs (--at curves=1) write the amplify-phase loop gain at codes 0 and 7 into the run folder.
.param curves=0
.csparam curves={curves}

* loop probe at both outputs, voltage and current injection
Vinjp outp op dc 0 ac 0
Vinjn outn on dc 0 ac 0
Iinjp 0 outp dc 0 ac 0
Iinjn 0 outn dc 0 ac 0

* DC servo through 1 TOhm, which sets outp - outn to the target and the input common mode to the reset's, 0.60 V
* Its DM gain of 500 stays below 1e-4 of the loop above 1 MHz, and its CM gain of 1e5 overcomes gate and switch leakage,
* about 50 pA on each input at the fast corner.
* The reset sets its own point through the feedback gates, so the servo is off there.
Vtarget target 0 -0.5
Bservop servop 0 v = (1 - {rst})*(0.6 + 500*(v(target) - v(outp) + v(outn)) + 1e5*(1.2 - v(inp) - v(inn))/2)
Bservon servon 0 v = (1 - {rst})*(0.6 - 500*(v(target) - v(outp) + v(outn)) + 1e5*(1.2 - v(inp) - v(inn))/2)
Rservop servop inp 1T
Rservon servon inn 1T

* The summing nodes behind the storage caps touch only capacitors and off switches outside reset, so give
* them vicm through 1 GOhm as their DC point. With 1 TOhm beside the off reset gates the operating point failed
* to converge at every code; 1 GOhm on 2.3 pF puts its pole near 70 Hz, far below the loop.
Rsump xcds.sump vicm 1G
Rsumn xcds.sumn vicm 1G

.control
set num_threads=1
set pmdm = 1000
set pmcm = 1000
set pmhold = 1000
set pmreset = 1000
set pmresetcm = 1000
set fuhold = 0
set fureset = 0

* amplify (1) at every code, hold (0) at code 7, reset (2) at every code
foreach config 1 0 2
  if $config = 1
    set codes = ( 0 1 2 3 4 5 6 7 )
    set extremes = ( -0.5 0.5 )
    set configname = amplify
    alterparam amp = 1
    alterparam rst = 0
  end
  if $config = 0
    set codes = ( 7 )
    set extremes = ( -0.5 0.5 )
    set configname = hold
    alterparam amp = 0
    alterparam rst = 0
  end
  if $config = 2
    set codes = ( 0 1 2 3 4 5 6 7 )
    set extremes = ( 0 )
    set configname = reset
    alterparam amp = 0
    alterparam rst = 1
  end
  foreach code $codes
    let b0 = $code - 2*floor($code/2)
    let b1 = floor($code/2) - 2*floor($code/4)
    let b2 = floor($code/4)
    alterparam bit0 = $&b0
    alterparam bit1 = $&b1
    alterparam bit2 = $&b2
    reset
    foreach extreme $extremes
      alter vtarget dc = $extreme
      op
      let vod = v(outp) - v(outn)
      let vicmreset = (v(inp) + v(inn))/2
      if $config = 2
        echo reset_input_cm_code{$code}_v = $&vicmreset
      else
        let missp = abs(v(inp) - 0.6)
        let missn = abs(v(inn) - 0.6)
        if (missp > 5m) | (missn > 5m)
          echo Error: OTA inputs off the reset common mode at code $code, target $extreme: inp $&v(inp) inn $&v(inn) outp - outn $&vod
        end
      end

      * open-loop DC gain over the output swing and at this extreme
      let vid = v(inp) - v(inn)
      if $config = 1
        if $extreme = -0.5
          set vidlow = $&vid
        else
          let a0chord = 1/(vid - $vidlow)
          let a0chorddb = 20*log10(a0chord)
          echo dcgain_code{$code}_db = $&a0chorddb
        end
        set vidat = $&vid
        let nearer = $extreme*0.98
        set nearerv = $&nearer
        alter vtarget dc = $nearerv
        op
        let a0local = ($extreme - $nearerv)/($vidat - v(inp) + v(inn))
        let a0localdb = 20*log10(a0local)
        echo dcgain_code{$code}_at{$extreme}_db = $&a0localdb
        alter vtarget dc = $extreme
        op
      end

      * differential (1) and common-mode (2) probe
      foreach mode 1 2
        if $mode = 1
          set phase = 180
          set modename = dm
        else
          set phase = 0
          set modename = cm
        end

        * inject voltage
        alter vinjp acmag = 1
        alter vinjn acmag = 1
        alter @vinjn[acphase] = $phase
        alter iinjp acmag = 0
        alter iinjn acmag = 0
        ac dec 20 10k 2g
        set vplot = $curplot
        if $mode = 1
          let vl = v(outp) - v(outn)
          let vo = v(op) - v(on)
          let hm = (v(xota.da) - v(xota.db))/(v(inp) - v(inn))
        else
          let vl = v(outp) + v(outn)
          let vo = v(op) + v(on)
        end

        * inject current
        alter vinjp acmag = 0
        alter vinjn acmag = 0
        alter iinjp acmag = 1
        alter iinjn acmag = 1
        alter @iinjn[acphase] = $phase
        ac dec 20 10k 2g
        if $mode = 1
          let iy = i(vinjp) - i(vinjn)
        else
          let iy = i(vinjp) + i(vinjn)
        end

        * combine both injections into the loop gain
        let tv = -{$vplot}.vo/{$vplot}.vl
        let ti = iy/(2 - iy)
        let t = (tv*ti - 1)/(tv + ti + 2)
        let tmag = mag(t)
        let tph = 180/pi*cph(t)
        let tdc = tmag[0]
        if curves > 0
          if ($config = 1) & ($extreme = 0.5) & (($code = 0) | ($code = 7))
            wrdata loop_{$modename}_code{$code}.dat tmag tph
          end
        end
        meas ac fu when tmag = 1 fall = 1
        meas ac phu find tph at = fu
        let pm = 180 + phu
        let fumhz = fu/1e6
        echo pm_{$modename}_{$configname}_code{$code}_at{$extreme} = $&pm fu $&fumhz MHz, low-frequency loop gain $&tdc
        if $config = 1
          if ($mode = 1) & (pm < $pmdm)
            set pmdm = $&pm
          end
          if ($mode = 2) & (pm < $pmcm)
            set pmcm = $&pm
          end
          if $extreme = 0.5
            echo fu_{$modename}_code{$code}_mhz = $&fumhz
          end
        end
        if $config = 0
          if ($mode = 1) & (pm < $pmhold)
            set pmhold = $&pm
          end
          if $mode = 1
            echo fu_dm_hold_code{$code}_at{$extreme}_mhz = $&fumhz
            if fumhz > $fuhold
              set fuhold = $&fumhz
            end
          end
        end
        if $config = 2
          if ($mode = 1) & (pm < $pmreset)
            set pmreset = $&pm
          end
          if ($mode = 2) & (pm < $pmresetcm)
            set pmresetcm = $&pm
          end
          echo fu_{$modename}_reset_code{$code}_mhz = $&fumhz
          if ($mode = 1) & (fumhz > $fureset)
            set fureset = $&fumhz
          end
        end

        * mirror pole from the mirror node response at code 7
        if ($mode = 1) & ($code = 7) & ($config = 1) & ($extreme = 0.5)
          setplot $vplot
          let hmag = mag(hm)
          let hlow = hmag[0]/sqrt(2)
          meas ac fmirror when hmag = hlow fall = 1
          let mirrormhz = fmirror/1e6
          echo mirror_pole_mhz = $&mirrormhz
        end
        destroy all
      end
    end
  end
end
echo pm_dm_min_deg = $pmdm
echo pm_cm_min_deg = $pmcm
echo pm_hold_deg = $pmhold
echo pm_reset_min_deg = $pmreset
echo pm_reset_cm_min_deg = $pmresetcm
echo fu_hold_mhz = $fuhold
echo fu_reset_max_mhz = $fureset
.endc
.end
