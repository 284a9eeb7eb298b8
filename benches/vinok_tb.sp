vinok_tb: supply flag of the recalibration, trips against VIN and current
.param vtop={vdd}

* SUPPLIES
* VIN rises to the corner's supply in 1 ms, falls to a 1.35 V sag over 1 ms, holds it for 0.2 ms and
* rises back in 1 ms. The monitor stays released through the sag, so both trips are taken with RSTB high.
VIN vin 0 pwl(0 0 1m {vtop} 1.2m {vtop} 2.2m 1.35 2.4m 1.35 3.4m {vtop} 3.5m {vtop})
VDDD vddd 0 {vddd}
VBG bg 0 0.5
RBG bg vref 10k

* MONITOR AND FLAG
XSG vin vddd 0 vref rstb tapok bp supgood
VMOK vin vinok_supply 0
XDUT vinok_supply 0 vref tapok bp vinok vinok

* NEXT STAGES
XDNR vin vddd 0 rstb rstbd lshift_dn
XDNK vin vddd 0 vinok vinokd lshift_dn

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vin) v(vinok) v(vinokd) v(rstb) i(vmok)
tran 1u 3.5m 0 2u
let ok_half = 0.5*v(vin)
meas tran t_on when v(vinok)=ok_half rise=1 from=2.4m
meas tran t_off when v(vinok)=ok_half fall=1 from=1.2m
meas tran vin_on find v(vin) at=t_on
meas tran vin_off find v(vin) at=t_off
echo "vin_rise_v = $&vin_on"
echo "vin_fall_v = $&vin_off"
let hysteresis = (vin_on - vin_off)*1000
echo "hysteresis_mv = $&hysteresis"
meas tran iok avg i(vmok) from=1.05m to=1.2m
let iok_ua = iok*1e6
echo "current_ua = $&iok_ua"
* through the sag the monitor keeps RSTB high and the flag reads low, at the controller's side
meas tran rstb_low min v(rstb) from=1.2m to=2.4m
echo "rstb_at_sag_v = $&rstb_low"
meas tran ok_at_sag max v(vinokd) from=2.25m to=2.4m
echo "vinok_at_sag_v = $&ok_at_sag"
meas tran ok_after min v(vinokd) from=3.45m to=3.5m
echo "vinok_restored_v = $&ok_after"
.endc
.end
