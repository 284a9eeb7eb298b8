loadstep: ldo_core, 100 uA to 50 mA and back with 1 us edges
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0 cext=0
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fb fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll ldo_core
* the output settles within 1 mV some 8 us after each edge at every corner, so 12 us at each
* load is enough; a 2 ns step over a shorter run keeps the edges as accurate as before
BLOAD vout 0 I=pwl(time, 0, 100u, 5u, 100u, 6u, 50m, 18u, 50m, 19u, 100u, 1, 100u)*tanh(max(v(vout),0)/0.05)
CEXT vout 0 {cext+1e-18}
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(xc.vg)
tran 1n 32u 0 2n
meas tran v0 avg v(vout) from=3u to=5u
* both extremes over both edges, because each edge can ring past the regulated value
meas tran vmin min v(vout) from=5u to=32u
meas tran vmax max v(vout) from=5u to=32u
meas tran vend avg v(vout) from=30u to=32u
let under = (v0-vmin)*1000
let over = (vmax-vend)*1000
let dev = max(under, over)
echo "deviation_mv = $&dev"
echo "undershoot_mv = $&under"
echo "overshoot_mv = $&over"

* charge the output capacitance lost in the first microsecond of the rising edge
let dvout = v0-v(vout)
meas tran area integ dvout from=5u to=6u
let deficit_pc = area*200p/1u*1e12
echo "charge_deficit_pc = $&deficit_pc"

* gate movement in the first 50 ns after the output has dipped 30 mV
let vdip = v0-0.03
meas tran tdip when v(vout)=$&vdip fall=1 from=5u
meas tran vg_dip find v(xc.vg) at=$&tdip
let t50 = tdip+50n
meas tran vg_50 find v(xc.vg) at=$&t50
let dvg = (vg_dip-vg_50)*1000
echo "vg_move_50ns_mv = $&dvg"

* release, from the mean over the last 2 us before it: the peak, and the lowest point after the peak
meas tran vrel avg v(vout) from=16u to=18u
meas tran vpeak max v(vout) from=18u to=32u
meas tran tpeak max_at v(vout) from=18u to=32u
meas tran vlow min v(vout) from=$&tpeak to=32u
let release_over = (vpeak-vrel)*1000
let release_dip = (vrel-vlow)*1000
echo "release_overshoot_mv = $&release_over"
echo "release_dip_mv = $&release_dip"
wrdata ls.txt v(vout) v(xc.vg)
.endc
.end
