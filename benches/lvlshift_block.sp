Level shifter alone: delays into the sampling switch gates
.include ../spice/lvlshift.sp

* supplies
Vvdda vdda 0 {vdd}
Vvddpix vddpix 0 {vddpix}
Vhalf half 0 {vdd/2}
Vhalfpix halfpix 0 {vddpix/2}

* input from the sequencer, high from 10 ns to 60 ns
Vin in 0 PULSE(0 {vdd} 10n 100p 100p 50n 200n)
Xdut in out outb vdda vddpix 0 lvlshift

* one sampling switch as its load, the NMOS gate on out and the PMOS gate on outb, column at 1.0 V
Vcol col 0 1.0
Xswitchn col out col 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xswitchp col outb col vddpix sg13_hv_pmos w=1u l=0.4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.save v(in) v(out) v(outb) v(half) v(halfpix)

.control
set num_threads=1
tran 10p 110n 0 10p

* time each output from the input's 50% to its own 50%
let logic_half = v(half)[0]
let pix_half = v(halfpix)[0]
meas tran out_rise trig v(in) val=logic_half rise=1 targ v(out) val=pix_half rise=1
meas tran out_fall trig v(in) val=logic_half fall=1 targ v(out) val=pix_half fall=1
meas tran outb_fall trig v(in) val=logic_half rise=1 targ v(outb) val=pix_half fall=1
meas tran outb_rise trig v(in) val=logic_half fall=1 targ v(outb) val=pix_half rise=1
let out_rise_ns = out_rise*1e9
let out_fall_ns = out_fall*1e9
let outb_rise_ns = outb_rise*1e9
let outb_fall_ns = outb_fall*1e9
let delay_ns = max(max(out_rise_ns, out_fall_ns), max(outb_rise_ns, outb_fall_ns))

echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
