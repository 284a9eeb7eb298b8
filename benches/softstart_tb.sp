softstart_tb: soft-start time constant and reference error in RUN

* SUPPLY AND REFERENCE
VIN vin 0 {vdd}
VBG bg 0 0.5
RBG bg vref 10k

* CONTROL
* Css is grounded until 2 us, released for the ramp, then SSBYP closes at 80 us as in RUN.
VGND gin 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
RGND gin ssgnd 1k
VFREE fin 0 pwl(0 0 2u 0 2.01u {vdd})
RFREE fin ssfree 1k
VBYP bin 0 pwl(0 0 80u 0 80.01u {vdd})
RBYP bin ssbyp 1k

XSS vin 0 vref refi ssgnd ssfree ssbyp softstart

* LOAD
* The error amplifier's two input gates.
XG1 vin refi s1 vin sg13_hv_pmos w=10u l=3u
XG2 vin refi s2 vin sg13_hv_pmos w=10u l=3u
CG refi 0 200f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(refi) v(vref)
tran 10n 120u

meas tran vref_final find v(vref) at=119u
let v63 = 0.632*vref_final
meas tran t63 when v(refi)=$&v63 rise=1
let error = v(vref)-v(refi)
meas tran err_ramp find error at=79u
meas tran err_run avg error from=100u to=120u
let tau_us = (t63 - 2.005u)*1e6
let err_ramp_mv = err_ramp*1e3
let err_run_mv = abs(err_run)*1e3
echo "tau_us = $&tau_us"
echo "refi_ramp_error_mv = $&err_ramp_mv"
echo "refi_run_error_mv = $&err_run_mv"
.endc
.end
