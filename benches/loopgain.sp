* Boost loop gain of the OTA, both sides
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp
.include ../spice/cds.sp

* supplies and the input common-mode reference
Vvdda vdda 0 {vdd}
Vvddpix vddpix 0 {vddpix}
Vvicm vicmsource 0 0.70
Rvicm vicmsource vicm 100

* reset configuration: orst high, sampling switches open
Vorst orstsource 0 {vdd}
Rorst orstsource orst 1k
Vsr srsource 0 0
Rsr srsource sr 1k
Vsrb srbsource 0 {vddpix}
Rsrb srbsource srb 1k
Vss sssource 0 0
Rss sssource ss 1k
Vssb ssbsource 0 {vddpix}
Rssb ssbsource ssb 1k
Vsa sasource 0 0
Rsa sasource sa 1k
Vsab sabsource 0 {vddpix}
Rsab sabsource sab 1k
Vcol colsource 0 1.0
Rcol colsource col 10k

* bias line, references and trim code, set per run below
.param bit0=0 bit1=0 bit2=0
.include ota_bench.sp

* amplifier under test and next-stage loads
Xbias ibias vbnc vbpc iref vdda 0 bias
Xota inp inn outp outn trim0 trim1 trim2 ibias vbnc vbpc vcmfb vdda 0 ota
Xcmfb outp outn vrefp vrefn vcmfb ibias vdda 0 cmfb
Xcds col sr srb ss ssb sa sab orst inp inn outp outn vicm vrefp vrefn vdda vddpix 0 cds
XCLP outp 0 cap_cmim w=25.8u l=25.8u
XCLN outn 0 cap_cmim w=25.8u l=25.8u

* mirror node and output finger holds, opened for the operating point
* These reach the OTA's inner nets by name, so a drawn OTA must label da, db, tail, xp and xn.
Vholda holdasource 0 0.6
Rholda holdasource xota.da 1e12
Vholdb holdbsource 0 0.6
Rholdb holdbsource xota.db 1e12

* tail hold keeps the drive at one mirror node out of the input pair
Vholdt holdtsource 0 0.4
Rholdt holdtsource xota.tail 1e12

* output finger drain holds: M5 at the drain voltage of M3 and M6 at that of M4, so gm5 reads gm3 and gm6 reads gm4
Vholdxp holdxpsource 0 0.6
Rholdxp holdxpsource xota.xp 1e12
Vholdxn holdxnsource 0 0.6
Rholdxn holdxnsource xota.xn 1e12

.control
set num_threads=1
set k_max = 0
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset

  * find the free operating point, then hold every node there
  alter rholda r = 1e12
  alter rholdb r = 1e12
  alter rholdt r = 1e12
  alter rholdxp r = 1e12
  alter rholdxn r = 1e12
  alter vholda acmag = 0
  alter vholdb acmag = 0
  op
  let vda = v(xota.da)
  let vdb = v(xota.db)
  let vtail = v(xota.tail)
  let offset_mv = (vda - vdb)*1e3
  set offset_mv = $&offset_mv
  alter vholda dc = $&vda
  alter vholdb dc = $&vdb
  alter vholdt dc = $&vtail
  alter vholdxp dc = $&vda
  alter vholdxn dc = $&vdb
  alter rholda r = 1m
  alter rholdb r = 1m
  alter rholdt r = 1m
  alter rholdxp r = 1m
  alter rholdxn r = 1m

  * drive db: the boost current at da is gm23, the current of M6 is gm4
  alter vholdb acmag = 1
  ac lin 1 1k 1k
  let gm23 = abs(real(i(vholda)))
  let gm4 = abs(real(i(vholdxn)))
  set gm23 = $&gm23
  set gm4 = $&gm4

  * drive da: the boost current at db is gm24, the current of M5 is gm3
  alter vholdb acmag = 0
  alter vholda acmag = 1
  ac lin 1 1k 1k
  let gm24 = abs(real(i(vholdb)))
  let gm3 = abs(real(i(vholdxp)))

  let k_a = $gm23/gm3
  let k_b = gm24/$gm4
  let k_loop = sqrt(k_a*k_b)
  echo k_a_code{$code} = $&k_a
  echo k_b_code{$code} = $&k_b
  echo k_loop_code{$code} = $&k_loop
  echo mirror node offset at code $code: $offset_mv mV
  if k_a > $k_max
    set k_max = $&k_a
  end
  if k_b > $k_max
    set k_max = $&k_b
  end
  destroy all
end
echo k_max = $k_max
.endc
.end
