ea_trim: error amplifier with its bias and gain2 load, trim span in a servo loop
.include $ROOT/spice/bias.sp
.include $ROOT/spice/gain2.sp
.include $ROOT/spice/v1level.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=1 cb=0
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XBIAS vin 0 vref enb itail iunit ib2 ib3 ibc ibl ibv bias
XEA vin 0 vref fb vout v1 vd vr itail iunit t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb ea
XG2 vin 0 v1 v2 gain2
XV1L vin 0 vr ibv cal v1level
RG2 vin v2 100k
RB2 vin ib2 10k
RB3 vin ib3 10k
RBC vin ibc 10k
RBL vin ibl 10k
VOUT vout 0 1.2

* bench servo: FB is moved until V1 sits on VD, where both load sides see the same drain voltage
BSERVO fbs 0 V=0.5-200*(v(v1)-v(vd))
RSERVO fbs fb 10k

.control
set num_threads=1
option method=gear reltol=1e-4
save v(fb) v(vref) v(v1) v(vd)
* zero shift: code 16 with the half cell on
op
let zero = (v(fb)-v(vref))*1000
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
let top = (v(fb)-v(vref))*1000
set top_mv = $&top

* code 0, half cell off
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
op
let bottom = (v(fb)-v(vref))*1000

* a higher code raises the FB that balances the pair
let up = $top_mv - $zero_mv
let down = $zero_mv - bottom
let span = up
if down < up
  let span = down
end
echo "span_up_mv = $&up"
echo "span_down_mv = $&down"
echo "span_min_mv = $&span"
.endc
.end
