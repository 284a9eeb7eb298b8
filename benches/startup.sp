bias start-up after a slow supply ramp
.options method=gear reltol=1e-4

* SUPPLY AND ENABLE
VIN vin 0 pwl(0 0 100u {vdd})
VREF vref 0 0.5

* ENB is a VIN-level signal from the level shifter, about 20 k, falling at 120 us in 5 ns
VSTEP step 0 pwl(0 1 120u 1 120.005u 0)
BENB enbsource 0 v=v(vin)*v(step)
RENB enbsource enb 20k
RENBRAMP enbramp 0 20k

* ENABLED AT 120 US
VSUP vin vsup 0
XDUT vsup 0 vref enb tail unit b2 b3 bc bl bv bias
XLL bl bl 0 0 sg13_hv_nmos w=1u l=8u ng=1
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

* ENABLED THROUGHOUT THE RAMP
XRAMP vin 0 vref enbramp rtail runit rb2 rb3 rbc rbl rbv bias
XLRL rbl rbl 0 0 sg13_hv_nmos w=1u l=8u ng=1
XLRT lrtail lrtail vin vin sg13_hv_pmos w=2u l=4u ng=1
VMRT lrtail rtail 0
XLRU lrunit lrunit vin vin sg13_hv_pmos w=2u l=4u ng=1
VMRU lrunit runit 0
XLR2 rb2 rb2 0 0 sg13_hv_nmos w=2u l=2u ng=1
XLR3 rb3 rb3 0 0 sg13_hv_nmos w=2u l=2u ng=1
XLRC rbc rbc 0 0 sg13_hv_nmos w=2u l=2u ng=1

.control
set num_threads=1
save i(VSUP) i(VMT) i(VMU) i(VM2) i(VM3) i(VMC) i(VMRT) i(VMRU)
tran 10n 200u 0 20n
linearize
let last = length(time) - 1

* FINAL CURRENTS
let itail = i(VMT)*1e6
let iunit = i(VMU)*1e6
let ibias2 = i(VM2)*1e6
let ibias3 = i(VM3)*1e6
let ibiasc = i(VMC)*1e6
let final = vector(5)
let k = 0
foreach out itail iunit ibias2 ibias3 ibiasc
  let final[k] = {$out}[last]
  let value = final[k]
  echo "{$out}_ua = $&value"
  let k = k + 1
end

* SETTLING
* An output that ends below half its nominal value counts as stuck and is charged the
* whole window, so a failed start cannot pass.
let nominal = vector(5)
let nominal[0] = 1
let nominal[1] = 1
let nominal[2] = 2
let nominal[3] = 2
let nominal[4] = 1
let tlast = 120e-6
let started = 1
let k = 0
foreach out itail iunit ibias2 ibias3 ibiasc
  let outside = abs({$out} - final[k]) gt 0.05*abs(final[k])
  let tout = vecmax(outside*time)
  if tout gt tlast
    let tlast = tout
  end
  if final[k] lt 0.5*nominal[k]
    let started = 0
  end
  let k = k + 1
end
if started eq 0
  let tlast = time[last]
end
let t_start = (tlast - 120e-6)*1e6
echo "t_start_us = $&t_start"

* SUPPLY CURRENTS
let step = time[1] - time[0]
let icore = (i(VSUP) - i(VM2) - i(VM3) - i(VMC))*1e6
let iq_core = mean(icore[last - 10e-6/step, last])
echo "iq_core_ua = $&iq_core"
let isupply = (i(VSUP) + i(VMT) + i(VMU))*1e9
let ioff = mean(isupply[110e-6/step, 119e-6/step])
echo "ioff_na = $&ioff"

* RAMP WITH ENB LOW
let itail_ramp = i(VMRT)[last]*1e6
let iunit_ramp = i(VMRU)[last]*1e6
echo "itail_ramp_ua = $&itail_ramp"
echo "iunit_ramp_ua = $&iunit_ramp"
.endc
.end
