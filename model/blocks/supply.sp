supply: VIN current in RUN at 100 uA and with EN low, regulator and supply monitor
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0
VIN vin 0 {vdd}
VDDD vddd 0 1.2
VREFS vrefs 0 0.5
RREF vrefs vref 10k
VSUP vin vsup 0
XC vsup 0 vout fb fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll ldo_core
XSG vsup vddd 0 vref rstbh tapok bp supgood
VLOAD vout vl 0
BLOAD vl 0 I=100u*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
option method=gear reltol=1e-4
save i(vsup) i(vload) v(vout)
op
let iq = i(vsup)-i(vload)
echo "iq_run = $&iq"
echo "vout_run = $&v(vout)"

* EN low: bias off, pass off
alter EPenb gain=1
alter EPpassoff gain=1
alter EPpasson gain=0
op
let ioff = i(vsup)
echo "i_off = $&ioff"
.endc
.end
