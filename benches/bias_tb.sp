bias output currents against VIN
.options method=gear reltol=1e-4

* SUPPLY AND ENABLE
VIN vin 0 dc {vdd} ac 1
VSUP vin vsup 0
VREF vref 0 0.5
RENB enb 0 20k

XDUT vsup 0 vref enb tail unit b2 b3 bc bl bv bias
XLL bl bl 0 0 sg13_hv_nmos w=1u l=8u ng=1

* LOADS
XLT ltail ltail vin vin sg13_hv_pmos w=2u l=4u ng=1
VMT ltail tail 0
XLU lunit lunit vin vin sg13_hv_pmos w=2u l=4u ng=1
VMU lunit unit 0
VM2 b2 l2 0
XL2 l2 l2 0 0 sg13_hv_nmos w=2u l=2u ng=1
VM3 b3 l3 0
XL3 l3 l3 0 0 sg13_hv_nmos w=2u l=2u ng=1
VMC bc lc 0
XLC lc lc 0 0 sg13_hv_nmos w=2u l=2u ng=1

.control
set num_threads=1
save i(VMT) i(VMU) i(VM2) i(VM3) i(VMC) i(VSUP)

* OPERATING POINT
op
let itail = i(VMT)*1e6
let iunit = i(VMU)*1e6
let ibias2 = i(VM2)*1e6
let ibias3 = i(VM3)*1e6
let ibiasc = i(VMC)*1e6
let iq_core = (i(VSUP) - i(VM2) - i(VM3) - i(VMC))*1e6
foreach out itail iunit ibias2 ibias3 ibiasc iq_core
  let current = {$out}
  echo "{$out}_ua = $&current"
end

* SUPPLY SWEEP
* points at 1.4, 1.8, 2.5 and 3.3 V
dc VIN 1.3 3.4 0.05
let itail = i(VMT)*1e6
let iunit = i(VMU)*1e6
let ibias2 = i(VM2)*1e6
let ibias3 = i(VM3)*1e6
let ibiasc = i(VMC)*1e6
foreach out itail iunit ibias2 ibias3 ibiasc
  let current = {$out}
  let at1v4 = current[2]
  let at1v8 = current[10]
  let at2v5 = current[24]
  let at3v3 = current[40]
  let change = (at1v4/at2v5 - 1)*100
  echo "{$out}_1v4_ua = $&at1v4"
  echo "{$out}_1v8_ua = $&at1v8"
  echo "{$out}_2v5_ua = $&at2v5"
  echo "{$out}_3v3_ua = $&at3v3"
  echo "{$out}_1v4_change_pct = $&change"
end

* SUPPLY SENSITIVITY
ac lin 1 1k 1k
let itail = mag(i(VMT))*1e6
let iunit = mag(i(VMU))*1e6
let ibias2 = mag(i(VM2))*1e6
let ibias3 = mag(i(VM3))*1e6
let ibiasc = mag(i(VMC))*1e6
foreach out itail iunit ibias2 ibias3 ibiasc
  let sensitivity = {$out}
  echo "{$out}_1k_ua_per_v = $&sensitivity"
end
.endc
.end
