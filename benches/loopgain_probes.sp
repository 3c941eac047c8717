* Boost loop gain against the device probes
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
set probe_error = 0
foreach code 0 7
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

  * read the device probes at the held point; an idle segment has its gate at vdda and adds nothing
  op
  let gm3 = @n.xota.xm3_1.nsg13_lv_pmos[gm] + @n.xota.xm3_2.nsg13_lv_pmos[gm] + @n.xota.xm3_3.nsg13_lv_pmos[gm] + @n.xota.xm3_4.nsg13_lv_pmos[gm] + @n.xota.xm3_5.nsg13_lv_pmos[gm] + @n.xota.xm3_6.nsg13_lv_pmos[gm] + @n.xota.xm3_7.nsg13_lv_pmos[gm] + @n.xota.xm3_8.nsg13_lv_pmos[gm] + @n.xota.xm3_9.nsg13_lv_pmos[gm] + @n.xota.xm3_10.nsg13_lv_pmos[gm] + @n.xota.xm3_11.nsg13_lv_pmos[gm] + @n.xota.xm3_12.nsg13_lv_pmos[gm] + @n.xota.xm3_13.nsg13_lv_pmos[gm] + @n.xota.xm3_14.nsg13_lv_pmos[gm] + @n.xota.xm3_15.nsg13_lv_pmos[gm] + @n.xota.xm3_16.nsg13_lv_pmos[gm] + @n.xota.xm3_17.nsg13_lv_pmos[gm] + @n.xota.xm3_18.nsg13_lv_pmos[gm] + @n.xota.xm3_19.nsg13_lv_pmos[gm] + @n.xota.xm3_20.nsg13_lv_pmos[gm]
  let gm4 = @n.xota.xm4_1.nsg13_lv_pmos[gm] + @n.xota.xm4_2.nsg13_lv_pmos[gm] + @n.xota.xm4_3.nsg13_lv_pmos[gm] + @n.xota.xm4_4.nsg13_lv_pmos[gm] + @n.xota.xm4_5.nsg13_lv_pmos[gm] + @n.xota.xm4_6.nsg13_lv_pmos[gm] + @n.xota.xm4_7.nsg13_lv_pmos[gm] + @n.xota.xm4_8.nsg13_lv_pmos[gm] + @n.xota.xm4_9.nsg13_lv_pmos[gm] + @n.xota.xm4_10.nsg13_lv_pmos[gm] + @n.xota.xm4_11.nsg13_lv_pmos[gm] + @n.xota.xm4_12.nsg13_lv_pmos[gm] + @n.xota.xm4_13.nsg13_lv_pmos[gm] + @n.xota.xm4_14.nsg13_lv_pmos[gm] + @n.xota.xm4_15.nsg13_lv_pmos[gm] + @n.xota.xm4_16.nsg13_lv_pmos[gm] + @n.xota.xm4_17.nsg13_lv_pmos[gm] + @n.xota.xm4_18.nsg13_lv_pmos[gm] + @n.xota.xm4_19.nsg13_lv_pmos[gm] + @n.xota.xm4_20.nsg13_lv_pmos[gm]
  let gm23 = @n.xota.xm23_1.nsg13_lv_pmos[gm] + @n.xota.xm23_2.nsg13_lv_pmos[gm] + @n.xota.xm23_3.nsg13_lv_pmos[gm] + @n.xota.xm23_4.nsg13_lv_pmos[gm] + @n.xota.xm23_5.nsg13_lv_pmos[gm] + @n.xota.xm23_6.nsg13_lv_pmos[gm] + @n.xota.xm23_7.nsg13_lv_pmos[gm] + @n.xota.xm23_8.nsg13_lv_pmos[gm] + @n.xota.xm23s0_1.nsg13_lv_pmos[gm] + @n.xota.xm23s1_1.nsg13_lv_pmos[gm] + @n.xota.xm23s1_2.nsg13_lv_pmos[gm] + @n.xota.xm23s2_1.nsg13_lv_pmos[gm] + @n.xota.xm23s2_2.nsg13_lv_pmos[gm] + @n.xota.xm23s2_3.nsg13_lv_pmos[gm] + @n.xota.xm23s2_4.nsg13_lv_pmos[gm]
  let gm24 = @n.xota.xm24_1.nsg13_lv_pmos[gm] + @n.xota.xm24_2.nsg13_lv_pmos[gm] + @n.xota.xm24_3.nsg13_lv_pmos[gm] + @n.xota.xm24_4.nsg13_lv_pmos[gm] + @n.xota.xm24_5.nsg13_lv_pmos[gm] + @n.xota.xm24_6.nsg13_lv_pmos[gm] + @n.xota.xm24_7.nsg13_lv_pmos[gm] + @n.xota.xm24_8.nsg13_lv_pmos[gm] + @n.xota.xm24s0_1.nsg13_lv_pmos[gm] + @n.xota.xm24s1_1.nsg13_lv_pmos[gm] + @n.xota.xm24s1_2.nsg13_lv_pmos[gm] + @n.xota.xm24s2_1.nsg13_lv_pmos[gm] + @n.xota.xm24s2_2.nsg13_lv_pmos[gm] + @n.xota.xm24s2_3.nsg13_lv_pmos[gm] + @n.xota.xm24s2_4.nsg13_lv_pmos[gm]
  let probe_a = gm23/gm3
  let probe_b = gm24/gm4
  set probe_a = $&probe_a
  set probe_b = $&probe_b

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

  let error_a = 100*abs(k_a/$probe_a - 1)
  let error_b = 100*abs(k_b/$probe_b - 1)
  echo k_a_code{$code} = $&k_a
  echo k_a_probe_code{$code} = $probe_a
  echo k_b_code{$code} = $&k_b
  echo k_b_probe_code{$code} = $probe_b
  if error_a > $probe_error
    set probe_error = $&error_a
  end
  if error_b > $probe_error
    set probe_error = $&error_b
  end
  destroy all
end

* The node-current reading must agree with the device probes within 2%.
echo probe_error_pct = $probe_error
if $probe_error > 2
  echo Error: the node-current loop gain is $probe_error percent off the device probes
end
.endc
.end
