calibration step: input transconductance and DAC step of the error amplifier at V1 = VD

* SUPPLY AND BIAS
VIN vin 0 {vdd}
VREF vref 0 0.5
XBIAS vin 0 vref 0 itail iunit ib2 ib3 ibc ibl ibv bias
XL2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u
XL3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=2u
XLC ibc ibc 0 0 sg13_hv_nmos w=2u l=2u
XLL ibl ibl 0 0 sg13_hv_nmos w=1u l=8u
XV1L vin 0 vr ibv cal v1level

* AMPLIFIER IN RUN
* CAL low puts FB on the input gate; V1 is held at VD, so the current that the amplifier gives
* into V1 is read from the holding source.
VREFI refi 0 0.5
VFB fb 0 0.5
VOUT vout 0 1.2
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT0B t0b 0 {vdd}
VT1B t1b 0 {vdd}
VT2B t2b 0 {vdd}
VT3B t3b 0 {vdd}
VT4B t4b 0 {vdd}
VHALF half 0 0
VHALFB halfb 0 {vdd}
VCAL cal 0 0
VCALB calb 0 {vdd}
VRST v1rst 0 0
VRSTB v1rstb 0 {vdd}
VHOLD v1holdb 0 {vdd}
EHOLD v1 0 vd 0 1
XEA vin 0 refi fb vout v1 vd vr itail iunit t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b
+ half halfb cal calb v1rst v1rstb v1holdb ea

.control
set num_threads=1
save i(EHOLD) v(vin)

* TRANSCONDUCTANCE
dc VFB 0.499 0.501 0.002
let gm = (i(EHOLD)[1] - i(EHOLD)[0])/0.002
let i_zero = i(EHOLD)[0]
let supply = v(vin)[0]
echo "gm = $&gm"
set zero = $&i_zero

* DAC SPAN
alter VT0 dc=$&supply
alter VT1 dc=$&supply
alter VT2 dc=$&supply
alter VT3 dc=$&supply
alter VT4 dc=$&supply
alter VT0B dc=0
alter VT1B dc=0
alter VT2B dc=0
alter VT3B dc=0
alter VT4B dc=0
dc VFB 0.499 0.501 0.002
let i_full = i(EHOLD)[0]
let lsb_current = ($zero - i_full)/31
echo "lsb_current = $&lsb_current"
.endc
.end
