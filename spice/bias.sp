* Amplifier bias generator
.subckt bias ibias vbnc vbpc iref_sink vdda vss

* input diode, gate line of every NMOS unit
XMB0 ibias ibias vss vss sg13_lv_nmos w=5u l=1u ng=5 as=0.87p ad=0.58p ps=7.74u pd=5.16u $ 5 units at 1 uA/um, gm/ID 18, Vgs near 0.30 V

* PMOS reference
XMB1 vbpx ibias vss vss sg13_lv_nmos w=1.1u l=1u ng=1 as=0.32p ad=0.32p ps=2.78u pd=2.78u $ 1.1 units, trimmed for 1.0 uA at tt under its cascode
XMB1C vbp vbpc vbpx vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ cascode against DIBL of XMB1; gate on vbpc, outside the vbp-vbnc loop, so the reference starts
XMBP vbp vbp vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 0.5 uA/um, weak inversion, long L for output resistance

* column sink reference
XMBS iref_sink vbp vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 1 uA, saturated with 0.24 V across it

* NMOS cascode gate
XMBN vbnc vbp vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 1 uA
XMBNC vbnc vbnc vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 0.19 V above the cascode Vgs at tt, so M7 keeps 4 kT/q hot

* PMOS cascode gate
XMB2 vbpc ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one unit, 1 uA
XMBPC vbpc vbpc vdda vdda sg13_lv_pmos w=0.3u l=0.7u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 0.13 V above the cascode Vsg, so M5 keeps 4 kT/q

* estimated wire load
CWIBIAS ibias vss 10f
CWVBP vbp vss 3f
CWVBPX vbpx vss 1f
CWVBNC vbnc vss 5f
CWVBPC vbpc vss 5f
CWIREF iref_sink vss 5f
.ends bias
