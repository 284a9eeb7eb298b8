mode_current: supply current that the tracking mode adds, at 100 uA load in RUN between steps
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0

* LOOP
* ldo_core's blocks, with the mode's own blocks on their own ammeters
* supplies ramp in from zero and the run starts from there, because the latches leave the
* operating point without a solution
VIN vin 0 pwl(0 0 2u {vdd})
VDDD vddd 0 pwl(0 0 2u {vddd})
VREFS vrefs 0 pwl(0 0 2u 0.5)
RREF vrefs vref 10k
XBIAS vin 0 vref enb itail iunit ibias2 ibias3 ibc ibl ibv bias
XEA vin 0 vref fb vout v1 vd vr itail iunit t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b
+ half halfb cal calb v1rst v1rstb v1holdb ea
XG2 vin 0 v1 v2 gain2
XBUF vin 0 v1 v2 vg vout ibias3 ibias2 passoff passon buffer
XPASS vin vg vout pass
XDIV vout fb 0 divider
XCOUT vout 0 cout
XV1L vin 0 vr ibv cal v1level
BLOAD vout 0 I=100u*tanh(max(v(vout),0)/0.05)

* LIGHT-LOAD FLAG AND ITS BIAS OUTPUT
VMLL vin vin_ll 0
VMBL ibl ibl_ll 0
XLL vin_ll 0 vg vout ibl_ll ll llsense

* SUPPLY MONITOR AND FLAG
XSG vin vddd 0 vref rstb tapok bp supgood
VMOK vin vin_ok 0
XOK vin_ok 0 vref tapok bp vinok vinok

* COMPARATORS
* comp is powered down as in RUN on IBIASC; the residual comparator, which biases itself, is
* powered from 100 to 120 us with its auto-zero on, for its current during a step.
XCMP vin 0 v1 vr strobe cmp calb ibc comp
VMRC vin vin_rc 0
XRC vin_rc 0 fb vref iunit raz razb rup rupb rwide rwideb strobe rcmp rcenb rcomp

* SHIFTERS OF THE MODE
* the four up shifters of the comparator's controls and the three down shifters of the flags and
* its decision, on their own ammeters
VMUP vin vin_up 0
VMUD vddd vddd_up 0
VRCEN rcen_in 0 pwl(0 0 100u 0 100.005u {vddd})
RRCEN rcen_in rcend 1k
VRAZ raz_in 0 pwl(0 0 100u 0 100.005u {vddd})
RRAZ raz_in razd 1k
XUPRC vddd_up vin_up 0 rstb rcend rcen rcenb lshift_up
XUPAZ vddd_up vin_up 0 rstb razd raz razb lshift_up
XUPUP vddd_up vin_up 0 rstb 0 rup rupb lshift_up
XUPWD vddd_up vin_up 0 rstb 0 rwide rwideb lshift_up
XUPS vddd vin 0 rstb 0 strobe strobeb lshift_up
VMDN vin vin_dn 0
VMDD vddd vddd_dn 0
XDNL vin_dn vddd_dn 0 ll lld lshift_dn
XDNV vin_dn vddd_dn 0 vinok vinokd lshift_dn
XDNQ vin_dn vddd_dn 0 rcmp rcmpd lshift_dn

.control
set num_threads=1
option method=gear reltol=1e-4 klu
save i(vmll) i(vmbl) i(vmok) i(vmrc) i(vmup) i(vmud) i(vmdn) i(vmdd) v(vout)

tran 20n 120u 0 100n uic

* BETWEEN STEPS
let iflag = i(vmll) + i(vmbl)
meas tran ll_ua avg iflag from=90u to=100u
meas tran ok_ua avg i(vmok) from=90u to=100u
meas tran rc_off avg i(vmrc) from=90u to=100u
let ishift = i(vmup) + i(vmud) + i(vmdn) + i(vmdd)
meas tran shift_ua avg ishift from=90u to=100u
let ll_ua = ll_ua*1e6
let ok_ua = ok_ua*1e6
let rc_off_na = rc_off*1e9
let shift_na = shift_ua*1e9
echo "flag_ua = $&ll_ua"
echo "supply_flag_ua = $&ok_ua"
echo "rcomp_off_na = $&rc_off_na"
echo "shifters_na = $&shift_na"
let static_ua = ll_ua + ok_ua + (rc_off_na + shift_na)*1e-3
echo "static_ua = $&static_ua"
meas tran vrun avg v(vout) from=90u to=100u
echo "vout_v = $&vrun"

* DURING A STEP
* the comparator is powered for 32 of every 65,536 clocks at the product period
meas tran rc_on avg i(vmrc) from=105u to=120u
let rc_on_ua = rc_on*1e6
echo "rcomp_on_ua = $&rc_on_ua"
let average_ua = static_ua + rc_on_ua*32/65536
echo "added_ua = $&average_ua"
.endc
.end
