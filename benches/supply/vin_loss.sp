supply order: VIN removed in RUN with VDDD and EN kept
.include $ROOT/spice/thuvel.sp
VIN vin 0 pwl(0 0 2u {vdd} 180u {vdd} 200u 0)
VDDD vddd 0 pwl(0 0 2u {vddd})
VREFS vrefs 0 pwl(0 0 2u 0.5)
RREF vrefs vref 10k
.include $ROOT/benches/ctrl.inc
VEN ens 0 pwl(0 0 5u 0 5.005u {vddd})
REN ens en 1k
XDUT vin 0 vout vddd vref clk en ready tr0 tr1 tr2 tr3 tr4 thuvel
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
* KLU and a reltol of 2e-3 keep the whole-circuit run short (the enable bench gave the same 20
* codes at tt as at 1e-3, offsets within 0.1 uV, in three quarters of the time); the start is a
* power-on from zero
option method=gear reltol=2e-3 klu
save v(vout) v(ready) v(vin)
tran 50n 400u 0 100n uic
meas tran tready when v(ready)=0.6 rise=1
meas tran tdrop when v(ready)=0.6 fall=1
meas tran ready_late max v(ready) from=220u to=400u
let tready_us = tready*1e6
let tdrop_us = tdrop*1e6
echo "ready_us = $&tready_us"
echo "ready_low_us = $&tdrop_us"
echo "ready_max_without_vin_v = $&ready_late"
.endc
.end
