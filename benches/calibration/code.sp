calibration code: ldo_core in closed loop at RUN codes, with a bench-side current into V1
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=1 cb=0 ios=0
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fb fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll ldo_core
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)

* OFFSET
* the same current into V1 as in the calibration deck, so both see one input offset
IOS 0 v1 {ios}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vref) v(xc.xea.ina)
* POINTS
.endc
.end
