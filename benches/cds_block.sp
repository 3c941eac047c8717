* CDS network alone: charge transfer from the sampled column difference to the outputs

* Supplies and references
Vvdda vdda 0 {vdd}
Vvddpix vddpix 0 {vddpix}
Vvicm vicm 0 0.70
Vvrefp vrefp 0 0.85
Vvrefn vrefn 0 0.35

* Phases of two 4 us lines. Both sample switches start closed so that every node has an operating point; sr opens
* at 0.8 us and ss at 1.8 us into a line, orst falls at 2.0 us, sa shorts the bottom plates from 2.1 us, and orst
* rises again before sa opens.
Vsr sr 0 pwl(0 {vddpix} 0.8u {vddpix} 0.802u 0 4u 0 4.002u {vddpix} 4.8u {vddpix} 4.802u 0)
Vsrb srb 0 pwl(0 0 0.8u 0 0.802u {vddpix} 4u {vddpix} 4.002u 0 4.8u 0 4.802u {vddpix})
Vss ss 0 pwl(0 {vddpix} 1.8u {vddpix} 1.802u 0 4u 0 4.002u {vddpix} 5.8u {vddpix} 5.802u 0)
Vssb ssb 0 pwl(0 0 1.8u 0 1.802u {vddpix} 4u {vddpix} 4.002u 0 5.8u 0 5.802u {vddpix})
Vsa sa 0 pwl(0 0 2.1u 0 2.102u {vddpix} 3.7u {vddpix} 3.702u 0 6.1u 0 6.102u {vddpix} 7.7u {vddpix} 7.702u 0)
Vsab sab 0 pwl(0 {vddpix} 2.1u {vddpix} 2.102u 0 3.7u 0 3.702u {vddpix} 6.1u {vddpix} 6.102u 0 7.7u 0 7.702u {vddpix})
Vorst orst 0 pwl(0 {vdd} 2.0u {vdd} 2.002u 0 3.6u 0 3.602u {vdd} 6.0u {vdd} 6.002u 0 7.6u 0 7.602u {vdd})

* Column: a dark line, then a line whose signal sits 0.25 V under its reset level
Vcol col 0 pwl(0 1.40 5.0u 1.40 5.01u 1.15)

* Amplifier: 200 uS into 50 MOhm and 1 pF a side, a gain of 1e4 and about 30 MHz of gain-bandwidth, near the OTA's,
* with a common-mode loop of the same speed in place of the CMFB and 0.1 pF at each input for its pair
Xdut col sr srb ss ssb sa sab orst inp inn outp outn vicm vrefp vrefn vdda vddpix 0 cds
Vcm cm 0 0.60
Bp 0 outp I = 100u*(v(inp) - v(inn)) - 200u*((v(outp) + v(outn))/2 - v(cm))
Bn 0 outn I = -100u*(v(inp) - v(inn)) - 200u*((v(outp) + v(outn))/2 - v(cm))
Rp outp cm 50Meg
Rn outn cm 50Meg
Cp outp 0 1p
Cn outn 0 1p
Cinp inp 0 100f
Cinn inn 0 100f

.control
set num_threads=1
save outp outn
tran 1n 8u
let vod = v(outp) - v(outn)
meas tran dark find vod at=3.5u
meas tran bright find vod at=7.5u

* Take the gain from the two lines, so that the stored offset and the injection cancel
let transfer = (bright - dark)/0.25
let dark_error_mv = (dark + 0.5)*1e3
print dark bright transfer dark_error_mv
.endc
.end
