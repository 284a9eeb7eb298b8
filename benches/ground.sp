ground: whole regulator in RUN at 50 mA load, ground current from a transient
.include $ROOT/spice/thuvel.sp
* supplies ramp in from zero, so the run starts from a consistent all-zero state
VIN vin 0 pwl(0 0 2u {vdd})
VDDD vddd 0 pwl(0 0 2u {vddd})
VREFS vrefs 0 pwl(0 0 2u 0.5)
RREF vrefs vref 10k
.include $ROOT/benches/ctrl.inc
VEN ens 0 pwl(0 0 10u 0 10.005u {vddd})
REN ens en 1k
VSENSE vss 0 0
XDUT vin vss vout vddd vref clk en ready tr0 tr1 tr2 tr3 tr4 thuvel
* 1 mA through the enable, 50 mA once READY is high (147.5 us, 151.5 us at slow_cold)
BLOAD vout 0 I=pwl(time, 0, 1m, 155u, 1m, 160u, 50m, 1, 50m)*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
* KLU and reltol as in the iq bench, which this one follows with a heavier load
option method=gear reltol=2e-3 klu
save v(vout) i(vin) i(vddd) i(vsense) v(ready)
tran 50n 175u 0 100n uic
meas tran ivin avg i(vin) from=170u to=175u
meas tran ivddd avg i(vddd) from=170u to=175u
meas tran ignd avg i(vsense) from=170u to=175u
meas tran vrun avg v(vout) from=170u to=175u
meas tran tready when v(ready)=0.6 rise=1
let iload = 50m*tanh(vrun/0.05)
let ignd_ua = (-ivin-iload)*1e6
* the ground pin carries the VDDD current as well
let ivss_ua = ignd*1e6
let ivddd_ua = -ivddd*1e6
let tready_us = tready*1e6
echo "ignd_ua = $&ignd_ua"
echo "ivss_ua = $&ivss_ua"
echo "ivddd_ua = $&ivddd_ua"
echo "vout_v = $&vrun"
echo "ready_us = $&tready_us"
.endc
.end
