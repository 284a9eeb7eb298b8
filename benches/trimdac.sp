trimdac: ldo_core in closed loop at codes 0, zero shift and 31
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=1 cb=0
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fb fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll ldo_core
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(vref) v(xc.xea.ina)
* zero shift: code 16 with the half cell on
op
let zero = (v(vref)-v(xc.xea.ina))*1000
set zero_mv = $&zero

* code 31, half cell off
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam hb=0
reset
op
let top = (v(vref)-v(xc.xea.ina))*1000
set top_mv = $&top

* code 0, half cell off
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
op
let bottom = (v(vref)-v(xc.xea.ina))*1000

* a higher code raises V(FB) in regulation, so both spans are positive for the intended DAC
let up = $zero_mv - $top_mv
let down = bottom - $zero_mv
echo "span_up_mv = $&up"
echo "span_down_mv = $&down"
echo "offset_zero_mv = $zero_mv"
.endc
.end
