comp_tb: comparator decisions, offset, delay, kickback, input capacitance, power-down

.param vcm=0.65

* SUPPLIES
VIN vin 0 {vdd}
VINA vina 0 {vdd}
VDDD vddd 0 {vddd}
IREF iref 0 1u

* BIAS SOURCE
* A PMOS mirror from VIN stands in for the bias block's output, one branch per comparator.
XPBD iref iref vin vin sg13_hv_pmos w=2u l=4u
XPBA ibias_src iref vin vin sg13_hv_pmos w=2u l=4u
VIBA ibias_src ibias_a 0
XPBB ibias_b iref vin vin sg13_hv_pmos w=2u l=4u
XPBC ibias_c iref vin vin sg13_hv_pmos w=2u l=4u
XPBL ibias_l iref vin vin sg13_hv_pmos w=2u l=4u
XPBH ibias_h iref vin vin sg13_hv_pmos w=2u l=4u
XPBE ibias_e iref vin vin sg13_hv_pmos w=2u l=4u

* CONTROL
* ENB falls at 1 us and rises again at 40 us. STROBE is high for 0.5 us of every 1 us, four times from 2 us,
* and STROBEB 34 times for the offset ramp.
VENB enbin 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 40u 0 40.01u {vdd})
RENB enbin enb 1k
VSTR strin 0 pulse(0 {vdd} 2u 5n 5n 0.5u 1u 4)
RSTR strin strobe 1k
VSTB stbin 0 pulse(0 {vdd} 2u 5n 5n 0.5u 1u 34)
RSTB stbin strobeb 1k

* DECISIONS
* Instance A has its own supply for the current figures.
* V1 - VR is +2 mV for the strobes at 2 and 3 us and -2 mV for those at 4 and 5 us, at three common modes.
VA va 0 pwl(0 {vcm+2m} 3.9u {vcm+2m} 3.91u {vcm-2m})
VAD vad 0 {vcm}
XA vina 0 va vad strobe outa enb ibias_a comp
XDA vina vddd 0 outa outda lshift_dn
VL vl 0 pwl(0 0.302 3.9u 0.302 3.91u 0.298)
VLD vld 0 0.3
XL vin 0 vl vld strobe outl enb ibias_l comp
XDL vin vddd 0 outl outdl lshift_dn
VH vh 0 pwl(0 1.002 3.9u 1.002 3.91u 0.998)
VHD vhd 0 1.0
XH vin 0 vh vhd strobe outh enb ibias_h comp
XDH vin vddd 0 outh outdh lshift_dn

* OFFSET
* V1 - VR ramps from -8 mV at 0.5 mV/us, so each strobe decides 0.5 mV above the one before.
VB vb 0 pwl(0 {vcm-8m} 2u {vcm-8m} 36u {vcm+9m})
VBD vbd 0 {vcm}
XB vin 0 vb vbd strobeb outb enb ibias_b comp
XDB vin vddd 0 outb outdb lshift_dn

* KICKBACK
* V1 is a 0.5 pF node behind 1 G, VR a 0.2 pF node behind 100 k, both at the common mode. As in CAL,
* V1 is reset to the common mode after the comparator is enabled and released 0.1 us before the strobe.
VC vc 0 {vcm}
RC1 vc v1c 1G
VRST rst 0 pwl(0 1 1.9u 1 1.91u 0)
SRST v1c vc rst 0 reset
.model reset sw(vt=0.5 ron=1k roff=1e15)
CC1 v1c 0 0.5p
RCD vc vdc 100k
CCD vdc 0 0.2p
XC vin 0 v1c vdc strobe outc enb ibias_c comp
XDC vin vddd 0 outc outdc lshift_dn

* INPUT CAPACITANCE
* Enabled and in reset, with a 1 V AC drive on V1 alone.
VE ve 0 dc {vcm} ac 1
VED ved 0 {vcm}
VENE enbe 0 0
XE vin 0 ve ved 0 oute enbe ibias_e comp

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vin) v(vddd) v(strobe) v(outa) v(outda) v(outl) v(outh) v(outb) v(v1c) v(vdc) i(VINA) i(VIBA) i(VE)
tran 5n 45u 0 50n

* DECISIONS
meas tran out_pos find v(outa) at=2.45u
meas tran out_neg find v(outa) at=4.45u
meas tran outl_pos find v(outl) at=2.45u
meas tran outl_neg find v(outl) at=4.45u
meas tran outh_pos find v(outh) at=2.45u
meas tran outh_neg find v(outh) at=4.45u
meas tran glitch max v(outa) from=4u to=4.5u
let vhalf = v(vin)[0]/2
let dhalf = v(vddd)[0]/2
let ok_pos = (out_pos gt vhalf) + (outl_pos gt vhalf) + (outh_pos gt vhalf)
let ok_neg = (out_neg lt vhalf) + (outl_neg lt vhalf) + (outh_neg lt vhalf)
let decisions_ok = ok_pos + ok_neg

* DELAY
meas tran t_out trig v(strobe) val=$&vhalf rise=1 targ v(outa) val=$&vhalf rise=1
meas tran t_outd trig v(strobe) val=$&vhalf rise=1 targ v(outda) val=$&dhalf rise=1

* OFFSET
meas tran t_flip when v(outb)=$&vhalf rise=1
let strobe_at = floor(t_flip*1e6)
let offset = -8 + 0.5*(strobe_at - 2) - 0.25

* KICKBACK
meas tran v1_before find v(v1c) at=1.99u
meas tran v1_after find v(v1c) at=2.49u
meas tran v1_max max v(v1c) from=1.99u to=2.5u
meas tran v1_min min v(v1c) from=1.99u to=2.5u
let kick_peak = 1e3*max(abs(v1_max - v1_before), abs(v1_min - v1_before))
let kick_step = 1e3*abs(v1_after - v1_before)

* CURRENT
meas tran ion avg i(VINA) from=2u to=4u
meas tran ioff avg i(VINA) from=42u to=45u
meas tran iboff avg i(VIBA) from=42u to=45u
let ion_ua = -ion*1e6
let ioff_na = -ioff*1e9
let ibias_off_na = iboff*1e9

let t_out_ns = t_out*1e9
let t_outd_ns = t_outd*1e9
echo "decisions_ok = $&decisions_ok"
echo "glitch_v = $&glitch"
echo "delay_ns = $&t_out_ns"
echo "delay_vddd_ns = $&t_outd_ns"
echo "offset_mv = $&offset"
echo "kickback_peak_mv = $&kick_peak"
echo "kickback_mv = $&kick_step"
echo "ion_ua = $&ion_ua"
echo "ioff_na = $&ioff_na"
echo "ibias_off_na = $&ibias_off_na"

ac lin 1 100k 100k
let cin = imag(i(VE))/(2*pi*100e3)
let cin_ff = abs(cin)*1e15
echo "cin_ff = $&cin_ff"
.endc
.end
