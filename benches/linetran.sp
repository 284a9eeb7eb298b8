linetran: ldo_core at 1 mA, VIN from 1.8 to 3.3 V and back with 1 us edges
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0
* the deck sets VIN itself, so the corner's own vdd is not used
VIN vin 0 pwl(0 1.8 5u 1.8 6u 3.3 25u 3.3 26u 1.8 45u 1.8)
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fb fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll ldo_core
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout)
tran 1n 45u 0 2n
meas tran v0 avg v(vout) from=4u to=5u
meas tran vout_min_v min v(vout) from=5u to=45u
meas tran vout_max_v max v(vout) from=5u to=45u
meas tran vhigh avg v(vout) from=24u to=25u
meas tran vend avg v(vout) from=44u to=45u
let line_mv = (vhigh-v0)*1000
echo "line_reg_mv = $&line_mv"
.endc
.end
