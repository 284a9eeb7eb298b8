stab: regulation loop gain by Tian's method at the FB_TAP to FB break
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0 iload=1m cext=0
VIN vin 0 dc {vdd} ac 0
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fbt fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll ldo_core
* probe: voltage in series, current into the driving side
VZ fb fbt dc 0 ac 0
IZ 0 fbt dc 0 ac 0
BLOAD vout 0 I={iload}*tanh(max(v(vout),0)/0.05)
CEXT vout 0 {cext+1e-18}
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(fb) v(fbt) i(vz) v(xc.vg) v(vin)
op
alter VZ ac=1
ac dec 40 10 10g
alter VZ ac=0
alter IZ ac=1
ac dec 40 10 10g

* Tian: Tv from the voltage run, Ti from the current run
let tv = -ac1.v(fbt)/ac1.v(fb)
let ib = -i(vz)
let ti = (1-ib)/ib
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
meas ac g180 find tdb when tph=-180
meas ac t1k_db find tdb at=1e3
let pm = 180+phu
let gm = -g180
let ugf_mhz = ugf/1e6
let fpeak = 3*ugf
meas ac peak_db max tdb from=$&fpeak to=10g
echo "pm_deg = $&pm"
echo "gm_db = $&gm"
echo "ugf_mhz = $&ugf_mhz"
echo "t1k_db = $&t1k_db"
echo "peak_beyond_db = $&peak_db"
wrdata loop.txt tdb tph

* VG against VIN ripple with the loop closed
alter IZ ac=0
alter VIN ac=1
ac lin 1 1e3 1e3
let k = 1-mag(v(xc.vg)/v(vin))
echo "k_1k = $&k"
.endc
.end
