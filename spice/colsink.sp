* Column current sink
.subckt colsink col iref sr amp vdda vss

* reference diode, 1 uA, L = 4 um for a flat output, gm/ID near 17 at tt: iref sits at 0.61 V tt, 0.69 V ss -20 C
XM1 iref iref vss vss sg13_hv_nmos w=16u l=4u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u

* Hold the sink's gate from sr rising to amp rising, and track the reference otherwise. The hold spans both
* samples and starts 0.8 us before the reset sample, so the column has settled to the held current at both samples:
* the sink then carries one current through both, and whatever the reference carried when the hold began (its share
* of ibias and vdda ripple, strays on iref, the switch's injection) cancels in the CDS difference.

* hold latch: sr sets it, amp clears it
* The latch must power up cleared (tracking), because the macro has no power-on signal and the first line's
* samples need a sink current. Keep flag's pull-up weak and flagb's strong, so that flagb rises with vdda and holds
* flag low.
XMS flagb sr vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.86u pd=1.86u $ sets the hold, overrides XMFP
XMR flag amp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.86u pd=1.86u $ clears the hold, overrides XMBP
XMFN flagb flag vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.26u pd=1.26u $ minimum
XMFP flagb flag vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.26u pd=1.26u $ strong enough to lift flagb with vdda at power-up, weak against XMS
XMBN flag flagb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.96u pd=0.96u $ holds flag low at power-up
XMBP flag flagb vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.96u pd=0.96u $ weakest device of the latch, so flag powers up low

* track switch
* Put the PMOS's well on iref, not vdda, so that no junction couples vdda onto the held gate.
XMTN iref flagb hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.26u pd=1.26u $ minimum; passes nothing above 0.64 V at ss -20 C
XMTP iref flag hold iref sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.86u pd=1.86u $ carries the gate to 0.69 V at ss -20 C, where the NMOS cannot

* sink, four fingers of the reference finger for 4 uA: Vdsat 0.13 V tt, 0.14 V ff 85 C
XM2 col hold vss vss sg13_hv_nmos w=64u l=4u ng=4 as=13.92p ad=9.28p ps=97.74u pd=65.16u

* hold capacitor
* The sink's own gate, 0.61 pF, held alone: 2 fF of stray from vdda took the rejection at 1.167 MHz to 40.2 dB at
* slow, and the sink's gate-drain capacitance moved it 2.8 mV for 100 mV of column. Five times the gate keeps both
* a fifth as large.
XCH hold vss cap_cmim w=40u l=40u $ 2.4 pF, five times the sink's gate

.ends colsink
