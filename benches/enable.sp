enable: whole regulator with its sequencer, EN at 10 us, 1 mA load
.include $ROOT/spice/thuvel.sp
* supplies ramp in from zero, so the run starts from a consistent all-zero state
VIN vin 0 pwl(0 0 2u {vdd})
VDDD vddd 0 pwl(0 0 2u {vddd})
VREFS vrefs 0 pwl(0 0 2u 0.5)
RREF vrefs vref 10k
* EN at VDDD level with a 5 ns edge, both EN and CLK through 1k
.include $ROOT/benches/ctrl.inc
VEN ens 0 pwl(0 0 10u 0 10.005u {vddd})
REN ens en 1k
XDUT vin 0 vout vddd vref clk en ready tr0 tr1 tr2 tr3 tr4 thuvel
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
* KLU and a looser reltol keep the whole-circuit run near a minute; the start is a power-on from zero
option method=gear reltol=1e-3 klu
save v(vout) v(vref) v(xdut.refi) v(xdut.xcore.xea.ina) v(ready) v(tr0) v(tr1) v(tr2) v(tr3) v(tr4)
tran 50n 160u 0 100n uic
meas tran vfinal avg v(vout) from=150u to=160u
let offv = v(xdut.refi)-v(xdut.xcore.xea.ina)
meas tran offset_avg avg offv from=150u to=160u
let lim = 0.01*vfinal
let err = abs(v(vout)-vfinal)
meas tran tset when err=$&lim cross=last
let t_settle = (tset-10u)*1e6
let off = abs(offset_avg)*1000
let offs = offset_avg*1000
meas tran tready when v(ready)=0.6 rise=1
let tready_us = tready*1e6
meas tran b0 find v(tr0) at=155u
meas tran b1 find v(tr1) at=155u
meas tran b2 find v(tr2) at=155u
meas tran b3 find v(tr3) at=155u
meas tran b4 find v(tr4) at=155u
let code = (b0 gt 0.6)+2*(b1 gt 0.6)+4*(b2 gt 0.6)+8*(b3 gt 0.6)+16*(b4 gt 0.6)
echo "vout_v = $&vfinal"
echo "t_settle_us = $&t_settle"
echo "offset_mv = $&off"
echo "offset_signed_mv = $&offs"
echo "ready_us = $&tready_us"
echo "trim_code = $&code"

* output peak after enable, for the start-up review cases
meas tran vpeak max v(vout) from=10u to=160u
echo "vout_peak_v = $&vpeak"

* reference disturbance through its 10k over the whole sequence, against its level before EN
meas tran vref_idle avg v(vref) from=8u to=10u
meas tran vref_lo min v(vref) from=10u to=160u
meas tran vref_hi max v(vref) from=10u to=160u
let vref_dev = max(vref_idle-vref_lo, vref_hi-vref_idle)*1000
echo "vref_min_v = $&vref_lo"
echo "vref_dev_mv = $&vref_dev"

* datasheet data: the trimmed offset alone in mV, and the waveforms with the trim code as the
* weighted sum of the TRIM outputs
echo "$&offs" > offset.txt
let trim_now = (v(tr0) gt 0.6)+2*(v(tr1) gt 0.6)+4*(v(tr2) gt 0.6)+8*(v(tr3) gt 0.6)+16*(v(tr4) gt 0.6)
wrdata enable.txt v(vout) trim_now v(ready)
.endc
.end
