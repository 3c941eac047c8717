* Supply rejection in the amplify phase
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp
.include ../spice/cds.sp

* supplies, bias and references
* The ripple reaches vdda through the supply's own 2 Ohm.
Vvdda vddasource 0 {vdd} ac 0
Rvdda vddasource vdda 2
Vvddpix vddpix 0 {vddpix}
Ibias 0 ibias 5u
Vvicm vicmsource 0 0.70
Rvicm vicmsource vicm 100
Vvrefp vrefpsource 0 0.85
Rvrefp vrefpsource vrefp 100
Vvrefn vrefnsource 0 0.35
Rvrefn vrefnsource vrefn 100

* column sink reference stand-in, its diode sits near 0.7 V
Vsink sinksource 0 0.70
Rsink sinksource iref 10k

* amplify phase, reset and sampling switches open
.param amp=1
Vorst orstsource 0 0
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

* amplifier, CDS network and next-stage loads, each block on its own supply sense
Vsenseota vdda vddaota 0
Vsensecmfb vdda vddacmfb 0
Vsensebias vdda vddabias 0
Xbias ibias vbnc vbpc iref vddabias 0 bias
Xota inp inn outp outn trim0 trim1 trim2 ibias vbnc vbpc vcmfb vddaota 0 ota
Xcmfb outp outn vrefp vrefn vcmfb ibias vddacmfb 0 cmfb
Xcds col sr srb ss ssb sa sab orst inp inn outp outn vicm vrefp vrefn vdda vddpix 0 cds
XCLP outp 0 cap_cmim w=25.8u l=25.8u
XCLN outn 0 cap_cmim w=25.8u l=25.8u

* differential drive of the bottom plates, connected only for the signal run
* These reach the CDS network's inner nets by name, which holds while it stays a schematic.
Vplates platessource 0 1.0 ac 0
Vplater platersource 0 1.0 ac 0
Rplates platessource xcds.bottoms 1e12
Rplater platersource xcds.bottomr 1e12

* DC servo through 1 TOhm, which sets outp - outn to the target and the input common mode to vicm
* Its DM gain of 500 stays below 1e-4 of the loop above 1 MHz, and its CM gain of 1e4 overcomes gate and switch leakage.
Vtarget target 0 -0.5
Bservop servop 0 v = 0.7 + 500*(v(target) - v(outp) + v(outn)) + 1e4*(1.4 - v(inp) - v(inn))/2
Bservon servon 0 v = 0.7 - 500*(v(target) - v(outp) + v(outn)) + 1e4*(1.4 - v(inp) - v(inn))/2
Rservop servop inp 1T
Rservon servon inn 1T

.control
set num_threads=1
set psrrmin = 1000
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  set psrrcode = 1000
  foreach extreme -0.5 0.5
    alter vtarget dc = $extreme
    alter rplates r = 1e12
    alter rplater r = 1e12
    op
    let missp = abs(v(inp) - 0.7)
    let missn = abs(v(inn) - 0.7)
    let vod = v(outp) - v(outn)
    if (missp > 5m) | (missn > 5m)
      echo Error: summing nodes off vicm at code $code, target $extreme: inp $&v(inp) inn $&v(inn) outp - outn $&vod
    end
    if ($extreme = 0.5) & (($code = 0) | ($code = 7))
      let iota = i(vsenseota)*1e6
      let icmfb = i(vsensecmfb)*1e6
      let ibias = i(vsensebias)*1e6
      echo supply_ota_code{$code}_ua = $&iota
      echo supply_cmfb_code{$code}_ua = $&icmfb
      echo supply_bias_code{$code}_ua = $&ibias
    end

    * ripple on the supply alone
    alter vvdda acmag = 1
    alter vplates acmag = 0
    alter vplater acmag = 0
    ac lin 1 1meg 1meg
    let asupply = mag(v(outp) - v(outn))/mag(v(vdda))
    set asup = $&asupply

    * differential drive of the bottom plates alone
    alter vvdda acmag = 0
    alter rplates r = 100
    alter rplater r = 100
    alter vplates acmag = 0.5
    alter vplater acmag = 0.5
    alter @vplater[acphase] = 180
    ac lin 1 1meg 1meg
    let asignal = mag(v(outp) - v(outn))/mag(v(xcds.bottoms) - v(xcds.bottomr))
    let rejection = 20*log10(asignal/$asup)
    echo signal_gain_code{$code}_at{$extreme} = $&asignal, supply gain $asup
    if rejection < $psrrcode
      set psrrcode = $&rejection
    end
    destroy all
  end
  echo psrr_code{$code}_db = $psrrcode
  if $psrrcode < $psrrmin
    set psrrmin = $psrrcode
  end
end
echo min_db = $psrrmin
.endc
.end
