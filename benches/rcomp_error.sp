rcomp_error: window centre of the residual comparator after auto-zero, by successive approximation
.param dvp0=0.56m dvm0=-0.56m

* SUPPLIES, REFERENCE AND FEEDBACK
* A stand-in for ldo_core keeps the run short: REFI behind the soft-start's bypass on the 20 pF
* reference node, FB behind the divider's 117 k with the ea's gate, both at the product's levels.
VIN vin 0 {vdd}
VDDD vddd 0 {vddd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
CREF vref 0 20p
RBYP vref refi 3k
CREFI refi 0 3.6p
BFB fbs 0 V=v(refi)-v(selm)*({dvm0}+v(dvm))-(1-v(selm))*({dvp0}+v(dvp))
RFB fbs fb 117k
CFB fb 0 0.5p

* BIAS
* IBIAS from a PMOS mirror of 1 uA, IUNIT from 1 uA into the ea's 48-unit diode
IREF iref 0 1u
XPBD iref iref vin vin sg13_hv_pmos w=2u l=4u
XPBA ibc iref vin vin sg13_hv_pmos w=2u l=4u
IUN vin iun 1u
XNUD iun iun 0 0 sg13_hv_nmos w=4u l=4u
XNUM iunit iun 0 0 sg13_hv_nmos w=4u l=4u
XMUD iunit iunit vin vin sg13_hv_pmos w=14.4u l=10u ng=48

* CONTROLS
* A step of three rounds from 2.5 us, clocked as the controller does. Each round decides at +0.5,
* -0.5, +0.5 and -0.5 LSB, so each threshold gets six decisions.
VEN ens 0 pwl(0.0000u 0 2.5010u 0 2.5060u {vddd} 34.5010u {vddd} 34.5060u 0)
VAZ azs 0 pwl(0.0000u 0 2.5010u 0 2.5060u {vddd} 6.5010u {vddd} 6.5060u 0 14.5010u 0 14.5060u {vddd} 
+ 16.5010u {vddd} 16.5060u 0 24.5010u 0 24.5060u {vddd} 26.5010u {vddd} 26.5060u 0)
VST sts 0 pwl(0.0000u 0 7.5010u 0 7.5060u {vddd} 8.5010u {vddd} 8.5060u 0 9.5010u 0 9.5060u {vddd} 
+ 10.5010u {vddd} 10.5060u 0 11.5010u 0 11.5060u {vddd} 12.5010u {vddd} 12.5060u 0 13.5010u 0 
+ 13.5060u {vddd} 14.5010u {vddd} 14.5060u 0 17.5010u 0 17.5060u {vddd} 18.5010u {vddd} 18.5060u 0 
+ 19.5010u 0 19.5060u {vddd} 20.5010u {vddd} 20.5060u 0 21.5010u 0 21.5060u {vddd} 22.5010u {vddd} 
+ 22.5060u 0 23.5010u 0 23.5060u {vddd} 24.5010u {vddd} 24.5060u 0 27.5010u 0 27.5060u {vddd} 
+ 28.5010u {vddd} 28.5060u 0 29.5010u 0 29.5060u {vddd} 30.5010u {vddd} 30.5060u 0 31.5010u 0 
+ 31.5060u {vddd} 32.5010u {vddd} 32.5060u 0 33.5010u 0 33.5060u {vddd} 34.5010u {vddd} 34.5060u 0)
VUP ups 0 pwl(0.0000u 0 6.5010u 0 6.5060u {vddd} 8.5010u {vddd} 8.5060u 0 10.5010u 0 10.5060u {vddd} 
+ 12.5010u {vddd} 12.5060u 0 16.5010u 0 16.5060u {vddd} 18.5010u {vddd} 18.5060u 0 20.5010u 0 
+ 20.5060u {vddd} 22.5010u {vddd} 22.5060u 0 26.5010u 0 26.5060u {vddd} 28.5010u {vddd} 28.5060u 0 
+ 30.5010u 0 30.5060u {vddd} 32.5010u {vddd} 32.5060u 0)
VWD wds 0 pwl(0.0000u 0)
REN ens en 1k
RAZ azs az 1k
RST sts st 1k
RUP ups up 1k
RWD wds wd 1k
XUE vddd vin 0 vin en enh enb lshift_up
XUA vddd vin 0 vin az azh azb lshift_up
XUU vddd vin 0 vin up uph upb lshift_up
XUW vddd vin 0 vin wd wdh wdb lshift_up
XUS vddd vin 0 vin st sth stb lshift_up

* DEVICE UNDER TEST
VMI vin vinr 0
XDUT vinr 0 fb refi iunit azh azb uph upb wdh wdb sth out enb rcomp
XDN vin vddd 0 out outd lshift_dn

* SERVO
* OUT is read from 0.35 to 0.45 us into each strobe clock, after the longest delay allowed. dvp and
* dvm move the +0.5 and -0.5 LSB inputs towards their trips, by 256 uV after the first decision and
* by half as much after each one that follows, down to 8 uV. selm picks the input of the decision
* under way from the start of its threshold clock.
VWP wp 0 pwl(0 0 7.85u 0 7.855u 1 7.95u 1 7.955u 0 11.85u 0 11.855u 1 11.95u 1 11.955u 0 17.85u 0
+ 17.855u 1 17.95u 1 17.955u 0 21.85u 0 21.855u 1 21.95u 1 21.955u 0 27.85u 0 27.855u 1 27.95u 1
+ 27.955u 0 31.85u 0 31.855u 1 31.95u 1 31.955u 0)
VWM wm 0 pwl(0 0 9.85u 0 9.855u 1 9.95u 1 9.955u 0 13.85u 0 13.855u 1 13.95u 1 13.955u 0 19.85u 0
+ 19.855u 1 19.95u 1 19.955u 0 23.85u 0 23.855u 1 23.95u 1 23.955u 0 29.85u 0 29.855u 1 29.95u 1
+ 29.955u 0 33.85u 0 33.855u 1 33.95u 1 33.955u 0)
VSELM selm 0 pwl(0 0 8.5u 0 8.505u 1 10.5u 1 10.505u 0 12.5u 0 12.505u 1 14.5u 1 14.505u 0 18.5u 0
+ 18.505u 1 20.5u 1 20.505u 0 22.5u 0 22.505u 1 24.5u 1 24.505u 0 28.5u 0 28.505u 1 30.5u 1
+ 30.505u 0 32.5u 0 32.505u 1 34.5u 1 34.505u 0)
VSTEP stp 0 pwl(0 256u 10u 256u 10.005u 128u 14u 128u 14.005u 64u 20u 64u 20.005u 32u 24u 32u
+ 24.005u 16u 30u 16u 30.005u 8u)
BIP 0 dvp I=-1p*v(wp)*v(stp)/100n*tanh((v(outd)-{vddd/2})/50m)
CDVP dvp 0 1p
RDVP dvp 0 1e15
BIM 0 dvm I=-1p*v(wm)*v(stp)/100n*tanh((v(outd)-{vddd/2})/50m)
CDVM dvm 0 1p
RDVM dvm 0 1e15

* rshunt gives the held node and the latch's inner nodes a DC path for the operating point, at
* 1 pA/V. The run starts from the operating point, because the comparator's well takes about
* 100 us to charge from zero through its quarter unit.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(outd) v(dvp) v(dvm) i(VMI)
tran 10n 34.6u 0 50n
meas tran dvp_end find v(dvp) at=34.1u
meas tran dvm_end find v(dvm) at=34.1u
meas tran ion avg i(VMI) from=3u to=34u
let trip_plus = (dvp_end + 0.56m)*1000
let trip_minus = (dvm_end - 0.56m)*1000
let centre = (trip_plus + trip_minus)/2
let half = (trip_plus - trip_minus)/2
let ion_ua = ion*1e6
echo "error_mv = $&centre"
echo "trip_plus_mv = $&trip_plus"
echo "trip_minus_mv = $&trip_minus"
echo "half_width_mv = $&half"
echo "ion_ua = $&ion_ua"
.endc
.end
