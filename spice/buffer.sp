* Pass-gate driver with a capacitively coupled fast path
.subckt buffer VIN VSS V2 VG VOUT IBIAS IBIASF PASSOFF PASSON

* PULL-UP
XMD V2 V2 VIN VIN sg13_hv_pmos w=4u l=1u ; diode for the gain2 and fast-path currents
XMPU VG V2 VIN VIN sg13_hv_pmos w=12u l=1u ng=3 ; three times the diode, 12 uA idle

* PULL-DOWN
XMBT IBIAS IBIAS NB VSS sg13_hv_nmos w=2u l=0.5u ; self-cascoded replica of one pull-down finger
XMBB NB IBIAS VSS VSS sg13_hv_nmos w=2u l=2u
XSON IBIAS PASSON NG VSS sg13_hv_nmos w=1u l=0.45u
XSOFF NG PASSOFF VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPT VG NG NS VSS sg13_hv_nmos w=6u l=0.5u ng=3 ; three fingers, 12 uA idle
XMPB NS NG VSS VSS sg13_hv_nmos w=6u l=2u ng=3

* FAST-PATH BIAS
XMND IBIASF IBIASF VSS VSS sg13_hv_nmos w=2u l=2u ; 2 uA from the bias block
XMNS VBP IBIASF VSS VSS sg13_hv_nmos w=2u l=2u
XMPD VBP VBP VIN VIN sg13_hv_pmos w=2u l=1u
XRFN IBIASF GN VSS rppd w=0.5u l=192u b=0 ; 100k, 0.2 us with Cf, short enough that a soft-start ramp barely biases the path
XRFP VBP GP VSS rppd w=0.5u l=192u b=0

* FAST PATH
* A dip on VOUT lowers GP, so MFP adds to the pull-down's input; a rise lifts GN, so MFN adds to the pull-up.
* Both currents grow exponentially with the step while idling at 2 uA.
XCFP VOUT GP cap_cmim w=37u l=37u ; Cf 2 pF
XCFN VOUT GN cap_cmim w=37u l=37u ; 2 pF
XMFP IBIAS GP VIN VIN sg13_hv_pmos w=2u l=1u ; copy of the 2 uA reference
XMFN V2 GN VSS VSS sg13_hv_nmos w=2u l=2u

* INNER COMPENSATION
XCM2 VOUT VG cap_cmim w=80u l=80u ; inner Miller 9.6 pF damps the VG and VOUT pair at 100 uA

* PASS OFF
XSVG VG PASSON VIN VIN sg13_hv_pmos w=2u l=0.45u ; ties VG to VIN while PASSOFF

* WIRE LOADS
CWVG VG VSS 50f
CWNS NS VSS 10f
CWGP GP VSS 5f
CWGN GN VSS 5f
.ends buffer
