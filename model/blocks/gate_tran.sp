gate: VG against a falling and a rising output, and held at the gate's slew limits, 100 uA and 50 mA
.include $ROOT/benches/core_pins.inc
.include $ROOT/model/blocks/core.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0 acc=0 vstep=0 trise=150n fbstep=0 sacc=0 iop=100u
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
* VOUT moves with VRAMP (a parabola of 5 ns pieces) and VHOLD through a farad from its operating
* point, and FB follows it on the divider, less VFB
COUTH vout ramp 1
VHOLD hold slow pwl(0 0 200n 0 {200n+trise} {vstep} 1 {vstep})
VRAMP ramp hold pwl(0 0 200e-9 0 205e-9 {-0.5*acc*25e-18} 210e-9 {-0.5*acc*100e-18} 215e-9 {-0.5*acc*225e-18} 220e-9 {-0.5*acc*400e-18} 225e-9 {-0.5*acc*625e-18} 230e-9 {-0.5*acc*900e-18} 235e-9 {-0.5*acc*1225e-18} 240e-9 {-0.5*acc*1600e-18} 245e-9 {-0.5*acc*2025e-18} 250e-9 {-0.5*acc*2500e-18} 255e-9 {-0.5*acc*3025e-18} 260e-9 {-0.5*acc*3600e-18} 265e-9 {-0.5*acc*4225e-18} 270e-9 {-0.5*acc*4900e-18} 275e-9 {-0.5*acc*5625e-18} 280e-9 {-0.5*acc*6400e-18} 1 {-0.5*acc*6400e-18})
* BSLOW adds an output whose slope grows slowly, for the detectors' onsets
BSLOW slow 0 V=-0.5*sacc*max(time-200e-9,0)*max(time-200e-9,0)
VFB fbt fb pwl(0 0 200n 0 201n {-fbstep} 1 {-fbstep})
BLOAD vout 0 I={iop}*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vg) v(vout) v(xbuf.dx) v(xbuf.dh)

* FALL, 100 UA
* detectors under a parabolic output, the shape of a load ramp that the loop has not met yet
foreach r 1e14 2.5e14
  alterparam acc=$r
  reset
  tran 0.2n 285n
  foreach t 200e-9 204e-9 208e-9 212e-9 216e-9 220e-9 224e-9 228e-9 232e-9 236e-9 240e-9 245e-9 250e-9 255e-9 260e-9 265e-9 270e-9 280e-9
    meas tran g find v(vg) at=$t
    echo "ramp $r $t $&g"
  end
end
alterparam acc=0

* Onset of the fall detector. The output falls with a slope that grows by 0.1 V/us each us, and
* the detector's diode node DX crosses 0.4 V where its twenty-fold mirror starts to sink. A
* detector that never gets there, or sits above it at rest, is reported as such.
alterparam sacc=0.1e12
reset
tran 2n 2.2u
meas tran dx_top max v(xbuf.dx) from=200n to=2.2u
meas tran dx_rest find v(xbuf.dx) at=200n
if dx_rest > 0.4
  echo "fall_onset 1 200e-9"
else
  if dx_top > 0.4
    meas tran tonset when v(xbuf.dx)=0.4 rise=1
    echo "fall_onset 1 $&tonset"
  else
    echo "fall_onset 0 2.2e-6"
  end
end
alterparam sacc=0

* A slow fall of 150 mV at 0.3 V/us, near the rate at which the output sags while the gate
* slews at the end of a load ramp
alterparam vstep=-0.15
alterparam trise=500n
reset
tran 2n 1.02u
foreach t 200e-9 300e-9 400e-9 500e-9 600e-9 700e-9 800e-9 900e-9 1e-6
  meas tran g find v(vg) at=$t
  echo "slow 500e-9 $t $&g"
end

* Main path at its sink limit, with the output stepped down by 150 mV in 150 ns and held
alterparam trise=150n
reset
tran 2n 1.72u
foreach t 200e-9 350e-9 500e-9 700e-9 900e-9 1.1e-6 1.3e-6 1.5e-6 1.7e-6
  meas tran g find v(vg) at=$t
  echo "hold -0.15 $t $&g"
end
alterparam vstep=0

* RISE, 50 MA
* Main path at its source limit. A rising output wakes the rise detector, which takes VG to VIN,
* so the source is taken with FB stepped up by 100 mV and the output held. From 50 mA the gate
* has a volt to rise before it nears VIN.
alterparam iop=50m
alterparam fbstep=0.1
reset
tran 2n 1.32u
foreach t 200e-9 350e-9 500e-9 700e-9 900e-9 1.1e-6 1.3e-6
  meas tran g find v(vg) at=$t
  echo "hold 0.1 $t $&g"
end
alterparam fbstep=0

* The release starts from the full load. Its output rises by some 40 mV in the first 150 ns
* and then climbs slowly while the gate moves, so the rise detector is fitted on that step, on a
* rise whose slope grows slowly and on a parabola.
alterparam vstep=0.04
reset
tran 2n 1.42u
foreach t 200e-9 250e-9 300e-9 350e-9 400e-9 450e-9 500e-9 550e-9 600e-9 650e-9 700e-9 750e-9 800e-9 900e-9 1e-6 1.1e-6 1.2e-6 1.3e-6 1.4e-6
  meas tran g find v(vg) at=$t
  echo "lift 0.04 $t $&g"
end
alterparam vstep=0

* Onset of the rise detector, on a rise mirroring the fall's: its diode node DH leaves VIN and
* crosses VIN - 0.4 V where its twenty-fold mirror starts to source.
alterparam sacc=-0.1e12
reset
tran 2n 1.62u
let dh_level = v(vin)[0] - 0.4
meas tran dh_low min v(xbuf.dh) from=200n to=1.62u
meas tran dh_rest find v(xbuf.dh) at=200n
if dh_rest < dh_level
  echo "rise_onset 1 200e-9"
else
  if dh_low < dh_level
    meas tran tonset when v(xbuf.dh)=$&dh_level fall=1
    echo "rise_onset 1 $&tonset"
  else
    echo "rise_onset 0 1.62e-6"
  end
end
foreach t 200e-9 300e-9 400e-9 500e-9 600e-9 700e-9 800e-9 900e-9 1e-6 1.05e-6 1.1e-6 1.15e-6 1.2e-6 1.25e-6 1.3e-6 1.35e-6 1.4e-6 1.45e-6 1.5e-6 1.55e-6 1.6e-6
  meas tran g find v(vg) at=$t
  echo "climb -0.1e12 $t $&g"
end
alterparam sacc=0

alterparam acc=-0.5e14
reset
tran 0.2n 300n
foreach t 200e-9 205e-9 210e-9 215e-9 220e-9 225e-9 230e-9 235e-9 240e-9 245e-9 250e-9 255e-9 260e-9 265e-9 270e-9 275e-9 280e-9 285e-9 290e-9 295e-9 300e-9
  meas tran g find v(vg) at=$t
  echo "ramp -0.5e14 $t $&g"
end
.endc
.end
