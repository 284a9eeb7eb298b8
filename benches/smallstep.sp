smallstep: ldo_core at light load, 100 uA to 200 uA and back with 100 ns edges
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0 cext=0
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fb fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll ldo_core
BLOAD vout 0 I=pwl(time, 0, 100u, 5u, 100u, 5.1u, 200u, 15u, 200u, 15.1u, 100u, 1, 100u)*tanh(max(v(vout),0)/0.05)
CEXT vout 0 {cext+1e-18}
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout)
tran 1n 25u 0 2n
meas tran vup avg v(vout) from=14u to=15u
meas tran vdown avg v(vout) from=24u to=25u
meas tran vmin min v(vout) from=5u to=14u
meas tran vmax max v(vout) from=15u to=24u
let dip_mv = (vup-vmin)*1000
let rise_mv = (vmax-vdown)*1000
echo "dip_mv = $&dip_mv"
echo "rise_mv = $&rise_mv"

* RINGING
* Count the excursions of VOUT beyond 10% of the first peak that alternate in sign, in the
* 9 us after each edge. A damped response gives one or two, a ringing one three or more.
let bandup = 0.1*abs(vup-vmin)
let banddown = 0.1*abs(vmax-vdown)
set vupv = "$&vup"
set vdownv = "$&vdown"
set bandupv = "$&bandup"
set banddownv = "$&banddown"
linearize v(vout)
let excursions = 0
let edge = 0
while edge < 2
  if edge = 0
    let tstart = 5u
    let vfinal = $vupv
    let band = $bandupv
  else
    let tstart = 15u
    let vfinal = $vdownv
    let band = $banddownv
  end
  let count = 0
  let side = 0
  let dt = time[1]-time[0]
  let k = floor(tstart/dt)
  let kend = floor((tstart+9u)/dt)
  while k < kend
    let e = v(vout)[k]-vfinal
    if e > band
      if side <= 0
        let count = count+1
        let side = 1
      end
    end
    if e < -band
      if side >= 0
        let count = count+1
        let side = -1
      end
    end
    let k = k+4
  end
  if count > excursions
    let excursions = count
  end
  let edge = edge+1
end
echo "excursions = $&excursions"
.endc
.end
