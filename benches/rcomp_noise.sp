rcomp_noise: estimated input-referred noise of one decision of the residual comparator
.param azp=1 upp=0 gop=0.7 vinp=0 rgo=1e15

* FIXTURE
* REFI behind the soft-start's bypass on the reference's 20 pF, FB behind the divider's 117 k with
* the ea's gate, IBIAS-free bias as in the product: IUNIT from 1 uA into the ea's 48-unit diode.
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
CREF vref 0 20p
RBYP vref refi 3k
CREFI refi 0 3.6p
VFBN fbs 0 dc {0.5-vinp} ac 1
RFB fbs fb 117k
CFB fb 0 0.5p
IUN vin iun 1u
XNUD iun iun 0 0 sg13_hv_nmos w=4u l=4u
XNUM iunit iun 0 0 sg13_hv_nmos w=4u l=4u
XMUD iunit iunit vin vin sg13_hv_pmos w=14.4u l=10u ng=48

* CONTROLS
* Static levels at VIN: enabled, strobe low, auto-zero on (azp=1) or the +0.5 LSB threshold (azp=0,
* upp=1). In the second state GO is held at its auto-zero level through 1 kOhm with no noise of its
* own (the first state leaves it open at 1 POhm), so the sampled noise is added once, below.
VAZ az 0 {azp*vdd}
VAZB azb 0 {(1-azp)*vdd}
VUP up 0 {upp*vdd}
VUPB upb 0 {(1-upp)*vdd}
VWD wd 0 0
VWDB wdb 0 {vdd}
VST st 0 0
VENB enb 0 0
VGO gos 0 {gop}
RGO gos xdut.go {rgo} noisy=0

XDUT vin 0 fb refi iunit az azb up upb wd wdb st out enb rcomp

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* AUTO-ZERO
* GO's level and its noise with the loop closed, which the switch samples as it opens
op
let go_az = v(xdut.go)
set go_v = $&go_az
noise v(xdut.go) VFBN dec 20 1 1G
setplot noise2
let sampled = onoise_total
set sampled_v = $&sampled
setplot const

* DECISION
* +0.5 LSB threshold with GO held at its auto-zero level. A DC sweep of FB finds the trip, where
* VO equals GO, and the gains and the noise are taken there.
alterparam azp=0
alterparam upp=1
alterparam gop=$go_v
alterparam rgo=1k
reset
dc VFBN 0.4950 0.5050 10u
meas dc fb_trip when v(xdut.vo)=$go_v
set trip_v = $&fb_trip
alter VFBN dc = $trip_v
op
let d0 = v(xdut.vo)
set d0_v = $&d0
let fb_lo = $trip_v - 10u
set fb_lo_v = $&fb_lo
alter VFBN dc = $fb_lo_v
op
let gain = (v(xdut.vo)-$d0_v)/10u
set gain_v = $&gain
alter VFBN dc = $trip_v
let trip_mv = (0.5-$trip_v)*1000
echo "trip_mv = $&trip_mv"

* Noise of VO from 20 kHz, below which the auto-zero within 8 us of every decision removes it, to
* 100 MHz, far above VO's own pole near 1 MHz that limits the band. GO is held, so its share is
* the sampled noise above, divided by the gain from FB to VO.
noise v(xdut.vo) VFBN dec 20 20k 100Meg
let decision = onoise_total/abs($gain_v)
let held = $sampled_v/abs($gain_v)
let total = sqrt(decision^2 + held^2)
let d_uv = decision*1e6
let h_uv = held*1e6
let t_uv = total*1e6
let n3 = 3*total*1000
echo "gain = $gain_v"
echo "decision_noise_uv = $&d_uv"
echo "held_noise_uv = $&h_uv"
echo "noise_uv = $&t_uv"
echo "noise_3sigma_mv = $&n3"
.endc
.end
