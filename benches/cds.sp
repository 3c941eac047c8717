* CDS network sampling phase
.include ../spice/cds.sp

* Supplies and references
Vvdda vdda 0 {vdd}
Vvddpix vddpix 0 {vddpix}
Vvicm vicmsource 0 0.70
Rvicm vicmsource vicm 100
Vvrefp vrefpsource 0 0.85
Rvrefp vrefpsource vrefp 100
Vvrefn vrefnsource 0 0.35
Rvrefn vrefnsource vrefn 100

* Switch phases from level shifter outputs
Vsr srsource 0 pulse(0 {vddpix} 1.2u 2n 2n 0.798u 20u)
Rsr srsource sr 1k
Vsrb srbsource 0 pulse({vddpix} 0 1.2u 2n 2n 0.798u 20u)
Rsrb srbsource srb 1k
Vss sssource 0 pulse(0 {vddpix} 4.2u 2n 2n 0.798u 20u)
Rss sssource ss 1k
Vssb ssbsource 0 pulse({vddpix} 0 4.2u 2n 2n 0.798u 20u)
Rssb ssbsource ssb 1k
Vsa sasource 0 0
Rsa sasource sa 1k
Vsab sabsource 0 {vddpix}
Rsab sabsource sab 1k
Vorst orstsource 0 pulse({vdd} 0 5.12u 2n 2n 1u 20u)
Rorst orstsource orst 1k

* Column near the top of its range
Vcolhigh colhighsource 0 pwl(0 2.0 2.2u 2.0 4.2u 1.75)
Rcolhigh colhighsource colhigh 20k
Xhigh colhigh sr srb ss ssb sa sab orst inphigh innhigh outphigh outnhigh vicm vrefp vrefn vdda vddpix 0 cds

* Column near the bottom of its range
Vcollow collowsource 0 pwl(0 0.5 2.2u 0.5 4.2u 0.25)
Rcollow collowsource collow 20k
Xlow collow sr srb ss ssb sa sab orst inplow innlow outplow outnlow vicm vrefp vrefn vdda vddpix 0 cds

* Load with the OTA inputs and the next stage
Cinphigh inphigh 0 50f
Cinnhigh innhigh 0 50f
Coutphigh outphigh 0 1p
Coutnhigh outnhigh 0 1p
Cinplow inplow 0 50f
Cinnlow innlow 0 50f
Coutplow outplow 0 1p
Coutnlow outnlow 0 1p

* Capacitance and on-resistance copy
Vcolcheck colcheck 0 dc 0.25 ac 1
Vsrcheck srcheck 0 {vddpix}
Vsrbcheck srbcheck 0 0
Vsscheck sscheck 0 {vddpix}
Vssbcheck ssbcheck 0 0
Vinpcheck inpcheck 0 0.70
Vinncheck inncheck 0 0.70
Voutpcheck outpcheck 0 dc 0.35 ac 0
Voutncheck outncheck 0 dc 0.85 ac 0
Xcheck colcheck srcheck srbcheck sscheck ssbcheck 0 vddpix 0 inpcheck inncheck outpcheck outncheck vicm vrefp vrefn vdda vddpix 0 cds

* Hold the copy's summing nodes, the sample caps' top plates, and read their currents
Vsumpcheck xcheck.sump 0 0.70
Vsumncheck xcheck.sumn 0 0.70

* Read the temperature for kT/C
Btemperature temperature 0 v=temper

.control
set num_threads=1

* Read on-resistance with both sample switches closed, as the real part of the impedance from the column to each
* held summing node at 10 MHz, where 1 pF is 16 kOhm. Node currents work on an extracted netlist; device
* conductances do not.
op
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"
let pixel_supply = v(vddpix)
set pixel_supply = "$&pixel_supply"
ac lin 1 10meg 10meg
let ron_sr_low_kohm = real(1/i(vsumncheck))/1k
let ron_ss_low_kohm = real(1/i(vsumpcheck))/1k
print ron_sr_low_kohm ron_ss_low_kohm
alter vcolcheck dc = 2.0
ac lin 1 10meg 10meg
let ron_sr_high_kohm = real(1/i(vsumncheck))/1k
let ron_ss_high_kohm = real(1/i(vsumpcheck))/1k
print ron_sr_high_kohm ron_ss_high_kohm

* Turn the reset switch's PMOS off for its NMOS alone
alter vsrbcheck dc = $pixel_supply
ac lin 1 10meg 10meg
let ron_nmos_high_kohm = real(1/i(vsumncheck))/1k
print ron_nmos_high_kohm
alter vsrbcheck dc = 0

* Read the sample caps from the column
alter vcolcheck dc = 1.0
ac lin 1 10k 10k
let cs = mag(i(vsumpcheck))/(2*pi*10k)
let cr = mag(i(vsumncheck))/(2*pi*10k)
set cs = "$&cs"
set cr = "$&cr"

* Read Cf from the outputs
alter vcolcheck acmag = 0
alter voutpcheck acmag = 1
alter voutncheck acmag = 1
ac lin 1 10k 10k
let cf = mag(i(vsumpcheck))/(2*pi*10k)
let cfplus = mag(i(vsumncheck))/(2*pi*10k)
let cs = $cs
let cr = $cr
let cs_pf = cs/1p
let cr_pf = cr/1p
let cf_pf = cf/1p
let cfplus_pf = cfplus/1p
let ratio_cs_cf = cs/cf
let ratio_cr_cfplus = cr/cfplus

* Estimate kT/C of the two samples at the column
let ktc_col_uv = sqrt(1.380649e-23*$kelvin*(1/cs + 1/cr))/1u
print cs_pf cr_pf cf_pf cfplus_pf ratio_cs_cf ratio_cr_cfplus ktc_col_uv

* Run the sampling phase
save v(colhigh) v(collow) v(xhigh.bottomr) v(xhigh.bottoms) v(xhigh.sumn) v(xhigh.sump) v(xlow.bottomr) v(xlow.bottoms) v(xlow.sumn) v(xlow.sump)
tran 1n 5.1u
let sr_high = v(xhigh.bottomr)-v(xhigh.sumn)
let ss_high = v(xhigh.bottoms)-v(xhigh.sump)
let sr_low = v(xlow.bottomr)-v(xlow.sumn)
let ss_low = v(xlow.bottoms)-v(xlow.sump)
meas tran held_sr_high find sr_high at=2.15u
meas tran held_ss_high find ss_high at=5.05u
meas tran held_sr_low find sr_low at=2.15u
meas tran held_ss_low find ss_low at=5.05u
meas tran before_sr_high find sr_high at=1.995u
meas tran before_ss_high find ss_high at=4.995u
meas tran before_sr_low find sr_low at=1.995u
meas tran before_ss_low find ss_low at=4.995u

* Compare with the source levels less vicm
let err_sr_high_mv = (held_sr_high - (2.0 - 0.70))/1m
let err_ss_high_mv = (held_ss_high - (1.75 - 0.70))/1m
let err_sr_low_mv = (held_sr_low - (0.5 - 0.70))/1m
let err_ss_low_mv = (held_ss_low - (0.25 - 0.70))/1m
let settle_sr_high_mv = (before_sr_high - (2.0 - 0.70))/1m
let settle_ss_high_mv = (before_ss_high - (1.75 - 0.70))/1m
let settle_sr_low_mv = (before_sr_low - (0.5 - 0.70))/1m
let settle_ss_low_mv = (before_ss_low - (0.25 - 0.70))/1m
let cds_err_high_mv = err_ss_high_mv - err_sr_high_mv
let cds_err_low_mv = err_ss_low_mv - err_sr_low_mv
print err_sr_high_mv err_ss_high_mv err_sr_low_mv err_ss_low_mv
print settle_sr_high_mv settle_ss_high_mv settle_sr_low_mv settle_ss_low_mv
print cds_err_high_mv cds_err_low_mv
.endc
.end
