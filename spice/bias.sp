* Amplifier bias generator
.subckt bias ibias vbnc vbpc iref_sink vdda vss

* input diode, gate line of every NMOS unit
XMB0 ibias ibias vss vss sg13_lv_nmos w=5u l=1u ng=5 as=0.87p ad=0.58p ps=7.74u pd=5.16u $ 5 units at 1 uA/um, gm/ID 18, Vgs near 0.30 V

* PMOS reference
XMB1 vbpx ibias vss vss sg13_lv_nmos w=1.1u l=1u ng=1 as=0.32p ad=0.32p ps=2.78u pd=2.78u $ 1.1 units, trimmed for 1.0 uA at tt under its cascode
XMB1C vbp vbpc vbpx vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ cascode against DIBL of XMB1; gate on vbpc, outside the vbp-vbnc loop, so the reference starts
XMBP vbp vbp vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 0.5 uA/um, weak inversion, long L for output resistance

* column sink reference
* The reference's drain is held by a regulated cascode and its mirror is cascoded on both sides, so the sink's
* current stays within 2.5% of 4 uA at every corner; a plain mirror read 15 to 41% high. The sink holds its gate
* through both samples, so vdda ripple on this line cancels in the CDS difference. XMRU starts the loop, which
* would otherwise rest at zero current.
XMR1 rx ibias vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u $ two bias units, 2 uA with rx held near their own Vgs
XMR1C rp rg rx vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ narrow, because its drain capacitance on rp is mirrored as 1 MHz ripple
XMRA rg rx vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one bias unit, holds rx against the ripple on rp
XMRP rpx rp vdda vdda sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ 2 uA diode, twice the output, so rp's own capacitance passes on half the ripple
XMRPC rp vbpc rpx vdda sg13_lv_pmos w=4u l=0.5u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ gives XMRP the drain voltage of XMRS
XMRS rsx rp vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 1 uA into the sink diode
XMRSC iref_sink vbpc rsx vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ output cascode, long so that its source follows vbpc as XMRPC's does although its drain stays still
XMRL rlx rp vdda vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 0.5 uA load of XMRA
XMRLC rg vbpc rlx vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ cascoded, so the load carries no ripple into rx
XMRU rg vbpc vdda vdda sg13_lv_pmos w=0.15u l=3u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u $ start-up trickle, 0.14 uA at slow; at l = 10u the operating point needed source stepping and failed at slow

* NMOS cascode gate
XMBN vbnc vbp vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 1 uA
XMBNC vbnc vbnc vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 0.19 V above the cascode Vgs at tt, so M7 keeps 4 kT/q hot

* PMOS cascode gate
XMB2 vbpc ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one unit, 1 uA
XMBPC vbpc vbpc vdda vdda sg13_lv_pmos w=0.3u l=0.7u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 0.13 V above the cascode Vsg, so M5 keeps 4 kT/q

.ends bias
