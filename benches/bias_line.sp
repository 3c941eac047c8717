* Chip bias line
* One output of a plain, uncascoded PMOS mirror on vdda feeds the ibias pin, as the chip's bias mirror will. Its
* output follows vdda through its drain conductance and gate capacitance, so the macro sees the ripple that a real
* bias line brings. L = 1 um is the shortest, and so the weakest, source that the macro accepts.
.subckt bias_line out reference vdda
XMD reference reference vdda vdda sg13_lv_pmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ reference diode, 5 uA from the chip's current reference
XMO out reference vdda vdda sg13_lv_pmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ one output, 5.1 uA into the pin at tt
.ends bias_line
