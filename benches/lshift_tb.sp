lshift_tb: level shifters up and down, forcing by RSTB, absent supplies

* SUPPLIES
VIN vin 0 {vdd}
VDDD vddd 0 {vddd}
VINF vinf 0 {vdd}
VINZ vinz 0 0
VDDDZ vdddz 0 {vddd}

* STIMULI
* A toggles at 1, 3 and 5 us and stays high while RSTB is low from 6 to 8 us.
VA ain 0 pwl(0 0 1u 0 1.005u {vddd} 3u {vddd} 3.005u 0 5u 0 5.005u {vddd})
RA ain a 100
VR rin 0 pwl(0 {vdd} 6u {vdd} 6.005u 0 8u 0 8.005u {vdd})
RR rin rstb 1k

* SHIFTERS UNDER TEST
XUP vddd vin 0 rstb a y yb lshift_up
XDN vin vddd 0 y ydn lshift_dn

* VDDD absent, RSTB low
XUPF 0 vinf 0 0 0 yf ybf lshift_up

* VIN absent: the input's driver is an inverter on the dead VIN
XDRV drvout 0 vinz vinz sg13_hv_pmos w=2u l=0.45u
XDRVN drvout 0 0 0 sg13_hv_nmos w=1u l=0.45u
XDNZ vinz vdddz 0 drvout ydnz lshift_dn

* LOADS
* Each output sees 50 fF of wire and three switch gates.
CY y 0 50f
CYB yb 0 50f
XLY1 0 y 0 0 sg13_hv_nmos w=2u l=0.45u
XLY2 0 y 0 0 sg13_hv_nmos w=2u l=0.45u
XLY3 0 y 0 0 sg13_hv_nmos w=2u l=0.45u
XLB1 0 yb 0 0 sg13_hv_nmos w=2u l=0.45u
XLB2 0 yb 0 0 sg13_hv_nmos w=2u l=0.45u
XLB3 0 yb 0 0 sg13_hv_nmos w=2u l=0.45u
CYD ydn 0 10f
CYDZ ydnz 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vin) v(vddd) v(a) v(y) v(yb) v(ydn) v(yf) v(ybf) v(ydnz) i(VIN) i(VDDD)
tran 0.2n 10u

* LEVELS
meas tran y_high find v(y) at=2.5u
meas tran y_low find v(y) at=4.5u
meas tran yb_high find v(yb) at=4.5u
meas tran y_forced find v(y) at=7.5u
meas tran yb_forced find v(yb) at=7.5u
meas tran y_vddd_off find v(yf) at=9.5u
meas tran yb_vddd_off find v(ybf) at=9.5u
meas tran ydn_high find v(ydn) at=2.5u
meas tran ydn_low find v(ydn) at=4.5u
meas tran ydn_vin_off find v(ydnz) at=9.5u
let vin_now = v(vin)[0]
let vddd_now = v(vddd)[0]
let yh = vin_now/2
let ah = vddd_now/2

* DELAYS
meas tran up_rise trig v(a) val=$&ah rise=1 targ v(y) val=$&yh rise=1
meas tran up_fall trig v(a) val=$&ah fall=1 targ v(y) val=$&yh fall=1
meas tran upb_fall trig v(a) val=$&ah rise=1 targ v(yb) val=$&yh fall=1
meas tran dn_rise trig v(y) val=$&yh rise=1 targ v(ydn) val=$&ah rise=1
meas tran dn_fall trig v(y) val=$&yh fall=1 targ v(ydn) val=$&ah fall=1
let y10 = 0.1*vin_now
let y90 = 0.9*vin_now
meas tran y_rise_time trig v(y) val=$&y10 rise=1 targ v(y) val=$&y90 rise=1
meas tran y_fall_time trig v(y) val=$&y90 fall=1 targ v(y) val=$&y10 fall=1

* STATIC CURRENT
meas tran ivin_a_low avg i(VIN) from=3.8u to=4.8u
meas tran ivin_a_high avg i(VIN) from=9u to=10u
meas tran ivddd_a_high avg i(VDDD) from=9u to=10u

let up_rise_ns = up_rise*1e9
let up_fall_ns = up_fall*1e9
let upb_fall_ns = upb_fall*1e9
let dn_rise_ns = dn_rise*1e9
let dn_fall_ns = dn_fall*1e9
let y_rise_ns = y_rise_time*1e9
let y_fall_ns = y_fall_time*1e9
let istatic_na = 1e9*max(abs(ivin_a_low), abs(ivin_a_high))
let ivddd_na = 1e9*abs(ivddd_a_high)
echo "y_high_v = $&y_high"
echo "y_low_v = $&y_low"
echo "yb_high_v = $&yb_high"
echo "y_forced_v = $&y_forced"
echo "yb_forced_v = $&yb_forced"
echo "y_vddd_off_v = $&y_vddd_off"
echo "yb_vddd_off_v = $&yb_vddd_off"
echo "ydn_high_v = $&ydn_high"
echo "ydn_low_v = $&ydn_low"
echo "ydn_vin_off_v = $&ydn_vin_off"
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "upb_fall_ns = $&upb_fall_ns"
echo "y_rise_ns = $&y_rise_ns"
echo "y_fall_ns = $&y_fall_ns"
echo "dn_rise_ns = $&dn_rise_ns"
echo "dn_fall_ns = $&dn_fall_ns"
echo "istatic_na = $&istatic_na"
echo "ivddd_na = $&ivddd_na"
.endc
.end
