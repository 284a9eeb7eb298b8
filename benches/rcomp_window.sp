rcomp_window: trip points of the residual comparator in ldo_core's loop, against the LSB of the same corner
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=1 cb=0

* LOOP
* ldo_core at 100 uA with the soft-start in RUN and comp powered down. The ea's REFI gate sits on
* REFI through vdx, so REFI - FB at the comparator follows -vdx plus the ea's own offset.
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
* Two tracking steps from 2 us and 42 us, clocked as the controller does
VEN ens 0 pwl(0.0000u 0 2.0010u 0 2.0060u {vddd} 34.0010u {vddd} 34.0060u 0 42.0010u 0 
+ 42.0060u {vddd} 74.0010u {vddd} 74.0060u 0)
VAZ azs 0 pwl(0.0000u 0 2.0010u 0 2.0060u {vddd} 6.0010u {vddd} 6.0060u 0 14.0010u 0 14.0060u {vddd} 
+ 16.0010u {vddd} 16.0060u 0 24.0010u 0 24.0060u {vddd} 26.0010u {vddd} 26.0060u 0 42.0010u 0 
+ 42.0060u {vddd} 46.0010u {vddd} 46.0060u 0 54.0010u 0 54.0060u {vddd} 56.0010u {vddd} 56.0060u 0 
+ 64.0010u 0 64.0060u {vddd} 66.0010u {vddd} 66.0060u 0)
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
+ 72.0010u {vddd} 72.0060u 0 73.0010u 0 73.0060u {vddd} 74.0010u {vddd} 74.0060u 0)
VUP ups 0 pwl(0.0000u 0 6.0010u 0 6.0060u {vddd} 8.0010u {vddd} 8.0060u 0 10.0010u 0 10.0060u {vddd} 
+ 12.0010u {vddd} 12.0060u 0 16.0010u 0 16.0060u {vddd} 18.0010u {vddd} 18.0060u 0 20.0010u 0 
+ 20.0060u {vddd} 22.0010u {vddd} 22.0060u 0 26.0010u 0 26.0060u {vddd} 28.0010u {vddd} 28.0060u 0 
+ 30.0010u 0 30.0060u {vddd} 32.0010u {vddd} 32.0060u 0 46.0010u 0 46.0060u {vddd} 48.0010u {vddd} 
+ 48.0060u 0 50.0010u 0 50.0060u {vddd} 52.0010u {vddd} 52.0060u 0 56.0010u 0 56.0060u {vddd} 
+ 58.0010u {vddd} 58.0060u 0 60.0010u 0 60.0060u {vddd} 62.0010u {vddd} 62.0060u 0 66.0010u 0 
+ 66.0060u {vddd} 68.0010u {vddd} 68.0060u 0 70.0010u 0 70.0060u {vddd} 72.0010u {vddd} 72.0060u 0)
VWD wds 0 pwl(0.0000u 0 10.0010u 0 10.0060u {vddd} 14.0010u {vddd} 14.0060u 0 20.0010u 0 
+ 20.0060u {vddd} 24.0010u {vddd} 24.0060u 0 30.0010u 0 30.0060u {vddd} 34.0010u {vddd} 34.0060u 0 
+ 50.0010u 0 50.0060u {vddd} 54.0010u {vddd} 54.0060u 0 60.0010u 0 60.0060u {vddd} 64.0010u {vddd} 
+ 64.0060u 0 70.0010u 0 70.0060u {vddd} 74.0010u {vddd} 74.0060u 0)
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

* SERVO
* Each threshold has its own input, 0.5 or 1.5 nominal LSB plus dv1 to dv4, applied from the strobe
* before it (or the start of the round) to just after its own strobe, so the loop has 2 us to
* follow. OUT is read 0.35 to 0.45 us into the strobe, and the input moves 256 uV towards the
* trip after each decision of the first round, half as much each round after, down to 8 uV.
VS1 s1 0 pwl(0 0 2.0000u 0 2.0050u 1 7.1000u 1 7.1050u 0 14.0000u 0 14.0050u 1 17.1000u 1 17.1050u 0 
+ 24.0000u 0 24.0050u 1 27.1000u 1 27.1050u 0 42.0000u 0 42.0050u 1 47.1000u 1 47.1050u 0 54.0000u 0 
+ 54.0050u 1 57.1000u 1 57.1050u 0 64.0000u 0 64.0050u 1 67.1000u 1 67.1050u 0)
VS2 s2 0 pwl(0 0 7.1000u 0 7.1050u 1 9.1000u 1 9.1050u 0 17.1000u 0 17.1050u 1 19.1000u 1 19.1050u 0 
+ 27.1000u 0 27.1050u 1 29.1000u 1 29.1050u 0 47.1000u 0 47.1050u 1 49.1000u 1 49.1050u 0 57.1000u 0 
+ 57.1050u 1 59.1000u 1 59.1050u 0 67.1000u 0 67.1050u 1 69.1000u 1 69.1050u 0)
VS3 s3 0 pwl(0 0 9.1000u 0 9.1050u 1 11.1000u 1 11.1050u 0 19.1000u 0 19.1050u 1 21.1000u 1 
+ 21.1050u 0 29.1000u 0 29.1050u 1 31.1000u 1 31.1050u 0 49.1000u 0 49.1050u 1 51.1000u 1 51.1050u 0 
+ 59.1000u 0 59.1050u 1 61.1000u 1 61.1050u 0 69.1000u 0 69.1050u 1 71.1000u 1 71.1050u 0)
VS4 s4 0 pwl(0 0 11.1000u 0 11.1050u 1 13.1000u 1 13.1050u 0 21.1000u 0 21.1050u 1 23.1000u 1 
+ 23.1050u 0 31.1000u 0 31.1050u 1 33.1000u 1 33.1050u 0 51.1000u 0 51.1050u 1 53.1000u 1 53.1050u 0 
+ 61.1000u 0 61.1050u 1 63.1000u 1 63.1050u 0 71.1000u 0 71.1050u 1 73.1000u 1 73.1050u 0)
VW1 w1 0 pwl(0 0 7.3500u 0 7.3550u 1 7.4500u 1 7.4550u 0 17.3500u 0 17.3550u 1 17.4500u 1 17.4550u 0 
+ 27.3500u 0 27.3550u 1 27.4500u 1 27.4550u 0 47.3500u 0 47.3550u 1 47.4500u 1 47.4550u 0 57.3500u 0 
+ 57.3550u 1 57.4500u 1 57.4550u 0 67.3500u 0 67.3550u 1 67.4500u 1 67.4550u 0)
VW2 w2 0 pwl(0 0 9.3500u 0 9.3550u 1 9.4500u 1 9.4550u 0 19.3500u 0 19.3550u 1 19.4500u 1 19.4550u 0 
+ 29.3500u 0 29.3550u 1 29.4500u 1 29.4550u 0 49.3500u 0 49.3550u 1 49.4500u 1 49.4550u 0 59.3500u 0 
+ 59.3550u 1 59.4500u 1 59.4550u 0 69.3500u 0 69.3550u 1 69.4500u 1 69.4550u 0)
VW3 w3 0 pwl(0 0 11.3500u 0 11.3550u 1 11.4500u 1 11.4550u 0 21.3500u 0 21.3550u 1 21.4500u 1 
+ 21.4550u 0 31.3500u 0 31.3550u 1 31.4500u 1 31.4550u 0 51.3500u 0 51.3550u 1 51.4500u 1 51.4550u 0 
+ 61.3500u 0 61.3550u 1 61.4500u 1 61.4550u 0 71.3500u 0 71.3550u 1 71.4500u 1 71.4550u 0)
VW4 w4 0 pwl(0 0 13.3500u 0 13.3550u 1 13.4500u 1 13.4550u 0 23.3500u 0 23.3550u 1 23.4500u 1 
+ 23.4550u 0 33.3500u 0 33.3550u 1 33.4500u 1 33.4550u 0 53.3500u 0 53.3550u 1 53.4500u 1 53.4550u 0 
+ 63.3500u 0 63.3550u 1 63.4500u 1 63.4550u 0 73.3500u 0 73.3550u 1 73.4500u 1 73.4550u 0)
VSTEP stp 0 pwl(0 256u 14u 256u 14.005u 128u 24u 128u 24.005u 64u 34u 64u 34.005u 32u 54u 32u 54.005u 16u
+ 64u 16u 64.005u 8u)
BVDX vdx 0 V=-(v(s1)*(0.555m+v(dv1))+v(s2)*(-0.555m+v(dv2))+v(s3)*(1.665m+v(dv3))+v(s4)*(-1.665m+v(dv4)))
BI1 0 dv1 I=-1p*v(w1)*v(stp)/100n*tanh((v(outd)-{vddd/2})/50m)
CDV1 dv1 0 1p
RDV1 dv1 0 1e15
BI2 0 dv2 I=-1p*v(w2)*v(stp)/100n*tanh((v(outd)-{vddd/2})/50m)
CDV2 dv2 0 1p
RDV2 dv2 0 1e15
BI3 0 dv3 I=-1p*v(w3)*v(stp)/100n*tanh((v(outd)-{vddd/2})/50m)
CDV3 dv3 0 1p
RDV3 dv3 0 1e15
BI4 0 dv4 I=-1p*v(w4)*v(stp)/100n*tanh((v(outd)-{vddd/2})/50m)
CDV4 dv4 0 1p
RDV4 dv4 0 1e15

* rshunt gives the held node and the latch's inner nodes a DC path for the operating point, at
* 1 pA/V, a thousandth of what moves VOUT by 0.3 mV through FB.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(refi) v(fb) v(outd) v(refiea) v(xc.xea.ina)

* LSB
* codes 31 and 0 with the half cell off, as trimdac does
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam hb=0
reset
op
let top = (v(refiea)-v(xc.xea.ina))*1000
set top_mv = $&top
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
op
let lsb = ((v(refiea)-v(xc.xea.ina))*1000 - $top_mv)/31
set lsb_mv = $&lsb

* TRIP POINTS
* the input REFI - FB over the 0.3 us before each threshold's last strobe, 8 uV from its trip
alterparam b4=1
alterparam hb=1
reset
tran 10n 74.6u 0 20n
let x = (v(refi)-v(fb))*1000
meas tran tp05 avg x from=66.701u to=67.001u
meas tran tm05 avg x from=68.701u to=69.001u
meas tran tp15 avg x from=70.701u to=71.001u
meas tran tm15 avg x from=72.701u to=73.001u
let centre = (tp05 + tm05)/2
let wp05 = (tp05 - centre)/$lsb_mv
let wm05 = (centre - tm05)/$lsb_mv
let wp15 = (tp15 - centre)/$lsb_mv
let wm15 = (centre - tm15)/$lsb_mv
echo "lsb_mv = $lsb_mv"
echo "centre_mv = $&centre"
echo "win_p05_lsb = $&wp05"
echo "win_m05_lsb = $&wm05"
echo "win_p15_lsb = $&wp15"
echo "win_m15_lsb = $&wm15"
.endc
.end
