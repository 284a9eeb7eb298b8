stab_vg: loop gain by Tian's method at the break between the driver output and the pass gate
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0 iload=1m cext=0

* ldo_core wired as in spice/ldo_core.sp, with the gate net split into VGD (buffer) and VGP (pass)
.subckt ldo_core_vg VIN VSS VOUT FB_TAP FB REFI VREF V1 VD VR T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B
+ HALF HALFB CAL CALB V1RST V1RSTB V1HOLDB PASSOFF PASSON ENB IBIASC IUNIT LL VGD VGP
XBIAS VIN VSS VREF ENB ITAIL IUNIT IBIAS2 IBIAS3 IBIASC IBIASL IBIASV bias
XEA VIN VSS REFI FB VOUT V1 VD VR ITAIL IUNIT T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B
+ HALF HALFB CAL CALB V1RST V1RSTB V1HOLDB ea
XG2 VIN VSS V1 V2 gain2
XBUF VIN VSS V1 V2 VGD VOUT IBIAS3 IBIAS2 PASSOFF PASSON buffer
XPASS VIN VGP VOUT pass
XLL VIN VSS VGP VOUT IBIASL LL llsense
XDIV VOUT FB_TAP VSS divider
XCOUT VOUT VSS cout
XV1L VIN VSS VR IBIASV CAL v1level
.ends ldo_core_vg

VIN vin 0 dc {vdd} ac 0
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fb fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll vgd vgp ldo_core_vg
* probe: voltage in series, current into the driving side
VZ vgp vgd dc 0 ac 0
IZ 0 vgd dc 0 ac 0
BLOAD vout 0 I={iload}*tanh(max(v(vout),0)/0.05)
CEXT vout 0 {cext+1e-18}
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vgd) v(vgp) i(vz)
op
alter VZ ac=1
ac dec 40 10 10g
alter VZ ac=0
alter IZ ac=1
ac dec 40 10 10g

* Tian: Tv from the voltage run, Ti from the current run
let tv = -ac1.v(vgd)/ac1.v(vgp)
let ib = -i(vz)
let ti = (1-ib)/ib
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)

* The local loops through VG can cross unity more than once, so the margin is the
* smallest over every crossing, each phase folded into -180 to 180 degrees.
let pm_deg = 360
let crossings = 0
let n = length(tdb)
let k = 1
while k < n
  if (tdb[k-1] >= 0 and tdb[k] < 0) or (tdb[k-1] < 0 and tdb[k] >= 0)
    let margin = 180+tph[k]
    while margin > 180
      let margin = margin-360
    end
    while margin <= -180
      let margin = margin+360
    end
    if margin < pm_deg
      let pm_deg = margin
    end
    let crossings = crossings+1
  end
  let k = k+1
end
meas ac ugf when tdb=0
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "crossings = $&crossings"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
