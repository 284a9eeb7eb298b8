gate: VG against VOUT ramps, and the gate's slew after an FB step with VOUT held, 100 uA
.include $ROOT/benches/core_pins.inc
.include $ROOT/model/blocks/core.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0 rate=0 span=1n fbstep=0 lfb=1e9 cfb=1
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
* VOUT moves with VRAMP through a farad from its operating point, and FB with VSTEP where the
* inductor holds it at DC only
COUTH vout ramp 1
VRAMP ramp 0 pwl(0 0 200n 0 {200n+span} {rate*span} 1 {rate*span})
LFB fbt fb {lfb}
CFB fb step {cfb}
VSTEP step 0 pwl(0 0 200n 0 201n {fbstep} 1 {fbstep})
BLOAD vout 0 I=100u*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vg) v(vout)

* detectors, at two rates each way, with FB on the divider
alterparam lfb=1e-9
alterparam cfb=1e-18
foreach r -3e6 -8e6 3e6 8e6
  alterparam rate=$r
  alterparam span=60n
  reset
  tran 0.1n 300n
  foreach t 200e-9 205e-9 210e-9 215e-9 220e-9 225e-9 230e-9 240e-9 250e-9 260e-9 280e-9
    meas tran g find v(vg) at=$t
    echo "ramp $r $t $&g"
  end
end

* main path saturated by an FB step, VOUT held
alterparam lfb=1e9
alterparam cfb=1
alterparam rate=0
alterparam fbstep=-0.1
reset
tran 1n 1.2u
meas tran s0 find v(vg) at=400n
meas tran s1 find v(vg) at=1u
let sink_slope = (s1-s0)/600n
echo "sink_slope = $&sink_slope"
alterparam fbstep=0.1
reset
tran 1n 1.2u
meas tran r0 find v(vg) at=400n
meas tran r1 find v(vg) at=1u
let source_slope = (r1-r0)/600n
echo "source_slope = $&source_slope"
.endc
.end
