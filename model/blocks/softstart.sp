softstart: time constant of REFI after Css is released, loaded with the ea's input gates
VIN vin 0 {vdd}
VBG bg 0 0.5
RBG bg vref 10k
VGND gin 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
RGND gin ssgnd 1k
VFREE fin 0 pwl(0 0 2u 0 2.01u {vdd})
RFREE fin ssfree 1k
RBYP ssbyp 0 1k
XSS vin 0 vref refi ssgnd ssfree ssbyp softstart
XG1 vin refi s1 vin sg13_hv_pmos w=10u l=3u
XG2 vin refi s2 vin sg13_hv_pmos w=10u l=3u
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(refi) v(vref)
tran 10n 40u
meas tran vfinal avg v(refi) from=38u to=40u
let v63 = vfinal*(1-exp(-1))
meas tran t63 when v(refi)=$&v63 rise=1
let tau = t63-2.01u
echo "tau_ss = $&tau"
.endc
.end
