.control
set num_threads=1
* KLU and a reltol of 2e-3 keep the whole-circuit run short (the enable bench gave the same 20
* codes at tt as at 1e-3, offsets within 0.1 uV, in three quarters of the time); the start is a
* power-on from zero
option method=gear reltol=2e-3 klu
save v(vout) v(vref) v(ready) v(vin) v(xdut.enb)
tran 50n 320u 0 100n uic
* VREF must not move while the controller is off, and must never be shorted
meas tran tbias when v(xdut.enb)=0.5 fall=last
* the window closes 1 us before the bias turns on, when Css starts to draw from VREF
let toff = tbias-1u
meas tran vref_max max v(vref) from=5u to=$&toff
meas tran vref_min min v(vref) from=5u to=$&toff
meas tran vref_low min v(vref) from=5u to=320u
meas tran vout_max max v(vout) from=0 to=320u
meas tran vfinal avg v(vout) from=310u to=320u
meas tran tready when v(ready)=0.6 rise=1
meas tran vin_at_ready find v(vin) at=$&tready
meas tran vout_at_ready find v(vout) at=$&tready
let vref_dev = max(vref_max-0.5, 0.5-vref_min)*1000
let tready_us = tready*1e6
echo "vref_dev_mv = $&vref_dev"
echo "vref_lowest_v = $&vref_low"
echo "vout_max_v = $&vout_max"
echo "vout_final_v = $&vfinal"
echo "ready_us = $&tready_us"
echo "vout_at_ready_v = $&vout_at_ready"
let ready_error = 100*abs(vout_at_ready - vfinal)/vfinal
echo "ready_error_pct = $&ready_error"
.endc
