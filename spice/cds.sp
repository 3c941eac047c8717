* CDS sampling network

* Size the feedback caps for CS/Cf = 4 (1 + et) with et = 0.8 %. Retune et here.
* Each feedback cap is two units of nearly the sample-cap unit's size, so that their edges scale alike.
.param cf_w=9.04u cf_l=9.04u

* Offset-storing reset. During orst the OTA sits in unity feedback, outp on inn and outn on inp, and its inputs
* hold its own input error on the storage caps, whose far plates, the summing nodes, sit at vicm. The sampling caps'
* top plates are the summing nodes, so they take the quiet vicm while sr and ss sample, never the OTA's
* common-mode supply ripple. In amplify the storage caps put the stored error back in series with the inputs.
.subckt cds col sr srb ss ssb sa sab orst inp inn outp outn vicm vrefp vrefn vdda vddpix vss

* Sample caps, top plates on the summing nodes, eight units each for the common-centroid array
XCR1 sumn bottomr cap_cmim w=9.08u l=9.08u  $ 1.00 pF in eight units at 1.5 fF/um2 plus edge, reset sample
XCR2 sumn bottomr cap_cmim w=9.08u l=9.08u  $ unit of CR
XCR3 sumn bottomr cap_cmim w=9.08u l=9.08u  $ unit of CR
XCR4 sumn bottomr cap_cmim w=9.08u l=9.08u  $ unit of CR
XCR5 sumn bottomr cap_cmim w=9.08u l=9.08u  $ unit of CR
XCR6 sumn bottomr cap_cmim w=9.08u l=9.08u  $ unit of CR
XCR7 sumn bottomr cap_cmim w=9.08u l=9.08u  $ unit of CR
XCR8 sumn bottomr cap_cmim w=9.08u l=9.08u  $ unit of CR
XCS1 sump bottoms cap_cmim w=9.08u l=9.08u  $ 1.00 pF in eight units, signal sample, same drawing as CR
XCS2 sump bottoms cap_cmim w=9.08u l=9.08u  $ unit of CS
XCS3 sump bottoms cap_cmim w=9.08u l=9.08u  $ unit of CS
XCS4 sump bottoms cap_cmim w=9.08u l=9.08u  $ unit of CS
XCS5 sump bottoms cap_cmim w=9.08u l=9.08u  $ unit of CS
XCS6 sump bottoms cap_cmim w=9.08u l=9.08u  $ unit of CS
XCS7 sump bottoms cap_cmim w=9.08u l=9.08u  $ unit of CS
XCS8 sump bottoms cap_cmim w=9.08u l=9.08u  $ unit of CS

* Feedback caps, right plates on their own nodes
XCFP1 sumn rightp cap_cmim w={cf_w} l={cf_l}  $ 0.248 pF in two units, CS/Cf = 4.03 puts the typical trim code mid-range
XCFP2 sumn rightp cap_cmim w={cf_w} l={cf_l}  $ unit of Cf+
XCFN1 sump rightn cap_cmim w={cf_w} l={cf_l}  $ same drawing as Cf+
XCFN2 sump rightn cap_cmim w={cf_w} l={cf_l}  $ unit of Cf-

* Offset storage caps, summing nodes to the OTA inputs
XCOSN sumn inn cap_cmim w=25.77u l=25.77u  $ 1.00 pF, seven times the 0.14 pF of OTA input and wiring, so amplify keeps 0.88 of the loop; same area as CR
XCOSP sump inp cap_cmim w=25.77u l=25.77u  $ same drawing as the inn storage cap

* Reset sample switch
XMSRN col sr bottomr vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ hv Lmin, TG 1.5 kOhm at col 0.25 V and 9.5 kOhm at 2.0 V (ss, 3.0 V, -20 C)
XMSRP col srb bottomr vddpix sg13_hv_pmos w=1u l=0.4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ the NMOS alone gives 410 kOhm at col 2.0 V (ss, 3.0 V, -20 C), equal widths for balanced injection

* Signal sample switch
XMSSN col ss bottoms vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ same as the reset switch so injection cancels in the difference
XMSSP col ssb bottoms vddpix sg13_hv_pmos w=1u l=0.4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ same as the reset switch

* Bottom plate short
XMSAN bottomr sa bottoms vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ sees 0.5 pF in series, tau under 10 ns
XMSAP bottomr sab bottoms vddpix sg13_hv_pmos w=1u l=0.4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ conducts above 1.7 V where the NMOS is off

* Reset phase timing
* When orst falls, the summing-node gates open on orst itself, the feedback gates two and three stages later,
* the dark-level and load gates after four and five, and the series gates close after six. The summing nodes'
* sampled charge cancels in the transfer, because the OTA returns each input to its stored level, so only the
* inputs' sample counts, and it is taken with the summing nodes already floating.
XMIP orstb orst vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ drives the summing-node gates' PMOS and the chain, edge under 1 ns
XMIN orstb orst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ half the PMOS width for a mid-rail threshold
XMD1P orst1 orstb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ drives the feedback gates' NMOS, 12 um of gate
XMD1N orst1 orstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ half the PMOS width
XMD2P darkb orst1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ drives the feedback gates' PMOS, 24 um of gate
XMD2N darkb orst1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ half the PMOS width
XMD3P dark darkb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ drives the dark-level and load gates' NMOS
XMD3N dark darkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ half the PMOS width
XMD4P orst5 dark vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ drives the dark-level and load gates' PMOS, 18 um of gate
XMD4N orst5 dark vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ half the PMOS width
XMD5P orst6 orst5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ delay stage, minimum logic
XMD5N orst6 orst5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ delay stage, minimum logic

* Series gate drive, high only while orst and its delayed copy are both low
XMJ1P joinx orst vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.29p ps=4.58u pd=2.58u  $ NOR, series PMOS twice the inverter's width
XMJ2P join orst6 joinx vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.29p ad=0.58p ps=2.58u pd=4.58u  $ NOR, series PMOS
XMJ1N join orst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ NOR, turns the series gates off on orst's rising edge directly
XMJ2N join orst6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ NOR
XMJ3P joinb join vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ drives the series gates' PMOS
XMJ3N joinb join vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ half the PMOS width

* Feedback gates, the OTA in unity feedback during orst
XMFPN inn orst1 outp vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ 3.6 kOhm at 0.60 V with the PMOS (ss, 1.14 V, -20 C): its pole with the storage cap stays near 5 times the reset crossover
XMFPP inn darkb outp vdda sg13_lv_pmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u  $ twice the NMOS width, the common mode 0.60 V sits mid-rail where both are weak
XMFNN inp orst1 outn vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ same as the inn gate so injection is common mode
XMFNP inp darkb outn vdda sg13_lv_pmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u  $ same as the inn gate

* Input reset gates, the summing nodes at vicm during orst
XMRPN sump orst vicm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 2.3 kOhm at vicm 0.70 V with the PMOS (ss, 1.14 V, -20 C); 1u/1u let the storage cap carry the OTA's common-mode ripple onto the plate, 44 dB at 1.167 MHz (slow)
XMRPP sump orstb vicm vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ carries vicm 0.70 V at 1.14 V where the NMOS is weak, so it sets the ripple at slow
XMRNN sumn orst vicm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ matches the sump gate so injection is common mode
XMRNP sumn orstb vicm vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ matches the sump gate

* Start-up pulls to vicm
* In unity feedback the OTA has a second stable state with its inputs and outputs at vss, where the input pair
* carries no current and the sinks hold the outputs down; an operating point found it at code 0. Pull each input
* toward vicm while orst is high, so that state cannot hold. Near the reset common mode they carry 0.3 to 0.9 uA
* with vicm at 0.70 V, which the feedback absorbs.
XMUPN vicm orst inn vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u  $ 2.5 uA at an input of 0.35 V (slow), over the 1 uA fixed sink; 240 to 100 kOhm near 0.60 V, so the reset loop keeps a gain of 20 or more
XMUNN vicm orst inp vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u  $ same as the inn pull

* Dark-level gates, the right plates at vrefn and vrefp during orst
XMOPN rightp dark vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 3 kOhm at 0.35 V, holds the plate against the series gates' injection
XMOPP rightp orst5 vrefn vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ covers the mid-rail gap while the plate returns
XMONN rightn dark vrefp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ same as the rightp gate
XMONP rightn orst5 vrefp vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 5 kOhm at 0.85 V with the NMOS

* Series gates, the right plates on the outputs outside orst
XMSPN rightp join outp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ 5.9 kOhm at 0.60 V with the PMOS (slow), its pole with Cf far above the hold crossover; it carries no charge onto a summing node
XMSPP rightp joinb outp vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ twice the NMOS width for the mid-rail outputs
XMSNN rightn join outn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ same as the rightp gate
XMSNP rightn joinb outn vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ same as the rightp gate

* Reset load, a differential capacitor on the outputs during orst
* Unity feedback alone crossed over 28 MHz at code 7 against the hold window's 23 MHz, 40 deg at slow; the load
* brings it to 16 MHz.
XCRL loadp loadn cap_cmim w=22u l=22u  $ 0.73 pF, 1.5 pF of differential load on each output
XMLPN loadp dark outp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ 5.9 kOhm at 0.60 V with the PMOS (slow), the load's zero stays near the crossover
XMLPP loadp orst5 outp vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ twice the NMOS width for the mid-rail outputs
XMLNN loadn dark outn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ same as the loadp gate
XMLNP loadn orst5 outn vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ same as the loadp gate
XMKPN loadp join vicm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ parks loadp at vicm outside orst, so that it never floats
XMKPP loadp joinb vicm vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ carries vicm where the NMOS is weak
XMKNN loadn join vicm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ same as the loadp park gate
XMKNP loadn joinb vicm vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ same as the loadp park gate

.ends cds
