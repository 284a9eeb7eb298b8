* Light-load flag from a copy of the pass device
.subckt llsense VIN VSS VG VOUT IBIAS LL

* PASS COPY
* The copy shares the pass gate and source. Its drain is the comparison node D, where it meets the
* threshold sink, so its VSD differs from the pass device's; the threshold window is wide enough.
XMC D VG VIN VIN sg13_hv_pmos w=2u l=0.45u        ; 1:5000 of the pass, a quarter finger

* THRESHOLD
* IBIAS brings 0.25 uA. The sink on D is 0.65 uA while LL is high and 0.43 uA while it is low, so
* the flag clears near 2.5 mA of load and sets again near 1.6 mA.
XND IBIAS IBIAS VSS VSS sg13_hv_nmos w=1u l=8u
XNB D IBIAS VSS VSS sg13_hv_nmos w=1.7u l=8u       ; always on
XNH D IBIAS NH VSS sg13_hv_nmos w=0.9u l=8u        ; hysteresis leg, on while the load is light
XSH NH LL VSS VSS sg13_hv_nmos w=1u l=0.45u

* OUTPUT
* D sits at a rail except while the load crosses the threshold, which a slow load ramp can make last
* for microseconds. The first inverter is long so that its current stays near 1 uA there.
XPI DB D VIN VIN sg13_hv_pmos w=0.5u l=20u
XNI DB D VSS VSS sg13_hv_nmos w=0.5u l=20u
XPB LLB DB VIN VIN sg13_hv_pmos w=0.5u l=0.45u
XNB2 LLB DB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XPO LL LLB VIN VIN sg13_hv_pmos w=1u l=0.45u
XNO LL LLB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* WIRE LOADS
CWD D VSS 5f
CWDB DB VSS 2f
CWLLB LLB VSS 2f
CWLL LL VSS 10f
.ends llsense
