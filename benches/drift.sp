drift: trim code found at one end of the temperature range, residual offset at the other
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=0 hb=1 cb=1 rforce=1
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fb fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll ldo_core
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)

* TRIAL HOLD
* In each trial of the search V1 starts from the calibration level VR, so the sign of the current
* that holds it there is the way it would integrate, which the comparator reads. The hold opens
* (1 TOhm) for the closed loop.
EV1 v1f 0 vr 0 1
RV1 v1f v1 {rforce}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vref) v(xc.xea.ina) v(v1) v(v1f) v(vout)

* Each temperature end in turn calibrates: the search of the controller, bit 4 first, with both
* inputs on REFI, the half cell on and the pass gate off as in CAL; a bit is kept when V1 would end
* above VR. The closed loop at the kept code then gives the residual at the same end and at the
* other. Every op starts a new plot, so the search's state is kept in shell variables.
foreach t_cal -20 85
  let t_other = 65 - $t_cal
  set t_other = "$&t_other"
  if $t_cal < 0
    set end = cold
  else
    set end = hot
  end

  * SEARCH
  set kept = 0
  foreach weight 16 8 4 2 1
    let trial = $kept + $weight
    let c4 = floor(trial/16)
    let c3 = floor(trial/8) - 2*floor(trial/16)
    let c2 = floor(trial/4) - 2*floor(trial/8)
    let c1 = floor(trial/2) - 2*floor(trial/4)
    let c0 = trial - 2*floor(trial/2)
    alterparam b4 = $&c4
    alterparam b3 = $&c3
    alterparam b2 = $&c2
    alterparam b1 = $&c1
    alterparam b0 = $&c0
    alterparam cb = 1
    alterparam hb = 1
    alterparam rforce = 1
    set trial = "$&trial"
    reset
    alter EPpassoff gain=1
    alter EPpasson gain=0
    option temp = $t_cal
    op
    let into_v1 = v(v1f) - v(v1)
    if into_v1 < 0
      set kept = $trial
    end
  end
  set code_$end = $kept

  * CLOSED LOOP AT THE KEPT CODE
  let code = $kept
  let c4 = floor(code/16)
  let c3 = floor(code/8) - 2*floor(code/16)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c0 = code - 2*floor(code/2)
  alterparam b4 = $&c4
  alterparam b3 = $&c3
  alterparam b2 = $&c2
  alterparam b1 = $&c1
  alterparam b0 = $&c0
  alterparam cb = 0
  alterparam hb = 0
  alterparam rforce = 1e12
  reset
  alter EPpassoff gain=0
  alter EPpasson gain=1
  option temp = $t_cal
  op
  let residual = (v(vref) - v(xc.xea.ina))*1000
  set residual_$end = "$&residual"
  reset
  alter EPpassoff gain=0
  alter EPpasson gain=1
  option temp = $t_other
  op
  let residual = (v(vref) - v(xc.xea.ina))*1000
  set drift_$end = "$&residual"
end

echo "code_cold = $code_cold"
echo "code_hot = $code_hot"
echo "residual_cold_mv = $residual_cold"
echo "residual_hot_mv = $residual_hot"
echo "drift_cold_to_hot_mv = $drift_cold"
echo "drift_hot_to_cold_mv = $drift_hot"

* the temperature's own share, without the rounding residual that both ends share
let shift = $drift_cold - $residual_cold
echo "shift_cold_to_hot_mv = $&shift"
let shift = $drift_hot - $residual_hot
echo "shift_hot_to_cold_mv = $&shift"
.endc
.end
