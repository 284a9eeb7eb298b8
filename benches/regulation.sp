regulation: ldo_core line and load regulation at DC
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0
VIN vin 0 dc {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fb fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll ldo_core
* the load follows VSET in amperes, so a DC sweep can step it
VSET vset 0 dc 50m
BLOAD vout 0 I=v(vset)*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout)

* LINE, 50 mA
dc VIN 1.8 3.3 0.05
let last = length(v(vout))-1
* the sweep points are 1.8 V plus whole steps
let vin_low = 1.8
let vin_high = 1.8+0.05*last
let vout_low = v(vout)[0]
let vout_high = v(vout)[last]
let line_mv_v = (vout_high-vout_low)/(vin_high-vin_low)*1000
echo "line_regulation_mv_per_v = $&line_mv_v"
echo "line_vin_low_v = $&vin_low"
echo "line_vin_high_v = $&vin_high"

* LOAD, at the corner's VIN
dc VSET 100u 50m 0.998m
let last = length(v(vout))-1
let iload_light = 100u
let iload_heavy = 100u+0.998m*last
let vout_light = v(vout)[0]
let vout_heavy = v(vout)[last]
let load_mv = (vout_heavy-vout_light)*1000
let load_mv_ma = load_mv/((iload_heavy-iload_light)*1000)
echo "load_change_mv = $&load_mv"
echo "load_regulation_mv_per_ma = $&load_mv_ma"
let heavy_ma = iload_heavy*1000
echo "load_heavy_ma = $&heavy_ma"
.endc
.end
