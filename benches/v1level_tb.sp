v1level_tb: calibration level VR against V1 in RUN, ldo_core at 1 mA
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
save v(v1) v(vd) v(vr)

* RUN: V1 where gain2 holds the closed loop
op
let v1_run = v(v1)
let vd_run = v(vd)
set v1_run = "$&v1_run"
set vd_run = "$&vd_run"

* CAL: the copy powered, V1 free
alterparam cb=1
reset
op
let error = (v(vr) - $v1_run)*1000
let level = v(vr)
let vd_error = ($vd_run - $v1_run)*1000
echo "vr_v = $&level"
echo "vr_error_mv = $&error"
echo "vd_error_mv = $&vd_error"
.endc
.end
