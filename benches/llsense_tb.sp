llsense_tb: light-load flag thresholds, delay and current, in the regulation loop
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0

* LOOP
* ldo_core's blocks, with the flag's supply on its own ammeter
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XBIAS vin 0 vref enb itail iunit ibias2 ibias3 ibc ibl ibv bias
XEA vin 0 vref fb vout v1 vd vr itail iunit t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b
+ half halfb cal calb v1rst v1rstb v1holdb ea
XG2 vin 0 v1 v2 gain2
XBUF vin 0 v1 v2 vg vout ibias3 ibias2 passoff passon buffer
XPASS vin vg vout pass
VMLL vin vinll 0
VMBL ibl iblt 0
XDUT vinll 0 vg vout iblt ll llsense
XDIV vout fb 0 divider
XCOUT vout 0 cout
XV1L vin 0 vr ibv cal v1level
RBC vin ibc 10k

* NEXT STAGE
VDDD vddd 0 {vddd}
XDN vin vddd 0 ll lld lshift_dn

* LOAD
* 100 uA for 20 us, up to 6 mA and back at 30 mA/ms, then steps across the thresholds for the delay
BLOAD vout 0 I=pwl(time, 0, 100u, 20u, 100u, 220u, 6.1m, 420u, 100u, 440u, 100u, 440.1u, 6m, 460u, 6m, 460.1u, 100u, 1, 100u)*tanh(max(v(vout),0)/0.05)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(ll) v(lld) i(vmll) i(vmbl) v(vin) v(vddd)
tran 20n 480u 0 100n
let ll_half = 0.5*v(vin)[0]
meas tran t_fall when v(ll)=$&ll_half fall=1 from=20u
meas tran t_rise when v(ll)=$&ll_half rise=1 from=220u
let rise_ma = (0.1 + (t_fall-20u)/200u*6.0)
let fall_ma = (6.1 - (t_rise-220u)/200u*6.0)
let hyst = 100*(rise_ma-fall_ma)/rise_ma
echo "rise_threshold_ma = $&rise_ma"
echo "fall_threshold_ma = $&fall_ma"
echo "hysteresis_pct = $&hyst"
* the flag's own supply current and the bias output that feeds it, at 100 uA load and on the ramp
let iflag = i(vmll)+i(vmbl)
meas tran ill avg iflag from=10u to=20u
let ill_ua = ill*1e6
echo "static_ua = $&ill_ua"
meas tran iramp avg iflag from=20u to=420u
let iramp_ua = iramp*1e6
echo "ramp_average_ua = $&iramp_ua"
let vdhalf = 0.5*v(vddd)[0]
meas tran t_heavy when v(lld)=$&vdhalf fall=1 from=440u
meas tran t_light when v(lld)=$&vdhalf rise=1 from=460u
let delay_heavy = (t_heavy-440u)*1e6
let delay_light = (t_light-460.1u)*1e6
echo "delay_heavy_us = $&delay_heavy"
echo "delay_light_us = $&delay_light"
.endc
.end
