recal_carry: tracking steps across mid-scale in RUN both ways, then a full-load step that aborts a step
.include $ROOT/spice/thuvel.sp
.include $ROOT/benches/recal/ctrl_short.inc

* SUPPLIES
VIN vin 0 pwl(0 0 2u {vdd})
VDDD vddd 0 pwl(0 0 2u {vddd})
VREFS vrefs 0 pwl(0 0 2u 0.5)
RREF vrefs vref 10k
VEN ens 0 pwl(0 0 10u 0 10.005u {vddd})
REN ens en 1k
XDUT vin 0 vout vddd vref clk en ready tr0 tr1 tr2 tr3 tr4 thuvel

* ERROR INJECTION
* A current into V1 acts as an input offset: 42 nA is about one LSB (1.0 to 1.2 LSB over the
* corners). -29 nA through the calibration moves the nominal offset of about +0.2 LSB to -0.5 LSB,
* so the search keeps code 15 and RUN starts at code 31. After READY the error rises by 0.8 LSB
* (step 1 moves 31 to 32), falls 0.8 LSB below its calibration level at 236 us (a later step moves
* 32 to 31 or lower), and rises by 2 LSB after step 4's last strobe, which a completed step 5 would
* correct. The steps start 4 us later at slow_cold, so the fall comes 6 us after the carry.
IOS 0 xdut.v1 pwl(0 -29n 160u -29n 161u 5n 236u 5n 237u -63n 339.5u -63n 340.5u 21n)

* LOAD
* Step 5 starts at 347.5 us at tt. The full load arrives 0.5 us before its last strobe (k = 31),
* 4.5 us before it at slow_cold, and is released 12 us later.
BLOAD vout 0 I=pwl(time, 0, 100u, 377u, 100u, 378u, 50m, 390u, 50m, 391u, 100u, 1, 100u)*tanh(max(v(vout),0)/0.05)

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
+ v(xdut.lld) v(xdut.vinokd) v(xdut.refi) v(xdut.xcore.xea.ina)
tran 50n 400u 0 100n uic
let logic_half = 0.5*v(vddd)[length(v(vddd))-1]
meas tran t_first when v(xdut.rcend)=$&logic_half rise=1
let first_us = t_first*1e6
echo "first_step_us = $&first_us"

* RUN CODE
let code_now = 2*((v(tr0) gt logic_half) + 2*(v(tr1) gt logic_half) + 4*(v(tr2) gt logic_half)
+ + 8*(v(tr3) gt logic_half) + 16*(v(tr4) gt logic_half)) + (v(xdut.halfd) lt logic_half)
let codes = vector(6)
let completed = vector(5)
let n = 0
while n < 6
  let t_code = t_first + n*40u - 0.5u
  meas tran code_at find code_now at=$&t_code
  let codes[n] = code_at
  if n < 5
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
let steps_completed = 0
let code_moves = 0
let n = 0
while n < 5
  let steps_completed = steps_completed + completed[n]
  let code_moves = code_moves + abs(codes[n+1] - codes[n])
  let n = n + 1
end
let run_code = codes[0]
echo "run_code = $&run_code"
echo "steps_completed = $&steps_completed"
echo "code_moves = $&code_moves"

* CARRY
* TRIM4 toggles exactly when the code crosses between 31 and 32, which switches all five DAC
* cells and HALF. VOUT's peak movement after the edge, against its mean over the 3 us before.
meas tran t_up when v(tr4)=$&logic_half rise=1 from=150u
let t_before = t_up - 3u
let t_edge = t_up - 0.2u
let t_after = t_up + 5u
meas tran v0 avg v(vout) from=$&t_before to=$&t_edge
meas tran vhi max v(vout) from=$&t_edge to=$&t_after
meas tran vlo min v(vout) from=$&t_edge to=$&t_after
let carry_up = max(vhi - v0, v0 - vlo)*1000
meas tran t_down when v(tr4)=$&logic_half fall=1 from=150u
let t_before = t_down - 3u
let t_edge = t_down - 0.2u
let t_after = t_down + 5u
meas tran v0 avg v(vout) from=$&t_before to=$&t_edge
meas tran vhi max v(vout) from=$&t_edge to=$&t_after
meas tran vlo min v(vout) from=$&t_edge to=$&t_after
let carry_down = max(vhi - v0, v0 - vlo)*1000
let up_us = t_up*1e6
let down_us = t_down*1e6
echo "carry_up_us = $&up_us"
echo "carry_up_mv = $&carry_up"
echo "carry_down_us = $&down_us"
echo "carry_down_mv = $&carry_down"

* ABORT
* The error before step 5, the code across it, and VOUT through the full-load step and its release
let t_start = t_first + 160u
let t_before = t_start - 3u
let t_edge = t_start - 0.5u
let residual = (v(xdut.refi) - v(xdut.xcore.xea.ina))*1000
meas tran error_before avg residual from=$&t_before to=$&t_edge
echo "abort_error_mv = $&error_before"
let abort_moves = abs(codes[5] - codes[4])
echo "abort_code_moves = $&abort_moves"
let abort_completed = completed[4]
echo "abort_step_completed = $&abort_completed"
meas tran v0 avg v(vout) from=372u to=377u
meas tran vlo min v(vout) from=377u to=400u
meas tran vhi max v(vout) from=377u to=400u
let deviation = max(v0 - vlo, vhi - v0)*1000
echo "abort_deviation_mv = $&deviation"
.endc
.end
