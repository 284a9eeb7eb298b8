enable: whole regulator with its sequencer, EN at 10 us, 1 mA load, then tracking steps in RUN
.include $ROOT/spice/thuvel.sp
* supplies ramp in from zero, so the run starts from a consistent all-zero state
VIN vin 0 pwl(0 0 2u {vdd})
VDDD vddd 0 pwl(0 0 2u {vddd})
VREFS vrefs 0 pwl(0 0 2u 0.5)
RREF vrefs vref 10k
* EN at VDDD level with a 5 ns edge, both EN and CLK through 1k
.include $ROOT/benches/recal/ctrl_short.inc
VEN ens 0 pwl(0 0 10u 0 10.005u {vddd})
REN ens en 1k
XDUT vin 0 vout vddd vref clk en ready tr0 tr1 tr2 tr3 tr4 thuvel
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)

* ERROR INJECTION
* The controller is built with a tracking step every 40 clocks, so the first step starts 40 us
* after READY, once the enable's own figures are taken. At 160 us a current into V1 adds an input
* error of about 2.5 LSB (42 nA is one LSB within 10 % at every corner), and three steps follow:
* two whole-LSB moves and one half-LSB move bring any error from 2 to 3 LSB inside the window.
* The run goes on past 160 us at the typical corner only, because the steps add about 110 s to a
* run, and the corners' windows and comparator errors have rows of their own over 20 samples.
IOS 0 xdut.v1 pwl(0 0 160u 0 161u 105n)
.control
set num_threads=1
* KLU and a reltol of 2e-3 keep the whole-circuit run short (the enable bench gave the same 20
* codes at tt as at 1e-3, offsets within 0.1 uV, in three quarters of the time); the start is a
* power-on from zero
option method=gear reltol=2e-3 klu
* rshunt gives every node a DC path at 1 pA/V: without it one mismatch sample at tt stopped at
* 0.67 us of the power-up, and the full-load step at slow_cold, with "timestep too small"
option rshunt=1e12
save v(vout) v(vref) v(xdut.refi) v(xdut.xcore.xea.ina) v(ready) v(tr0) v(tr1) v(tr2) v(tr3) v(tr4)
+ v(vddd) v(vin) v(xdut.halfd) v(xdut.rcend) v(xdut.lld) v(xdut.vinokd)
stop when time > 160.2u
tran 50n 312u 0 100n uic
meas tran vfinal avg v(vout) from=150u to=160u
let offv = v(xdut.refi)-v(xdut.xcore.xea.ina)
meas tran offset_avg avg offv from=150u to=160u
let lim = 0.01*vfinal
let err = abs(v(vout)-vfinal)
meas tran tset when err=$&lim cross=last from=10u to=160u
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

* TRACKING AFTER AN INJECTED ERROR
* {TRIM, not HALF} before each of the three steps and after the last; a step completes if both
* flags hold through it and the comparator stays powered to its last strobe
let vin_level = v(vin)[length(v(vin))-1]
if abs(vin_level - 2.5) lt 0.05
delete all
resume
let offv = v(xdut.refi)-v(xdut.xcore.xea.ina)
let logic_half = 0.5*v(vddd)[length(v(vddd))-1]
meas tran t_first when v(xdut.rcend)=$&logic_half rise=1
let code_now = 2*((v(tr0) gt logic_half) + 2*(v(tr1) gt logic_half) + 4*(v(tr2) gt logic_half)
+ + 8*(v(tr3) gt logic_half) + 16*(v(tr4) gt logic_half)) + (v(xdut.halfd) lt logic_half)
let codes = vector(4)
let steps_completed = 0
let n = 0
while n < 4
  let t_code = t_first + n*40u - 0.5u
  meas tran code_at find code_now at=$&t_code
  let codes[n] = code_at
  if n < 3
    let t_start = t_first + n*40u
    let t_update = t_start + 37.5u
    let t_strobe = t_start + 31.5u
    meas tran ll_low min v(xdut.lld) from=$&t_start to=$&t_update
    meas tran ok_low min v(xdut.vinokd) from=$&t_start to=$&t_update
    meas tran powered find v(xdut.rcend) at=$&t_strobe
    let steps_completed = steps_completed + (ll_low gt logic_half)*(ok_low gt logic_half)*(powered gt logic_half)
  end
  let n = n + 1
end
let code_moves = abs(codes[1]-codes[0]) + abs(codes[2]-codes[1]) + abs(codes[3]-codes[2])
echo "recal_steps_completed = $&steps_completed"
echo "recal_code_moves = $&code_moves"

* the injected error as the residual's change before the first step, and the residual once the
* steps are done, both as offsets at the ea's gates
let t_before = t_first - 5u
let t_last = t_first + 118.5u
let t_end = t_first + 123.5u
meas tran injected_avg avg offv from=$&t_before to=$&t_first
meas tran tracked_avg avg offv from=$&t_last to=$&t_end
let injected = (injected_avg - offset_avg)*1000
let tracked = abs(tracked_avg)*1000
let tracked_signed = tracked_avg*1000
echo "recal_injected_mv = $&injected"
echo "recal_residual_mv = $&tracked"
echo "recal_residual_signed_mv = $&tracked_signed"
end
.endc
.end
