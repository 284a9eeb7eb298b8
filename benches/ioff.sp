ioff: whole regulator with EN low, supply currents from VIN and VDDD
.include $ROOT/spice/thuvel.sp
* supplies ramp in from zero, so the run starts from a consistent all-zero state
VIN vin 0 pwl(0 0 2u {vdd})
VDDD vddd 0 pwl(0 0 2u {vddd})
VREFS vrefs 0 pwl(0 0 2u 0.5)
RREF vrefs vref 10k
.include $ROOT/benches/ctrl.inc
VEN ens 0 0
REN ens en 1k
XDUT vin 0 vout vddd vref clk en ready tr0 tr1 tr2 tr3 tr4 thuvel
* The enable bench's load pulls the output to 0 V, as a powered-down load does. Without it the
* ramp leaves VOUT near 0.4 V and Cout decays through the divider for hundreds of microseconds.
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
option method=gear reltol=2e-3 klu
save v(vout) i(vin) i(vddd) v(ready)
tran 50n 40u 0 100n uic
meas tran ivin avg i(vin) from=30u to=40u
meas tran ivddd avg i(vddd) from=30u to=40u
meas tran ivin_early avg i(vin) from=20u to=30u
meas tran vout_off avg v(vout) from=30u to=40u
meas tran ready_max max v(ready) from=5u to=40u
* supplies deliver current out of their positive terminals
let ivin_ua = -ivin*1e6
let ivddd_ua = -ivddd*1e6
let ioff_ua = ivin_ua+ivddd_ua
let drift_na = (ivin_early-ivin)*1e9
echo "ioff_ua = $&ioff_ua"
echo "ivin_off_ua = $&ivin_ua"
echo "ivddd_off_ua = $&ivddd_ua"
echo "ivin_drift_na = $&drift_na"
echo "vout_off_v = $&vout_off"
echo "ready_off_v = $&ready_max"
.endc
.end
