gate: VG against a falling and a rising output, and held at the gate's slew limits, 100 uA
.include $ROOT/benches/core_pins.inc
.include $ROOT/model/blocks/core.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0 acc=0 vstep=0 trise=150n fbstep=0 sacc=0
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
* VOUT moves with VRAMP (a parabola of 5 ns pieces) and VHOLD through a farad from its operating
* point, and FB follows it on the divider, less VFB
COUTH vout ramp 1
VHOLD hold slow pwl(0 0 200n 0 {200n+trise} {vstep} 1 {vstep})
VRAMP ramp hold pwl(0 0 200e-9 0 205e-9 {-0.5*acc*25e-18} 210e-9 {-0.5*acc*100e-18} 215e-9 {-0.5*acc*225e-18} 220e-9 {-0.5*acc*400e-18} 225e-9 {-0.5*acc*625e-18} 230e-9 {-0.5*acc*900e-18} 235e-9 {-0.5*acc*1225e-18} 240e-9 {-0.5*acc*1600e-18} 245e-9 {-0.5*acc*2025e-18} 250e-9 {-0.5*acc*2500e-18} 255e-9 {-0.5*acc*3025e-18} 260e-9 {-0.5*acc*3600e-18} 265e-9 {-0.5*acc*4225e-18} 270e-9 {-0.5*acc*4900e-18} 275e-9 {-0.5*acc*5625e-18} 280e-9 {-0.5*acc*6400e-18} 1 {-0.5*acc*6400e-18})
* BSLOW adds a fall whose slope grows slowly, for the fall detector's onset
BSLOW slow 0 V=-0.5*sacc*max(time-200e-9,0)*max(time-200e-9,0)
VFB fbt fb pwl(0 0 200n 0 201n {-fbstep} 1 {-fbstep})
BLOAD vout 0 I=100u*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vg) v(vout) v(xbuf.dx)

* detectors under a parabolic output, the shape of a load ramp that the loop has not met yet
foreach r 1e14 2.5e14 -0.5e14 -1e14
  alterparam acc=$r
  reset
  tran 0.2n 285n
  foreach t 200e-9 204e-9 208e-9 212e-9 216e-9 220e-9 224e-9 228e-9 232e-9 236e-9 240e-9 245e-9 250e-9 255e-9 260e-9 265e-9 270e-9 280e-9
    meas tran g find v(vg) at=$t
    echo "ramp $r $t $&g"
  end
end

* Onset of the fall detector. The output falls with a slope that grows by 0.1 V/us each us, and
* the detector's diode node DX crosses 0.4 V where its twenty-fold mirror starts to sink.
set onset_acc = 0.1e12
alterparam sacc=$onset_acc
reset
tran 2n 2.2u
meas tran tonset when v(xbuf.dx)=0.4 rise=1
let sonset = $onset_acc*(tonset-200e-9)
echo "onset $&sonset"
alterparam sacc=0

* A slow fall of 150 mV at 0.3 V/us, near the rate at which the output sags while the gate
* slews at the end of a load ramp
* Main path at its limits. The sink is taken with the output stepped down by 150 mV in 150 ns
* and held. A rising output wakes the rise detector, which takes VG to VIN, so the source is
* taken with FB stepped up by 100 mV and the output held.
alterparam acc=0
alterparam vstep=-0.15
foreach rise 500e-9
  alterparam trise=$rise
  reset
  tran 2n 1.02u
  foreach t 200e-9 300e-9 400e-9 500e-9 600e-9 700e-9 800e-9 900e-9 1e-6
    meas tran g find v(vg) at=$t
    echo "slow $rise $t $&g"
  end
end
alterparam trise=150n
reset
tran 2n 1.72u
foreach t 200e-9 350e-9 500e-9 700e-9 900e-9 1.1e-6 1.3e-6 1.5e-6 1.7e-6
  meas tran g find v(vg) at=$t
  echo "hold -0.15 $t $&g"
end
alterparam vstep=0
alterparam fbstep=0.1
reset
tran 2n 1.72u
foreach t 200e-9 350e-9 500e-9 700e-9 900e-9 1.1e-6 1.3e-6 1.5e-6 1.7e-6
  meas tran g find v(vg) at=$t
  echo "hold 0.1 $t $&g"
end
.endc
.end
