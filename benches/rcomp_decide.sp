rcomp_decide: decisions either side of each threshold and strobe to OUT, ldo_core in closed loop
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=1 cb=0 x0p=0 lsbp=1.1m on=0

* LOOP
* ldo_core at 100 uA with the soft-start in RUN and comp powered down. The ea's REFI gate sits on
* REFI through vdx, so REFI - FB at the comparator is the ea's own offset x0p less vdx.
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
EVD refiea refi vdx 0 1
XC vin 0 vout fb fb refiea vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb
+ v1holdb passoff passon enb ibc iunit ll ldo_core
BLOAD vout 0 I=100u*tanh(max(v(vout),0)/0.05)
XCMP vin 0 v1 vr sth cmp calb ibc comp

* CONTROLS
* Three tracking steps from 2, 42 and 82 us, clocked as the controller does
VEN ens 0 pwl(0.0000u 0 2.0010u 0 2.0060u {vddd} 34.0010u {vddd} 34.0060u 0 42.0010u 0 
+ 42.0060u {vddd} 74.0010u {vddd} 74.0060u 0 82.0010u 0 82.0060u {vddd} 114.0010u {vddd} 114.0060u 0)
VAZ azs 0 pwl(0.0000u 0 2.0010u 0 2.0060u {vddd} 6.0010u {vddd} 6.0060u 0 14.0010u 0 14.0060u {vddd} 
+ 16.0010u {vddd} 16.0060u 0 24.0010u 0 24.0060u {vddd} 26.0010u {vddd} 26.0060u 0 42.0010u 0 
+ 42.0060u {vddd} 46.0010u {vddd} 46.0060u 0 54.0010u 0 54.0060u {vddd} 56.0010u {vddd} 56.0060u 0 
+ 64.0010u 0 64.0060u {vddd} 66.0010u {vddd} 66.0060u 0 82.0010u 0 82.0060u {vddd} 86.0010u {vddd} 
+ 86.0060u 0 94.0010u 0 94.0060u {vddd} 96.0010u {vddd} 96.0060u 0 104.0010u 0 104.0060u {vddd} 
+ 106.0010u {vddd} 106.0060u 0)
VST sts 0 pwl(0.0000u 0 7.0010u 0 7.0060u {vddd} 8.0010u {vddd} 8.0060u 0 9.0010u 0 9.0060u {vddd} 
+ 10.0010u {vddd} 10.0060u 0 11.0010u 0 11.0060u {vddd} 12.0010u {vddd} 12.0060u 0 13.0010u 0 
+ 13.0060u {vddd} 14.0010u {vddd} 14.0060u 0 17.0010u 0 17.0060u {vddd} 18.0010u {vddd} 18.0060u 0 
+ 19.0010u 0 19.0060u {vddd} 20.0010u {vddd} 20.0060u 0 21.0010u 0 21.0060u {vddd} 22.0010u {vddd} 
+ 22.0060u 0 23.0010u 0 23.0060u {vddd} 24.0010u {vddd} 24.0060u 0 27.0010u 0 27.0060u {vddd} 
+ 28.0010u {vddd} 28.0060u 0 29.0010u 0 29.0060u {vddd} 30.0010u {vddd} 30.0060u 0 31.0010u 0 
+ 31.0060u {vddd} 32.0010u {vddd} 32.0060u 0 33.0010u 0 33.0060u {vddd} 34.0010u {vddd} 34.0060u 0 
+ 47.0010u 0 47.0060u {vddd} 48.0010u {vddd} 48.0060u 0 49.0010u 0 49.0060u {vddd} 50.0010u {vddd} 
+ 50.0060u 0 51.0010u 0 51.0060u {vddd} 52.0010u {vddd} 52.0060u 0 53.0010u 0 53.0060u {vddd} 
+ 54.0010u {vddd} 54.0060u 0 57.0010u 0 57.0060u {vddd} 58.0010u {vddd} 58.0060u 0 59.0010u 0 
+ 59.0060u {vddd} 60.0010u {vddd} 60.0060u 0 61.0010u 0 61.0060u {vddd} 62.0010u {vddd} 62.0060u 0 
+ 63.0010u 0 63.0060u {vddd} 64.0010u {vddd} 64.0060u 0 67.0010u 0 67.0060u {vddd} 68.0010u {vddd} 
+ 68.0060u 0 69.0010u 0 69.0060u {vddd} 70.0010u {vddd} 70.0060u 0 71.0010u 0 71.0060u {vddd} 
+ 72.0010u {vddd} 72.0060u 0 73.0010u 0 73.0060u {vddd} 74.0010u {vddd} 74.0060u 0 87.0010u 0 
+ 87.0060u {vddd} 88.0010u {vddd} 88.0060u 0 89.0010u 0 89.0060u {vddd} 90.0010u {vddd} 90.0060u 0 
+ 91.0010u 0 91.0060u {vddd} 92.0010u {vddd} 92.0060u 0 93.0010u 0 93.0060u {vddd} 94.0010u {vddd} 
+ 94.0060u 0 97.0010u 0 97.0060u {vddd} 98.0010u {vddd} 98.0060u 0 99.0010u 0 99.0060u {vddd} 
+ 100.0010u {vddd} 100.0060u 0 101.0010u 0 101.0060u {vddd} 102.0010u {vddd} 102.0060u 0 103.0010u 0 
+ 103.0060u {vddd} 104.0010u {vddd} 104.0060u 0 107.0010u 0 107.0060u {vddd} 108.0010u {vddd} 
+ 108.0060u 0 109.0010u 0 109.0060u {vddd} 110.0010u {vddd} 110.0060u 0 111.0010u 0 111.0060u {vddd} 
+ 112.0010u {vddd} 112.0060u 0 113.0010u 0 113.0060u {vddd} 114.0010u {vddd} 114.0060u 0)
VUP ups 0 pwl(0.0000u 0 6.0010u 0 6.0060u {vddd} 8.0010u {vddd} 8.0060u 0 10.0010u 0 10.0060u {vddd} 
+ 12.0010u {vddd} 12.0060u 0 16.0010u 0 16.0060u {vddd} 18.0010u {vddd} 18.0060u 0 20.0010u 0 
+ 20.0060u {vddd} 22.0010u {vddd} 22.0060u 0 26.0010u 0 26.0060u {vddd} 28.0010u {vddd} 28.0060u 0 
+ 30.0010u 0 30.0060u {vddd} 32.0010u {vddd} 32.0060u 0 46.0010u 0 46.0060u {vddd} 48.0010u {vddd} 
+ 48.0060u 0 50.0010u 0 50.0060u {vddd} 52.0010u {vddd} 52.0060u 0 56.0010u 0 56.0060u {vddd} 
+ 58.0010u {vddd} 58.0060u 0 60.0010u 0 60.0060u {vddd} 62.0010u {vddd} 62.0060u 0 66.0010u 0 
+ 66.0060u {vddd} 68.0010u {vddd} 68.0060u 0 70.0010u 0 70.0060u {vddd} 72.0010u {vddd} 72.0060u 0 
+ 86.0010u 0 86.0060u {vddd} 88.0010u {vddd} 88.0060u 0 90.0010u 0 90.0060u {vddd} 92.0010u {vddd} 
+ 92.0060u 0 96.0010u 0 96.0060u {vddd} 98.0010u {vddd} 98.0060u 0 100.0010u 0 100.0060u {vddd} 
+ 102.0010u {vddd} 102.0060u 0 106.0010u 0 106.0060u {vddd} 108.0010u {vddd} 108.0060u 0 110.0010u 0 
+ 110.0060u {vddd} 112.0010u {vddd} 112.0060u 0)
VWD wds 0 pwl(0.0000u 0 10.0010u 0 10.0060u {vddd} 14.0010u {vddd} 14.0060u 0 20.0010u 0 
+ 20.0060u {vddd} 24.0010u {vddd} 24.0060u 0 30.0010u 0 30.0060u {vddd} 34.0010u {vddd} 34.0060u 0 
+ 50.0010u 0 50.0060u {vddd} 54.0010u {vddd} 54.0060u 0 60.0010u 0 60.0060u {vddd} 64.0010u {vddd} 
+ 64.0060u 0 70.0010u 0 70.0060u {vddd} 74.0010u {vddd} 74.0060u 0 90.0010u 0 90.0060u {vddd} 
+ 94.0010u {vddd} 94.0060u 0 100.0010u 0 100.0060u {vddd} 104.0010u {vddd} 104.0060u 0 110.0010u 0 
+ 110.0060u {vddd} 114.0010u {vddd} 114.0060u 0)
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
XDUT vin 0 fb refi iunit azh azb uph upb wdh wdb sth out enb_rc rcomp
XDN vin vddd 0 out outd lshift_dn

* INPUTS
* Each round holds REFI - FB at one target, in LSB, from just after the last strobe of the round
* before: 0.8 and 0.3 about +0.5 LSB in step 1, -0.3, -0.8, -1.1 and -1.9 in step 2, 1.1 and 1.9
* in step 3. The window's trips lie at 0.53 to 0.61 LSB and the wide ones at 1.25 to 1.83 LSB over
* the corners (rcomp_window), so every target clears its trip by 0.15 LSB or more. The large moves
* fall between steps, so the loop settles within 0.01 LSB.
VTGT tgt 0 pwl(0 0.8 13.1000u 0.8 13.1050u 0.3 23.1000u 0.3 23.1050u -0.3 33.1000u -0.3 
+ 33.1050u -0.8 53.1000u -0.8 53.1050u -1.1 63.1000u -1.1 63.1050u -1.9 73.1000u -1.9 73.1050u 1.1 
+ 93.1000u 1.1 93.1050u 1.9 103.1000u 1.9 103.1050u 1.1)
BVDX vdx 0 V={on}*({x0p}-{lsbp}*v(tgt))

* rshunt gives the held node and the latch's inner nodes a DC path for the operating point, at
* 1 pA/V, a thousandth of what moves VOUT by 0.3 mV through FB.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(refi) v(fb) v(outd) v(refiea) v(xc.xea.ina) v(sth) v(vddd) v(vin)

* LSB AND OFFSET
* LSB from codes 31 and 0 with the half cell off, the offset at the zero-shift code
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam hb=0
reset
op
let top = v(refiea)-v(xc.xea.ina)
set top_v = $&top
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
op
let lsb = (v(refiea)-v(xc.xea.ina) - $top_v)/31
set lsb_v = $&lsb
alterparam b4=1
alterparam hb=1
reset
op
let x0 = v(refi)-v(fb)
set x0_v = $&x0
alterparam x0p = $x0_v
alterparam lsbp = $lsb_v
alterparam on = 1
reset

* DECISIONS
* OUT is read at the end of each strobe clock. The targeted decision of round i is the one whose
* threshold the round's input straddles; every other decision must be right too wherever its input
* is 0.2 LSB or more from its nominal threshold.
tran 10n 115u 0 20n
let vhalf = 0.5*v(vin)[0]
let dhalf = 0.5*v(vddd)[0]
let x = (v(refi)-v(fb))/$lsb_v
let thr = vector(4)
let thr[0] = 0.5
let thr[1] = -0.5
let thr[2] = 1.5
let thr[3] = -1.5
let tgts = vector(9)
let kt = vector(9)
let tgts[0] = 0.8
let kt[0] = 0
let tgts[1] = 0.3
let kt[1] = 0
let tgts[2] = -0.3
let kt[2] = 1
let tgts[3] = -0.8
let kt[3] = 1
let tgts[4] = -1.1
let kt[4] = 3
let tgts[5] = -1.9
let kt[5] = 3
let tgts[6] = 1.1
let kt[6] = 2
let tgts[7] = 1.9
let kt[7] = 2
let tgts[8] = 1.1
let kt[8] = 2
let ok = 0
let others_wrong = 0
let worst_input = 0
let worst_delay = 0
let n = 0
while n < 36
  let i = floor(n/4)
  let k = n - 4*i
  let step = floor(i/3)
  let r = i - 3*step
  let ts = 7u + 40u*step + 10u*r + 2u*k
  let ta = ts - 0.3u
  let tr = ts + 0.95u
  meas tran xin avg x from=$&ta to=$&ts
  meas tran dec find v(outd) at=$&tr
  let high = dec gt dhalf
  let right = high = (xin gt thr[k])
  let targeted = k = kt[i]
  if targeted
    let ok = ok + right
    let worst_input = max(worst_input, abs(xin - tgts[i]))
  else
    let others_wrong = others_wrong + (1 - right)*(abs(xin - thr[k]) ge 0.2)
  end
  if high
    let tf = ts - 0.2u
    meas tran tst when v(sth)=$&vhalf rise=1 from=$&tf
    meas tran tout when v(outd)=$&dhalf rise=1 from=$&tf
    let worst_delay = max(worst_delay, (tout - tst)*1e9)
  end
  let n = n + 1
end
let lsb_mv = $lsb_v*1000
echo "lsb_mv = $&lsb_mv"
echo "decisions_ok = $&ok"
echo "others_wrong = $&others_wrong"
echo "input_error_lsb = $&worst_input"
echo "delay_ns = $&worst_delay"
.endc
.end
