iq: whole regulator in RUN at 100 uA load, supply currents from a transient
.include $ROOT/spice/thuvel.sp
* supplies ramp in from zero, so the run starts from a consistent all-zero state
VIN vin 0 pwl(0 0 2u {vdd})
VDDD vddd 0 pwl(0 0 2u {vddd})
VREFS vrefs 0 pwl(0 0 2u 0.5)
RREF vrefs vref 10k
.include $ROOT/benches/ctrl.inc
VEN ens 0 pwl(0 0 10u 0 10.005u {vddd})
REN ens en 1k
XDUT vin 0 vout vddd vref clk en ready tr0 tr1 tr2 tr3 tr4 thuvel
BLOAD vout 0 I=100u*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
* KLU and a reltol of 2e-3 keep the whole-circuit run short (the enable bench gave the same 20
* codes at tt as at 1e-3, offsets within 0.1 uV, in three quarters of the time); the start is a
* power-on from zero
option method=gear reltol=2e-3 klu
save v(vout) i(vin) i(vddd) v(ready)
tran 50n 165u 0 100n uic
meas tran ivin avg i(vin) from=155u to=165u
meas tran ivddd avg i(vddd) from=155u to=165u
meas tran vrun avg v(vout) from=155u to=165u
meas tran tready when v(ready)=0.6 rise=1
* supplies deliver current out of their positive terminals
let iq = (-ivin-100u*tanh(vrun/0.05)-ivddd)*1e6
let ivddd_ua = -ivddd*1e6
echo "iq_ua = $&iq"
echo "ivddd_ua = $&ivddd_ua"
echo "vout_v = $&vrun"
.endc
.end
