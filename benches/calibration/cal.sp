calibration step: whole regulator with a bench-side offset current into V1
.param ios=0

* SUPPLIES
* Supplies ramp in from zero, so the run starts from a consistent all-zero state.
VIN vin 0 pwl(0 0 2u {vdd})
VDDD vddd 0 pwl(0 0 2u {vddd})
VREFS vrefs 0 pwl(0 0 2u 0.5)
RREF vrefs vref 10k
.include $ROOT/benches/ctrl.inc
VEN ens 0 pwl(0 0 5u 0 5.005u {vddd})
REN ens en 1k

XDUT vin 0 vout vddd vref clk en ready tr0 tr1 tr2 tr3 tr4 thuvel
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)

* OFFSET
* A current into the amplifier's V1 port acts as an input offset of ios/gm1. It sits outside the
* amplifier's subcircuit, so the same deck serves its schematic and its extracted netlist.
IOS 0 xdut.v1 {ios}

.control
set num_threads=1
* KLU and a looser reltol keep the whole-circuit run short, as in the enable bench; the start is a
* power-on from zero
option method=gear reltol=2e-3 klu
save v(vddd) v(tr0) v(tr1) v(tr2) v(tr3) v(tr4) v(xdut.v1) v(xdut.vr) v(xdut.strobed) v(xdut.cald)
* Calibration ends 5 + 3 + 48 + 21 clocks after time zero at tt and a few clocks later at slow_cold,
* where the monitor releases later. The run stops where CAL falls and goes on for 1 us, where the
* code is read.
stop when time > 40u when v(xdut.cald) < 0.3
tran 50n 100u 0 100n uic
let logic_half = 0.5*v(vddd)[length(v(vddd))-1]
meas tran t_end when v(xdut.cald)=$&logic_half fall=1
let t_code = t_end + 1u
delete all
stop when time > $&t_code
resume

* KEPT CODE
meas tran b0 find v(tr0) at=$&t_code
meas tran b1 find v(tr1) at=$&t_code
meas tran b2 find v(tr2) at=$&t_code
meas tran b3 find v(tr3) at=$&t_code
meas tran b4 find v(tr4) at=$&t_code
let code = (b0 gt logic_half)+2*(b1 gt logic_half)+4*(b2 gt logic_half)+8*(b3 gt logic_half)+16*(b4 gt logic_half)

* LAST TRIAL
* V1 - VR just before the fifth strobe is the integrated residual of the bit-0 trial.
meas tran t_last when v(xdut.strobed)=$&logic_half rise=5
let t_read = t_last - 20n
let difference = v(xdut.v1) - v(xdut.vr)
meas tran residual find difference at=$&t_read
echo "trim_code = $&code"
echo "residual_v = $&residual"
.endc
.end
