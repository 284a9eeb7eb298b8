* VIN, VDDD and VREF monitor with hysteresis
.subckt supgood VIN VDDD VSS VREF RSTB TAPOK BP

* VIN DIVIDER
* 100 k units of rppd w=0.5u l=192u. TAPV = VIN/3.3 while RSTB is low and VIN/2.44 once it is high,
* so VIN trips near 1.65 V rising and 1.22 V falling. TAPOK = VIN/3.3 while RSTB is high, for the
* supply flag of the recalibration, which trips at the monitor's rising trip.
XRV1 VIN TAPV VSS rppd w=0.5u l=4416u b=0           ; 23 units
XRV2A TAPV TAPOK VSS rppd w=0.5u l=806.4u b=0       ; 4.2 units
XRV2B TAPOK NV VSS rppd w=0.5u l=1113.6u b=0        ; 5.8 units
XRV3 NV VSS VSS rppd w=0.5u l=1152u b=0             ; 6 units, shorted while RSTB is low
XSV NV GB VSS VSS sg13_hv_nmos w=1u l=0.45u

* VDDD DIVIDER
* TAPD = 0.625 VDDD (0.69 once good) sets the VDDD trip near 0.8 V rising and 0.72 V falling.
* TAPR = 0.32 VDDD (0.26 once good) is the level that VREF must exceed.
XRD1 VDDD TAPD VSS rppd w=0.5u l=1440u b=0          ; 7.5 units
XRD2 TAPD ND VSS rppd w=0.5u l=864u b=0             ; 4.5 units, shorted while RSTB is low
XRD3 ND TAPR VSS rppd w=0.5u l=1171u b=0            ; 6.1 units
XRD4 TAPR VSS VSS rppd w=0.5u l=1229u b=0           ; 6.4 units
XSD TAPD GB ND VSS sg13_hv_nmos w=1u l=0.45u

* BIAS
* Needs no start-up and no VDDD. The current grows with VIN, which only speeds the comparators up.
XPB0 BN VSS VIN VIN sg13_hv_pmos w=0.5u l=200u      ; about 100 nA at 2.5 V
XNB0 BN BN VSS VSS sg13_hv_nmos w=2u l=8u
XNB1 BP BN VSS VSS sg13_hv_nmos w=1u l=8u           ; half, for the PMOS side
XPB1 BP BP VIN VIN sg13_hv_pmos w=1u l=2u           ; small gates on BP, so it follows a fast VIN ramp

* SUPPLY COMPARATOR
* The tap side holds two inputs in parallel, so the lower of TAPV and TAPD is compared with VREF.
* Both comparators end in a current comparison at O2 (O4): the bad side's current pulls it down
* directly, the good side's current pulls it up through one more mirror. At power-up the longer path
* is the slower one, and a trickle sink makes a starved comparator read bad.
XPT1 S1 BP VIN VIN sg13_hv_pmos w=2u l=2u           ; twice the reference
XPV LB1 TAPV S1 S1 sg13_hv_pmos w=8u l=2u           ; wide, to stay in weak inversion down to VIN 1.3 V
XPD LB1 TAPD S1 S1 sg13_hv_pmos w=8u l=2u
XPR1 LG1 VREF S1 S1 sg13_hv_pmos w=8u l=2u
XNLB1 LB1 LB1 VSS VSS sg13_hv_nmos w=1u l=8u
XNMB1 O2 LB1 VSS VSS sg13_hv_nmos w=1u l=8u
XNLG1 LG1 LG1 VSS VSS sg13_hv_nmos w=1u l=8u
XNMG1 PG1 LG1 VSS VSS sg13_hv_nmos w=1u l=8u
XPLG1 PG1 PG1 VIN VIN sg13_hv_pmos w=1u l=8u
XPMG1 O2 PG1 VIN VIN sg13_hv_pmos w=1u l=8u
XNK1 O2 BN VSS VSS sg13_hv_nmos w=0.5u l=100u       ; trickle, a few percent of one side

* REFERENCE COMPARATOR
XPT2 S2 BP VIN VIN sg13_hv_pmos w=2u l=2u
XPQ LG2 TAPR S2 S2 sg13_hv_pmos w=8u l=2u
XPR2 LB2 VREF S2 S2 sg13_hv_pmos w=8u l=2u
XNLB2 LB2 LB2 VSS VSS sg13_hv_nmos w=1u l=8u
XNMB2 O4 LB2 VSS VSS sg13_hv_nmos w=1u l=8u
XNLG2 LG2 LG2 VSS VSS sg13_hv_nmos w=1u l=8u
XNMG2 PG2 LG2 VSS VSS sg13_hv_nmos w=1u l=8u
XPLG2 PG2 PG2 VIN VIN sg13_hv_pmos w=1u l=8u
XPMG2 O4 PG2 VIN VIN sg13_hv_pmos w=1u l=8u
XNK2 O4 BN VSS VSS sg13_hv_nmos w=0.5u l=100u

* OUTPUT LOGIC
* O2 and O4 are high when good. GB is their NAND.
XPG1 GB O2 VIN VIN sg13_hv_pmos w=1u l=0.45u
XPG2 GB O4 VIN VIN sg13_hv_pmos w=1u l=0.45u
XNG1 GB O2 NG VSS sg13_hv_nmos w=1u l=0.45u
XNG2 NG O4 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPO RSTB GB VIN VIN sg13_hv_pmos w=2u l=0.45u      ; drives every shifter's RSTB
XNO RSTB GB VSS VSS sg13_hv_nmos w=1u l=0.45u

* POWER-UP DEFAULT
* GB is tied to VIN and O2, O4 to VSS by small capacitors, so RSTB stays low while VIN is too low to bias.
XCGB VIN GB cap_cmim w=5e-6 l=5e-6
XCO2 O2 VSS cap_cmim w=5e-6 l=5e-6
XCO4 O4 VSS cap_cmim w=5e-6 l=5e-6

* WIRE LOADS
CTV TAPV VSS 5f
CTOK TAPOK VSS 5f
CTD TAPD VSS 5f
CTR TAPR VSS 5f
CVR VREF VSS 10f
CRSTB RSTB VSS 20f
.ends supgood
