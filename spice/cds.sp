* CDS sampling network

* Size the feedback caps for CS/Cf = 4 (1 + et) with et = 0.8 %. Retune et here.
.param cf_w=12.805u cf_l=12.805u

.subckt cds col sr srb ss ssb sa sab orst inp inn outp outn vicm vrefp vrefn vdda vddpix vss

* Sample caps, top plates on the OTA side
XCR inn bottomr cap_cmim w=25.77u l=25.77u  $ 1.00 pF at 1.5 fF/um2 plus edge, reset sample
XCS inp bottoms cap_cmim w=25.77u l=25.77u  $ 1.00 pF, signal sample, same drawing as CR

* Feedback caps
XCFP inn outp cap_cmim w={cf_w} l={cf_l}  $ 0.248 pF, CS/Cf = 4.03 puts the typical trim code mid-range
XCFN inp outn cap_cmim w={cf_w} l={cf_l}  $ same drawing as Cf+

* Reset sample switch
XMSRN col sr bottomr vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ hv Lmin, TG 1.5 kOhm at col 0.25 V and 9.5 kOhm at 2.0 V (ss, 3.0 V, -20 C)
XMSRP col srb bottomr vddpix sg13_hv_pmos w=1u l=0.4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ the NMOS alone gives 410 kOhm at col 2.0 V (ss, 3.0 V, -20 C), equal widths for balanced injection

* Signal sample switch
XMSSN col ss bottoms vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ same as the reset switch so injection cancels in the difference
XMSSP col ssb bottoms vddpix sg13_hv_pmos w=1u l=0.4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ same as the reset switch

* Bottom plate short
XMSAN bottomr sa bottoms vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ sees 0.5 pF in series, tau under 10 ns
XMSAP bottomr sab bottoms vddpix sg13_hv_pmos w=1u l=0.4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ conducts above 1.7 V where the NMOS is off

* Reset complement
XMIP orstb orst vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ drives four TG gates, about 10 fF, edge under 1 ns
XMIN orstb orst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ half the PMOS width for a mid-rail threshold

* Input reset gates
XMRPN inp orst vicm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ holds the top plate against supply ripple while the samples are taken; 0.5u left 54 uV at 1.167 MHz (slow)
XMRPP inp orstb vicm vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ carries vicm 0.70 V at 1.14 V where the NMOS is weak, so it sets the ripple at slow
XMRNN inn orst vicm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ matches the inp gate so injection is common mode
XMRNP inn orstb vicm vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ matches the inp gate

* Output reset gates
XMOPN outp orst vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 3 kOhm at 0.35 V, holds outp against the OTA's 1.6 MOhm
XMOPP outp orstb vrefn vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ covers the mid-rail gap while outp returns
XMONN outn orst vrefp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ same as the outp gate
XMONP outn orstb vrefp vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 5 kOhm at 0.85 V with the NMOS

* Estimated wire load
CWCOL col vss 5f
* Bottom plate loads include about 5 fF of Metal5 plate to substrate.
CWBOTTOMR bottomr vss 10f
CWBOTTOMS bottoms vss 10f
CWINP inp vss 5f
CWINN inn vss 5f
CWOUTP outp vss 5f
CWOUTN outn vss 5f
CWORSTB orstb vss 2f
.ends cds
