Column sink alone: the held gate against a step of vdda
.include ../spice/colsink.sp

* vdda steps up 100 mV at 3.0 us, inside the hold; the phases and the reference keep sources of their own
Vvdda vdda 0 PWL(0 {vdd} 3u {vdd} 3.01u {vdd + 0.1})
Vsr sr 0 PULSE(0 {vdd} 1.2u 2n 2n 0.8u 10u)
Vamp amp 0 PULSE(0 {vdd} 5.16u 2n 2n 0.5u 10u)
Iref 0 iref 1u
Vcol col 0 1.0

Xdut col iref sr amp vdda 0 colsink

* Start with the latch clear, as it powers up
.ic v(xdut.flag)=0

.save v(xdut.hold) i(vcol)

.control
set num_threads=1
tran 2n 4u 0 2n

* sink current while tracking, and the hold's step as sr opens the switch
meas tran sink_current find i(vcol) at=1.1u
meas tran hold_tracking find v(xdut.hold) at=1.1u
meas tran hold_start find v(xdut.hold) at=2.35u
meas tran hold_before find v(xdut.hold) at=2.95u
meas tran hold_after find v(xdut.hold) at=3.55u

* Take the drift of the 0.6 us before the step from the 0.6 us across it, so that only the step's share is left
let sink_ua = -1e6*sink_current
let hold_step_mv = 1e3*(hold_before - hold_tracking)
let drift = hold_before - hold_start
let hold_supply_ppm = 1e6*((hold_after - hold_before) - drift)/0.1
let hold_drift_uv = 1e6*drift
echo "sink_ua = $&sink_ua"
echo "hold_step_mv = $&hold_step_mv"
echo "hold_drift_uv = $&hold_drift_uv"
echo "hold_supply_ppm = $&hold_supply_ppm"
.endc
.end
