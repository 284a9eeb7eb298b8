calibration step: whole regulator with a bench-side offset on the error amplifier's REFI gate
.include $ROOT/spice/thuvel.sp
.param vos=0
* copy of the applied offset, printed with the code
VOSCOPY voscopy 0 {vos}
ROSCOPY voscopy 0 1meg
* supplies ramp in from zero, so the run starts from a consistent all-zero state
VIN vin 0 pwl(0 0 2u {vdd})
VDDD vddd 0 pwl(0 0 2u {vddd})
VREFS vrefs 0 pwl(0 0 2u 0.5)
RREF vrefs vref 10k
VCLK clks 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
RCLK clks clk 1k
VEN ens 0 pwl(0 0 5u 0 5.005u {vddd})
REN ens en 1k
XDUT vin 0 vout vddd vref clk en ready tr0 tr1 tr2 tr3 tr4 thuvel
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
* KLU and a looser reltol keep the whole-circuit run near a minute; the start is a power-on from zero
option method=gear reltol=1e-3 klu
save v(tr0) v(tr1) v(tr2) v(tr3) v(tr4) v(voscopy)
* calibration ends 5 + 3 + 24 + 21 clocks after time zero
tran 50n 56u 0 100n uic
meas tran b0 find v(tr0) at=55.8u
meas tran b1 find v(tr1) at=55.8u
meas tran b2 find v(tr2) at=55.8u
meas tran b3 find v(tr3) at=55.8u
meas tran b4 find v(tr4) at=55.8u
let code = (b0 gt 0.6)+2*(b1 gt 0.6)+4*(b2 gt 0.6)+8*(b3 gt 0.6)+16*(b4 gt 0.6)
meas tran vos_applied find v(voscopy) at=55.8u
let vos_mv = vos_applied*1000
echo "trim_code = $&code"
echo "offset_applied_mv = $&vos_mv"
.endc
.end
