* Supply flag of the recalibration, VIN above the monitor's rising trip
.subckt vinok VIN VSS VREF TAP BP VINOK

* COMPARATOR
* TAP is VIN/3.3 from the monitor's divider and BP its PMOS bias line. As in supgood, the two sides
* meet as currents at O, which is high while TAP is above VREF.
XPT S BP VIN VIN sg13_hv_pmos w=1u l=2u           ; equal to the monitor's reference leg, about 50 nA
XPV LB TAP S S sg13_hv_pmos w=8u l=2u            ; wide, weak inversion down to VIN 1.3 V
XPR LG VREF S S sg13_hv_pmos w=8u l=2u
XNLB LB LB VSS VSS sg13_hv_nmos w=1u l=8u
XNMB O LB VSS VSS sg13_hv_nmos w=1u l=8u
XNLG LG LG VSS VSS sg13_hv_nmos w=1u l=8u
XNMG PG LG VSS VSS sg13_hv_nmos w=1u l=8u
XPLG PG PG VIN VIN sg13_hv_pmos w=1u l=8u
XPMG O PG VIN VIN sg13_hv_pmos w=1u l=8u

* OUTPUT
* O crosses the middle slowly on a slow VIN ramp, so the first inverter is long to hold its current near 1 uA.
XPI OB O VIN VIN sg13_hv_pmos w=0.5u l=20u
XNI OB O VSS VSS sg13_hv_nmos w=0.5u l=20u
XPO VINOK OB VIN VIN sg13_hv_pmos w=1u l=0.45u
XNO VINOK OB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* WIRE LOADS
CWO O VSS 2f
CWOB OB VSS 2f
CWOK VINOK VSS 10f
.ends vinok
