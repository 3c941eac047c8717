* Resistive-sense CMFB amplifier
.subckt cmfb outp outn vrefp vrefn vcmfb vbn vdda vss

* output sense divider
XRSP outp sense vss rhigh w=0.5u l=741u b=0 $ Rs 2.4 MOhm, so Rs || Rout gives A0 above 50 dB hot at code 7
XRSN outn sense vss rhigh w=0.5u l=741u b=0 $ Rs 2.4 MOhm, so Rs || Rout gives A0 above 50 dB hot at code 7
XCSP outp sense cap_cmim w=11.3u l=11.3u $ Cc 0.2 pF, zero near 0.35 MHz speeds the CM loop through the step
XCSN outn sense cap_cmim w=11.3u l=11.3u $ Cc 0.2 pF, same as the outp side

* reference divider, a copy of the sense divider
XRRP vrefp ref vss rhigh w=0.5u l=741u b=0 $ matches Rs, 0.1 uA from the references
XRRN vrefn ref vss rhigh w=0.5u l=741u b=0 $ matches Rs
XCRP vrefp ref cap_cmim w=11.3u l=11.3u $ matches Cc
XCRN vrefn ref cap_cmim w=11.3u l=11.3u $ matches Cc

* error pair and tail
XMC1 d1 sense ct vss sg13_lv_nmos w=8u l=2u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u $ 4 uA at 0.5 uA/um, weak inversion, Vgs near 0.38 V
XMC2 d2 ref ct vss sg13_lv_nmos w=8u l=2u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u $ 4 uA at 0.5 uA/um, weak inversion
XMC0 ct vbn vss vss sg13_lv_nmos w=8u l=1u ng=8 as=1.45p ad=1.16p ps=12.9u pd=10.32u $ 8 bias units, 8 uA tail

* loads and current output
XMC3 d1 d1 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u $ 4 uA diode, pole near 1 GHz
XMC4 d2 d2 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u $ balances the pair
XMC5 vcmfb d1 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u $ equal to XMC3, 4 uA output
XMC7 vcmfb vbn vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u $ 2 bias units bleed 2 uA, so XMC6 keeps 2 uA while the signal current doubles
XMC6 vcmfb vcmfb vss vss sg13_lv_nmos w=1.8u l=2u ng=2 as=0.52p ad=0.26p ps=4.96u pd=2.48u $ 2 uA, 1:2.2 to each steered sink centres the output CM over the codes

.ends cmfb
