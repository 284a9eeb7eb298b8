bias: start of the tail current after ENB falls at 1 us
.options method=gear reltol=1e-4
VIN vin 0 {vdd}
VREF vref 0 0.5
VSTEP step 0 pwl(0 1 1u 1 1.005u 0)
BENB enbsource 0 v=v(vin)*v(step)
RENB enbsource enb 20k
XDUT vin 0 vref enb tail unit b2 b3 bc bl bv bias
XLL bl bl 0 0 sg13_hv_nmos w=1u l=8u ng=1
XLT ltail ltail vin vin sg13_hv_pmos w=2u l=4u ng=1
VMT ltail tail 0
XLU lunit lunit vin vin sg13_hv_pmos w=2u l=4u ng=1
VMU lunit unit 0
XL2 b2 b2 0 0 sg13_hv_nmos w=2u l=2u ng=1
XL3 b3 b3 0 0 sg13_hv_nmos w=2u l=2u ng=1
XLC bc bc 0 0 sg13_hv_nmos w=2u l=2u ng=1
.control
set num_threads=1
save i(VMT)
tran 10n 40u
let itail = abs(i(VMT))
meas tran ifinal avg itail from=38u to=40u
let i95 = 0.95*ifinal
meas tran t95 when itail=$&i95 rise=1
let tb = t95-1u
echo "t_bias = $&tb"
.endc
.end
