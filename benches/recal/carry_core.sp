carry_core: ldo_core at 100 uA, RUN code 32 to 31 and back through the up shifters and the trim lines
.include $ROOT/spice/ldo_core.sp
.param cb=0

* CONTROL PINS
* as core_pins.inc, less the trim and half-cell lines, which come from the shifters below
EPcal pcal 0 vin 0 {cb}
RPcal pcal cal 10k
EPcalb pcalb 0 vin 0 {1-cb}
RPcalb pcalb calb 10k
EPv1rst pv1rst 0 vin 0 {0}
RPv1rst pv1rst v1rst 10k
EPv1rstb pv1rstb 0 vin 0 {1}
RPv1rstb pv1rstb v1rstb 10k
EPv1holdb pv1holdb 0 vin 0 {1}
RPv1holdb pv1holdb v1holdb 10k
EPpassoff ppassoff 0 vin 0 {0}
RPpassoff ppassoff passoff 10k
EPpasson ppasson 0 vin 0 {1}
RPpasson ppasson passon 10k
EPenb penb 0 vin 0 {0}
RPenb penb enb 10k

* LOOP
* soft-start in RUN, 100 uA load
VIN vin 0 {vdd}
VDDD vddd 0 {vddd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
VBYP pbyp 0 {vdd}
RBYP pbyp ssbyp 1k
RGND 0 ssgnd 1k
VFREE pfree 0 {vdd}
RFREE pfree ssfree 1k
XSS vin 0 vref refi ssgnd ssfree ssbyp softstart
XC vin 0 vout fb fb refi vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb
+ v1holdb passoff passon enb ibc iunit ll ldo_core
BLOAD vout 0 I=100u*tanh(max(v(vout),0)/0.05)

* CODE
* RUN code 32 is TRIM 10000 with HALF high, 31 is TRIM 01111 with HALF low, as thuvel drives them
VLO lo 0 pwl(0 0 20u 0 20.005u {vddd} 40u {vddd} 40.005u 0)
VHI hi 0 pwl(0 {vddd} 20u {vddd} 20.005u 0 40u 0 40.005u {vddd})
VRST rstb 0 {vdd}
XU0 vddd vin 0 rstb lo s0 s0b lshift_up
XU1 vddd vin 0 rstb lo s1 s1b lshift_up
XU2 vddd vin 0 rstb lo s2 s2b lshift_up
XU3 vddd vin 0 rstb lo s3 s3b lshift_up
XU4 vddd vin 0 rstb hi s4 s4b lshift_up
XTE vin 0 iunit s0 s1 s2 s3 s0b s1b s2b s3b s4b t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b trim_edge
XUH vddd vin 0 rstb hi half halfb lshift_up

.control
set num_threads=1
option method=gear reltol=1e-3 klu
tran 5n 60u 0 20n

* VOUT's peak movement after each edge, against its mean over the 5 us before, the half-LSB step
* itself included
meas tran v32 avg v(vout) from=15u to=20u
meas tran dmax max v(vout) from=20u to=39u
meas tran dmin min v(vout) from=20u to=39u
meas tran v31 avg v(vout) from=35u to=40u
meas tran umax max v(vout) from=40u to=60u
meas tran umin min v(vout) from=40u to=60u
let down_mv = max(dmax-v32, v32-dmin)*1000
let up_mv = max(umax-v31, v31-umin)*1000
let step_mv = (v32-v31)*1000
echo "down_mv = $&down_mv"
echo "up_mv = $&up_mv"
echo "step_mv = $&step_mv"
.endc
.end
