recal_steps: tracking steps at light load, two quiet steps, then load and line edges before strobes
.include $ROOT/spice/thuvel.sp
.include $ROOT/benches/recal/ctrl_short.inc
.param vfar={vdd < 2.55 ? 3.3 : 1.8}

* SUPPLIES
* VIN steps to the far end of its range and back with 1 us edges in steps 8 and 9.
VIN vin 0 pwl(0 0 2u {vdd} 475u {vdd} 476u {vfar} 523.5u {vfar} 524.5u {vdd})
VDDD vddd 0 pwl(0 0 2u {vddd})
VREFS vrefs 0 pwl(0 0 2u 0.5)
RREF vrefs vref 10k
VEN ens 0 pwl(0 0 10u 0 10.005u {vddd})
REN ens en 1k
XDUT vin 0 vout vddd vref clk en ready tr0 tr1 tr2 tr3 tr4 thuvel

* LOAD
* READY rises at 147.5 us and step n starts 40n us later, so step 1 at 187.5 us, with strobes k us
* into a step for k = 5, 7, 9, 11, 15 ... 31. Every edge ends 0.5 to 4 us before a strobe.
*   steps 1 and 3: quiet, at 100 uA and at 2 mA, just under the light-load threshold
*   step 4: 2 mA to 100 uA, ends 0.5 us before strobe 5
*   step 5: 100 uA to 0.9 mA, ends 2 us before strobe 15
*   step 6: 0.9 mA to 100 uA, ends 4 us before strobe 31
*   step 7: 100 uA to 2 mA, ends 1 us before strobe 25
*   steps 8 and 9: at 1 mA, VIN to the far end, ends 0.5 us before strobe 9, and back, ends 4 us
*   before strobe 21
* The load changes between steps only after a step's update clock. At 2 mA the light-load flag
* fell on VIN's 0.8 V/us fall and aborted step 9, so the line edges run at 1 mA.
BLOAD vout 0 I=pwl(time, 0, 100u, 226u, 100u, 227u, 2m, 311u, 2m, 312u, 100u, 359.5u, 100u,
+ 360.5u, 0.9m, 413.5u, 0.9m, 414.5u, 100u, 450.5u, 100u, 451.5u, 2m, 465.5u, 2m, 466.5u, 1m, 1, 1m)
+ *tanh(max(v(vout),0)/0.05)

.control
set num_threads=1
* KLU and a reltol of 2e-3 keep the whole-circuit run short (the enable bench gave the same 20
* codes at tt as at 1e-3, offsets within 0.1 uV, in three quarters of the time); the start is a
* power-on from zero
option method=gear reltol=2e-3 klu
* rshunt gives every node a DC path at 1 pA/V: without it one mismatch sample at tt stopped at
* 0.67 us of the power-up, and the full-load step at slow_cold, with "timestep too small"
option rshunt=1e12
save v(vout) v(ready) v(vddd) v(tr0) v(tr1) v(tr2) v(tr3) v(tr4) v(xdut.halfd) v(xdut.rcend)
+ v(xdut.lld) v(xdut.vinokd)
tran 50n 553u 0 100n uic
let logic_half = 0.5*v(vddd)[length(v(vddd))-1]

* STEP TIMES
meas tran t_first when v(xdut.rcend)=$&logic_half rise=1
let first_us = t_first*1e6
echo "first_step_us = $&first_us"

* RUN CODE
* {TRIM, not HALF} before each step, and after the last
let code_now = 2*((v(tr0) gt logic_half) + 2*(v(tr1) gt logic_half) + 4*(v(tr2) gt logic_half)
+ + 8*(v(tr3) gt logic_half) + 16*(v(tr4) gt logic_half)) + (v(xdut.halfd) lt logic_half)
let codes = vector(10)
let completed = vector(9)
let n = 0
while n < 10
  let t_code = t_first + n*40u - 0.5u
  meas tran code_at find code_now at=$&t_code
  let codes[n] = code_at
  if n < 9
    * a step completes if both flags hold through it and the comparator stays powered to its last strobe
    let t_start = t_first + n*40u
    let t_update = t_start + 37.5u
    let t_strobe = t_start + 31.5u
    meas tran ll_low min v(xdut.lld) from=$&t_start to=$&t_update
    meas tran ok_low min v(xdut.vinokd) from=$&t_start to=$&t_update
    meas tran powered find v(xdut.rcend) at=$&t_strobe
    let completed[n] = (ll_low gt logic_half) * (ok_low gt logic_half) * (powered gt logic_half)
  end
  let n = n + 1
end
let quiet_moves = abs(codes[1] - codes[0]) + abs(codes[3] - codes[2])
let quiet_steps = completed[0] + completed[2]
let edge_moves = 0
let edge_steps = 0
let n = 3
while n < 9
  let edge_moves = edge_moves + abs(codes[n+1] - codes[n])
  let edge_steps = edge_steps + completed[n]
  let n = n + 1
end
let steps_completed = quiet_steps + completed[1] + edge_steps
let code_moves = quiet_moves + abs(codes[2] - codes[1]) + edge_moves
echo "steps_completed = $&steps_completed"
echo "code_moves = $&code_moves"
let first_code = codes[0]
let last_code = codes[9]
echo "first_code = $&first_code"
echo "last_code = $&last_code"

* QUIET STEPS
* VOUT from each quiet step's start to its update, against its mean over the 5 us before
let t_start = t_first
let t_before = t_start - 5u
let t_end = t_start + 38.1u
meas tran v0 avg v(vout) from=$&t_before to=$&t_start
meas tran vhi max v(vout) from=$&t_start to=$&t_end
meas tran vlo min v(vout) from=$&t_start to=$&t_end
let quiet_light = max(vhi - v0, v0 - vlo)*1000
let t_start = t_first + 80u
let t_before = t_start - 5u
let t_end = t_start + 38.1u
meas tran v0 avg v(vout) from=$&t_before to=$&t_start
meas tran vhi max v(vout) from=$&t_start to=$&t_end
meas tran vlo min v(vout) from=$&t_start to=$&t_end
let quiet_under = max(vhi - v0, v0 - vlo)*1000
let quiet = max(quiet_light, quiet_under)
echo "quiet_light_mv = $&quiet_light"
echo "quiet_under_threshold_mv = $&quiet_under"
echo "quiet_mv = $&quiet"
echo "quiet_steps = $&quiet_steps"
echo "quiet_moves = $&quiet_moves"

* EDGE STEPS
echo "edge_steps = $&edge_steps"
echo "edge_moves = $&edge_moves"
.endc
.end
