* Pass-gate driver with class-B transient sink and source on the gate
.subckt buffer VIN VSS V1 V2 VG VOUT IBIAS IBIASF PASSOFF PASSON

* PULL-UP
XMD V2 V2 VIN VIN sg13_hv_pmos w=4u l=1u ; diode for the gain2 and XMFN currents
XMPU VG V2 VIN VIN sg13_hv_pmos w=12u l=1u ng=3 ; three times the diode, 12 uA idle

* PULL-DOWN
XMBT IBIAS IBIAS NB VSS sg13_hv_nmos w=2u l=0.5u ; self-cascoded replica of one pull-down finger
XMBB NB IBIAS VSS VSS sg13_hv_nmos w=2u l=2u
XSON IBIAS PASSON NG VSS sg13_hv_nmos w=1u l=0.45u
XSOFF NG PASSOFF VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPT VG NG NS VSS sg13_hv_nmos w=6u l=0.5u ng=3 ; three fingers, 12 uA idle
XMPB NS NG VSS VSS sg13_hv_nmos w=6u l=2u ng=3

* BIAS
XMND IBIASF IBIASF VSS VSS sg13_hv_nmos w=2u l=2u ; 2 uA from the bias block
XMNS VBP IBIASF VSS VSS sg13_hv_nmos w=2u l=2u
XMPD VBP VBP VIN VIN sg13_hv_pmos w=2u l=1u
XMFP IBIAS VBP VIN VIN sg13_hv_pmos w=2u l=1u ; fixed 2 uA share of the pull-down input
XRFN IBIASF GN VSS rppd w=0.5u l=192u b=0 ; 100k, 0.2 us with XCFN
XCFN VOUT GN cap_cmim w=37u l=37u ; 2 pF
XMFN V2 GN VSS VSS sg13_hv_nmos w=2u l=2u ; linear share of a rise into the pull-up

* DETECTOR BIAS
XPR NBC VBP VIN VIN sg13_hv_pmos w=1u l=1u ; 1 uA into the CG replica stack
XMBC NBC NBC NBS VSS sg13_hv_nmos w=10u l=1u ; replica of XMCN
XMBS NBS NBS VSS VSS sg13_hv_nmos w=4u l=1u ; replica of XMSN, wide so that XMCN stays saturated at VIN 1.8 V
XPG NGD VBP VIN VIN sg13_hv_pmos w=2u l=1u ; 2 uA
XMGD NGD NGD VSS VSS sg13_hv_nmos w=10u l=2u ; weak-inversion unit of XMRD
XNCB VCAS IBIASF VSS VSS sg13_hv_nmos w=1u l=2u ; 1 uA, half of XMND
XPCD VCAS VCAS VIN VIN sg13_hv_pmos w=1u l=4u ; narrow and long, so its VSG exceeds XPC's by the drop XPF2 keeps

* FALL DETECTOR
* A falling VOUT pulls SN down through XCFS, so XMCN passes Cf dVOUT/dt on top of its 2 uA.
* XPF2 copies it twice into DX against the 5 uA of XMT, so the sink is off at rest. XMT takes
* its gate from the replica stack that also sets XMSN, so the dead zone holds its ratio over VIN.
* XCVS adds the current that a falling VIN needs to move the VOUT side of the gate.
XCFS VOUT SN cap_cmim w=52u l=52u ; 4 pF
XCVS VIN SN cap_cmim w=28u l=28u ; 1.2 pF
XMSN SN NBS VSS VSS sg13_hv_nmos w=8u l=1u ng=2 ; 2 uA, sets the CG's input time constant with XCFS
XMCN P1 NBC SN VSS sg13_hv_nmos w=10u l=1u
XPF1 P1 P1 VIN VIN sg13_hv_pmos w=8u l=2u ng=2 ; wide, so P1 keeps XMCN saturated at VIN 1.8 V
XPF2 DC P1 VIN VIN sg13_hv_pmos w=16u l=2u ng=4 ; twice XPF1, short so that P1 stays light
XPC DX VCAS DC VIN sg13_hv_pmos w=16u l=1u ng=4 ; cascode, holds XPF2 near 0.4 V VSD at every VIN
XMT DX NBS VSS VSS sg13_hv_nmos w=20u l=1u ng=5 ; threshold 5 uA, five times XMBS so that it follows the replica over VIN
XMDD DX DX VSS VSS sg13_hv_nmos w=2u l=0.5u
XMS VG DX VSS VSS sg13_hv_nmos w=40u l=0.5u ng=8 ; twenty times XMDD
XSDX DX PASSOFF VSS VSS sg13_hv_nmos w=1u l=0.45u ; sink off while PASSOFF

* RISE DETECTOR
* XMCP mirrors the fall detector's CG, with its gate on VSS so that SP sits one VSG above
* ground and does not follow VIN. XMRD adds a share that grows exponentially with the rise
* itself, because a falling load needs the gate to keep moving at the end of its ramp.
XCFP VOUT SP cap_cmim w=52u l=52u ; 4 pF
XCVP VIN SP cap_cmim w=38u l=38u ; 2.1 pF
XPS SP VBP VIN VIN sg13_hv_pmos w=2u l=1u ; 2 uA
XMCP N1 VSS SP SP sg13_hv_pmos w=2u l=1u ; narrow, so SP stays above N1
XNR1 N1 N1 VSS VSS sg13_hv_nmos w=8u l=2u ng=2
XNR2 DH N1 NE VSS sg13_hv_nmos w=16u l=2u ng=4 ; long, so a high VIN does not lift it to the threshold
XRGD NGD GD VSS rppd w=0.5u l=770u b=0 ; 400k, 0.8 us with XCGD
XCGD VOUT GD cap_cmim w=37u l=37u ; 2 pF
XMRD DH GD NE VSS sg13_hv_nmos w=10u l=2u ; 2 uA at rest
* XME lets the source act only while the error amplifier also asks for a higher gate. In the
* soft-start ramp V1 sits near ground, and a rising output must not be pushed back there.
XME NE V1 VSS VSS sg13_hv_nmos w=200u l=0.5u ng=20 ; weak inversion, so it passes 100 uA at the 0.62 to 0.76 V of V1 in regulation and nothing below 0.4 V
XMH DH VBP VIN VIN sg13_hv_pmos w=7u l=1u ng=7 ; threshold 7 uA against 6 uA at rest
XMDU DH DH VIN VIN sg13_hv_pmos w=2u l=0.5u
XMU VG DH VIN VIN sg13_hv_pmos w=40u l=0.5u ng=8 ; twenty times XMDU

* INNER COMPENSATION
XCM2 VOUT VG cap_cmim w=102u l=102u ; inner Miller 15.6 pF: the local loop keeps 45 deg at 100 uA and 100 pF under mismatch, and 16.2 pF rang a third time at ff_hot_low

* PASS OFF
XSVG VG PASSON VIN VIN sg13_hv_pmos w=2u l=0.45u ; ties VG to VIN while PASSOFF

* WIRE LOADS
CWVG VG VSS 50f
CWNS NS VSS 10f
CWGN GN VSS 5f
CWSP SP VSS 5f
CWGD GD VSS 5f
CWN1 N1 VSS 5f
CWSN SN VSS 5f
CWP1 P1 VSS 5f
CWDX DX VSS 10f
CWDC DC VSS 5f
CWCB VCAS VSS 5f
CWDH DH VSS 10f
CWNE NE VSS 5f
.ends buffer
