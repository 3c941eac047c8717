* Level shifter, 1.2 V logic to vddpix
.subckt lvlshift in out outb vdda vddpix vss

* input inverter on vdda, minimum length
XM1 inb in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM2 inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* pull-downs, 4 um in two fingers: 1 um still flips at ss, 1.14 V, -20 C against 3.6 V, but takes 9 ns
XM3 outb in vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XM4 out inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

* cross-coupled loads, narrow and long so a 1.14 V pull-down wins the ratio
XM5 outb out vddpix vddpix sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM6 out outb vddpix vddpix sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends lvlshift
