pass: saturation current against VSG at VOUT 1.2 and 1.0 V, and the resistance with VG at ground
VIN vin 0 {vdd}
VG vg 0 {vdd}
VO vout 0 1.2
XP vin vg vout pass
.control
set num_threads=1
option method=gear reltol=1e-4
dc VG 3.3 0 -0.5m
let ip = i(vo)
meas dc vg_100u find v(vg) when ip=100u
meas dc vg_200u find v(vg) when ip=200u
meas dc vg_500u find v(vg) when ip=500u
meas dc vg_1m find v(vg) when ip=1m
meas dc vg_2m find v(vg) when ip=2m
meas dc vg_5m find v(vg) when ip=5m
meas dc vg_10m find v(vg) when ip=10m
meas dc vg_15m find v(vg) when ip=15m
meas dc vg_20m find v(vg) when ip=20m
meas dc vg_25m find v(vg) when ip=25m
meas dc vg_30m find v(vg) when ip=30m
meas dc vg_35m find v(vg) when ip=35m
meas dc vg_40m find v(vg) when ip=40m
meas dc vg_45m find v(vg) when ip=45m
meas dc vg_50m find v(vg) when ip=50m
meas dc vg_60m find v(vg) when ip=60m
meas dc vg_70m find v(vg) when ip=70m

* output conductance: the same currents at VOUT 1.0 V
alter VO dc=1.0
dc VG 3.3 0 -0.5m
let ip = i(vo)
meas dc vl_100u find v(vg) when ip=100u
meas dc vl_1m find v(vg) when ip=1m
meas dc vl_10m find v(vg) when ip=10m
meas dc vl_50m find v(vg) when ip=50m

* triode: VG at ground, 50 mV across, near the dropout point
alter VIN dc=1.4
alter VG dc=0
alter VO dc=1.35
op
let ron = 0.05/i(vo)
echo "ron = $&ron"
.endc
.end
