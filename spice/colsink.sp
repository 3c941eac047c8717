* Column current sink
.subckt colsink col iref vss

* reference diode, 1 uA, L = 4 um for a flat output, gm/ID near 17 at tt: iref sits at 0.61 V tt, 0.69 V ss -20 C
XM1 iref iref vss vss sg13_hv_nmos w=16u l=4u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u

* sink, four fingers of the reference finger for 4 uA: Vdsat 0.13 V tt, 0.14 V ff 85 C
XM2 col iref vss vss sg13_hv_nmos w=64u l=4u ng=4 as=13.92p ad=9.28p ps=97.74u pd=65.16u

* estimated wire load of a long column line
Ccol col vss 1p
.ends colsink
