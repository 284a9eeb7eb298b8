comp_offset: comparator input offset from a slow ramp, one decision a microsecond

.param vcm=0.7

* SUPPLIES AND BIAS
VIN vin 0 {vdd}
VDDD vddd 0 {vddd}
IREF iref 0 1u
XPBD iref iref vin vin sg13_hv_pmos w=2u l=4u
XPB ibias iref vin vin sg13_hv_pmos w=2u l=4u
CIREF iref 0 20f

* CONTROL
VENB enbin 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
RENB enbin enb 1k
VSTR strin 0 pulse(0 {vdd} 2u 5n 5n 0.5u 1u 50)
RSTR strin strobe 1k

* INPUTS
* V1 - VR ramps from -10 mV at 0.4 mV/us, so each strobe decides 0.4 mV above the one before.
* V1 is the error amplifier's output node (about 1 pF) and VR the diode node of the calibration
* level (about 67 k and 0.4 pF) at its 0.63 to 0.76 V; the 0.1 us of V1 lags the ramp by 0.04 mV.
VR ramp 0 pwl(0 {vcm-10m} 2u {vcm-10m} 52u {vcm+10m})
RV1 ramp v1 100k
CV1 v1 0 1p
VRS vrs 0 {vcm}
RVR vrs vr 67k
CVR vr 0 0.4p

XDUT vin 0 v1 vr strobe out enb ibias comp
XDN vin vddd 0 out outd lshift_dn

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vin) v(out) v(v1) v(vr)
tran 5n 52u 0 50n

* FIRST HIGH DECISION
* Strobe k rises at k us and OUT is read at its end, where V1 - VR = -10 + 0.4 (k - 2) mV.
let vhalf = v(vin)[0]/2
meas tran t_flip when v(out)=$&vhalf rise=1
let strobe_at = floor(t_flip*1e6)
let offset = -10 + 0.4*(strobe_at - 2) - 0.2
echo "offset_mv = $&offset"
.endc
.end
