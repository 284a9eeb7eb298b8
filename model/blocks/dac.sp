dac: input shift of the trim DAC in closed loop at 1 mA
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=1 cb=0
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fb fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll ldo_core
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vref) v(xc.xea.ina)

* zero shift: code 16 with the half cell on
op
let zero = v(vref)-v(xc.xea.ina)
echo "zero_v = $&zero"

* code 16 alone
alterparam hb=0
reset
op
let s16 = v(vref)-v(xc.xea.ina)
echo "code16_v = $&s16"

* code 31
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
reset
op
let s31 = v(vref)-v(xc.xea.ina)
echo "code31_v = $&s31"

* code 0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
op
let s0 = v(vref)-v(xc.xea.ina)
echo "code0_v = $&s0"
.endc
.end
