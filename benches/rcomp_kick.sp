rcomp_kick: VOUT through one whole round of the residual comparator, ldo_core in closed loop at 100 uA and 2 mA
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=1 cb=0 iload=100u

* LOOP
* ldo_core at the zero-shift code with the soft-start in RUN and comp powered down, both as in thuvel
VIN vin 0 {vdd}
VDDD vddd 0 {vddd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
VBYP pbyp 0 {vdd}
RBYP pbyp ssbyp 1k
RGND 0 ssgnd 1k
VFREE pfree 0 {vdd}
RFREE pfree ssfree 1k
XSS vin 0 vref refi ssgnd ssfree ssbyp softstart
XC vin 0 vout fb fb refi vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb
+ v1holdb passoff passon enb ibc iunit ll ldo_core
BLOAD vout 0 I={iload}*tanh(max(v(vout),0)/0.05)
XCMP vin 0 v1 vr sth cmp calb ibc comp

* CONTROLS
* One round from 3 us as the controller clocks it: power-on with four clocks of auto-zero, the
* thresholds +0.5, -0.5, +1.5 and -1.5 LSB, each set for a clock and strobed in the next, and
* power-off at 15 us.
VEN ens 0 pwl(0.0000u 0 3.0010u 0 3.0060u {vddd} 15.0010u {vddd} 15.0060u 0)
VAZ azs 0 pwl(0.0000u 0 3.0010u 0 3.0060u {vddd} 7.0010u {vddd} 7.0060u 0)
VST sts 0 pwl(0.0000u 0 8.0010u 0 8.0060u {vddd} 9.0010u {vddd} 9.0060u 0 10.0010u 0 10.0060u {vddd} 
+ 11.0010u {vddd} 11.0060u 0 12.0010u 0 12.0060u {vddd} 13.0010u {vddd} 13.0060u 0 14.0010u 0 
+ 14.0060u {vddd} 15.0010u {vddd} 15.0060u 0)
VUP ups 0 pwl(0.0000u 0 7.0010u 0 7.0060u {vddd} 9.0010u {vddd} 9.0060u 0 11.0010u 0 11.0060u {vddd} 
+ 13.0010u {vddd} 13.0060u 0)
VWD wds 0 pwl(0.0000u 0 11.0010u 0 11.0060u {vddd} 15.0010u {vddd} 15.0060u 0)
REN ens en 1k
RAZ azs az 1k
RST sts st 1k
RUP ups up 1k
RWD wds wd 1k
XUE vddd vin 0 vin en enh enb_rc lshift_up
XUA vddd vin 0 vin az azh azb lshift_up
XUU vddd vin 0 vin up uph upb lshift_up
XUW vddd vin 0 vin wd wdh wdb lshift_up
XUS vddd vin 0 vin st sth stb lshift_up

* DEVICE UNDER TEST
VMI vin vinr 0
XDUT vinr 0 fb refi iunit azh azb uph upb wdh wdb sth out enb_rc rcomp
XDN vin vddd 0 out outd lshift_dn

* rshunt gives the held node and the latch's inner nodes a DC path for the operating point, at
* 1 pA/V, a thousandth of what moves VOUT by 0.3 mV through FB.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(vout) v(outd) i(VMI)
let peaks = vector(2)
let n = 0
while n < 2
  if n = 1
    alterparam iload=2m
    reset
  end
  tran 10n 30u 0 20n
  meas tran v0 avg v(vout) from=1u to=3u
  meas tran vhi max v(vout) from=3u to=30u
  meas tran vlo min v(vout) from=3u to=30u
  let peaks[n] = max(vhi - v0, v0 - vlo)*1e6
  if n = 0
    * supply current while powered, and while disabled from the operating point on
    meas tran ion avg i(VMI) from=3u to=15u
    meas tran ioff avg i(VMI) from=0.5u to=3u
    let ion_ua = ion*1e6
    let ioff_na = ioff*1e9
    set ion_v = $&ion_ua
    set ioff_v = $&ioff_na
  end
  let n = n + 1
end
let light = peaks[0]
let heavy = peaks[1]
let worst = max(light, heavy)
echo "kick_light_uv = $&light"
echo "kick_2ma_uv = $&heavy"
echo "kick_uv = $&worst"
echo "ion_ua = $ion_v"
echo "ioff_na = $ioff_v"
.endc
.end
