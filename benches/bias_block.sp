Bias generator alone: the sink reference current and the cascode gates
.include ../spice/bias.sp

Vvdda vdda 0 {vdd}
Iibias 0 ibias 5u

* sink reference into the sink's reference diode, XM1 of colsink
Viref iref_sink diode 0
Xdiode diode diode 0 0 sg13_hv_nmos w=16u l=4u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u

Xdut ibias vbnc vbpc iref_sink vdda 0 bias

.control
set num_threads=1
op
let iref_ua = 1e6*i(viref)
let vbnc_v = v(vbnc)
let vbpc_v = v(vbpc)
let vdda_vbpc_v = v(vdda) - v(vbpc)
echo "iref_ua = $&iref_ua"
echo "vbnc_v = $&vbnc_v"
echo "vbpc_v = $&vbpc_v"
echo "vdda_vbpc_v = $&vdda_vbpc_v"
.endc
.end
