psr: ldo_core at 1 mA, ripple on VIN
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0
VIN vin 0 dc {vdd} ac 1
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fb fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll ldo_core
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(vin)
op
ac dec 20 100 10meg
let psr = -db(v(vout)/v(vin))
meas ac psr_1k_db find psr at=1e3
meas ac psr_100k_db find psr at=1e5
meas ac psr_min_db min psr from=100 to=10meg
wrdata psr.txt psr
.endc
.end
