* 3T pixel, bench model
.subckt pixel3t vddpix rst row col pd vss

* photodiode, 2 um x 2 um n+ on substrate: 3.9 fF at 0 V, about 2.6 fF at 2 V reverse
XD1 vss pd dantenna l=2u w=2u

* storage capacitor, 31 fF: the kit diode leaks 0.2 nA (tt) to 0.8 nA (ff, 85 C) whatever its area,
* so pd needs this much capacitance to keep the dark drift over a line near 20 mV at tt
XC1 pd vss cap_cmim w=4.5u l=4.5u

* soft reset: gate and drain both on vddpix, so pd stops near vddpix - Vth(hv, body)
XM1 vddpix rst pd vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* source follower, 4 uA from the column sink, gm/ID near 12 at tt, Vgs 0.95 V with body effect
XM2 vddpix pd follow vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* row select, a switch in triode: w=1u drops about 11 mV at 4 uA
XM3 follow row col vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* estimated wire load
Cpd pd vss 1f
Cfollow follow vss 0.5f
.ends pixel3t
