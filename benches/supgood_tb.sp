supgood_tb: VIN, VDDD and VREF trips, supply current, ramps

.param vtop={vdd}

* VIN SWEEP
* Quasi-static: VIN rises to vdd in 1 ms and falls to 0.8 V from 1.2 to 2.2 ms.
VINA vina 0 pwl(0 0 1m {vtop} 1.2m {vtop} 2.2m 0.8)
VDDA vdda 0 {vddd}
XA vina vdda 0 vref rstba tapok_a bp_a supgood

* VDDD SWEEP
VINB vinb 0 {vdd}
VDDB vddb 0 pwl(0 0 1m {vddd} 1.2m {vddd} 2.2m 0.3)
XB vinb vddb 0 vref rstbb tapok_b bp_b supgood

* VREF SWEEP
* VREF rises to 0.5 V in 1 ms through the bandgap's 10 k. This instance's supplies give the current figures.
VINC vinc 0 {vdd}
VDDC vddc 0 {vddd}
VRC vrcin 0 pwl(0 0 1m 0.5)
RRC vrcin vrefc 10k
XC vinc vddc 0 vrefc rstbc tapok_c bp_c supgood

* RAMPS OF 100 US AND 10 MS
VINF vinf 0 pwl(0 0 100u {vtop})
XF vinf vdda 0 vref rstbf tapok_f bp_f supgood
VIND vind 0 pwl(0 0 10m {vtop})
XD vind vdda 0 vref rstbd tapok_d bp_d supgood

* VIN ABSENT
VINE vine 0 0
XE vine vdda 0 vref rstbe tapok_e bp_e supgood

* REFERENCE
VBG bg 0 0.5
RBG bg vref 10k

* LOADS
* Each RSTB drives a down shifter, an up shifter and 150 fF of wire and gates.
XLA1 vina vdda 0 rstba ya lshift_dn
XLA2 vdda vina 0 rstba 0 ua uba lshift_up
CLA rstba 0 150f
XLB1 vinb vddb 0 rstbb yb lshift_dn
XLB2 vddb vinb 0 rstbb 0 ub ubb lshift_up
CLB rstbb 0 150f
XLC1 vinc vddc 0 rstbc yc lshift_dn
CLC rstbc 0 150f
XLF1 vinf vdda 0 rstbf yf lshift_dn
CLF rstbf 0 150f
XLD1 vind vdda 0 rstbd yd lshift_dn
CLD rstbd 0 150f
XLE1 vine vdda 0 rstbe ye lshift_dn
CLE rstbe 0 150f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vina) v(rstba) v(vinb) v(vddb) v(rstbb) v(vinc) v(vrefc) v(rstbc) v(vinf) v(rstbf) v(vind) v(rstbd) v(rstbe) i(VINC) i(VDDC)
tran 0.1u 10.2m 0 2u

* EDGES
* RSTB is compared with half its own supply. Note that 'gt' is used because '>' redirects output.
let ea = v(rstba) - 0.5*v(vina)
let eb = v(rstbb) - 0.5*v(vinb)
let ec = v(rstbc) - 0.5*v(vinc)
let ef = v(rstbf) - 0.5*v(vinf)
let ed = v(rstbd) - 0.5*v(vind)
let n = length(ea)
let ha = ea gt 0
let hf = ef gt 0
let hd = ed gt 0
let edges_a = mean(abs(ha[1,n-1] - ha[0,n-2]))*(n-1)
let edges_f = mean(abs(hf[1,n-1] - hf[0,n-2]))*(n-1)
let edges_d = mean(abs(hd[1,n-1] - hd[0,n-2]))*(n-1)

* TRIPS
meas tran vin_rise find v(vina) when ea=0 rise=1
meas tran vin_fall find v(vina) when ea=0 fall=1 from=1.2m
meas tran vddd_rise find v(vddb) when eb=0 rise=1
meas tran vddd_fall find v(vddb) when eb=0 fall=1 from=1.2m
meas tran vref_rise find v(vrefc) when ec=0 rise=1
meas tran vin_rise_fast find v(vinf) when ef=0 rise=1
meas tran t_rise_fast when ef=0 rise=1
meas tran vin_rise_slow find v(vind) when ed=0 rise=1

* CURRENT AND ABSENT VIN
meas tran ivin avg i(VINC) from=1.8m to=2m
meas tran ivddd avg i(VDDC) from=1.8m to=2m
meas tran rstb_vin_off max v(rstbe) from=1u to=10.2m
let ivin_ua = -ivin*1e6
let ivddd_ua = -ivddd*1e6
let t_rise_fast_us = t_rise_fast*1e6

echo "vin_rise_v = $&vin_rise"
echo "vin_fall_v = $&vin_fall"
echo "vddd_rise_v = $&vddd_rise"
echo "vddd_fall_v = $&vddd_fall"
echo "vref_rise_v = $&vref_rise"
echo "vin_rise_100us_v = $&vin_rise_fast"
echo "rstb_100us_us = $&t_rise_fast_us"
echo "vin_rise_10ms_v = $&vin_rise_slow"
echo "edges_1ms = $&edges_a"
echo "edges_100us = $&edges_f"
echo "edges_10ms = $&edges_d"
echo "ivin_ua = $&ivin_ua"
echo "ivddd_ua = $&ivddd_ua"
echo "rstb_vin_off_v = $&rstb_vin_off"
.endc
.end
