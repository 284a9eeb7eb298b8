pass: saturation current against VSG at VOUT 1.2 V, and the resistance with VG at ground
VIN vin 0 {vdd}
VG vg 0 {vdd}
VO vout 0 1.2
XP vin vg vout pass
.control
set num_threads=1
option method=gear reltol=1e-4
dc VG 3.3 0 -1m
let ip = i(vo)
meas dc vg_100u find v(vg) when ip=100u
meas dc vg_1m find v(vg) when ip=1m
meas dc vg_10m find v(vg) when ip=10m
meas dc vg_50m find v(vg) when ip=50m

* triode: VG at ground, 50 mV across, near the dropout point
alter VIN dc=1.4
alter VG dc=0
alter VO dc=1.35
op
let ron = 0.05/i(vo)
echo "ron = $&ron"
.endc
.end
