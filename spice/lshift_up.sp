* VDDD to VIN level shifter, forced to its off side while RSTB is low
.subckt lshift_up VDDD VIN VSS RSTB A Y YB

* INPUT INVERTER ON VDDD
XPI AB A VDDD VDDD sg13_hv_pmos w=1u l=0.45u      ; hv gate from a 1.08 V supply, so twice the NMOS
XNI AB A VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* RESET INVERTER ON VIN
XPR RST RSTB VIN VIN sg13_hv_pmos w=0.5u l=0.45u
XNR RST RSTB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* CROSS-COUPLED CORE
XP1 X XB VIN VIN sg13_hv_pmos w=0.5u l=2u         ; long, so a 1.08 V NMOS gate wins at 3.3 V
XP2 XB X VIN VIN sg13_hv_pmos w=0.5u l=2u
XN1 X A SET VSS sg13_hv_nmos w=4u l=0.45u         ; wide, pulls down against XP1 at VDDD drive
XN1S SET RSTB VSS VSS sg13_hv_nmos w=4u l=0.45u   ; opens the set path while RSTB is low
XN2 XB AB VSS VSS sg13_hv_nmos w=4u l=0.45u
XNF XB RST VSS VSS sg13_hv_nmos w=2u l=0.45u      ; holds XB low whatever VDDD and A do

* OUTPUT INVERTERS
XPY Y X VIN VIN sg13_hv_pmos w=2u l=0.45u         ; 50 fF in well under 50 ns at VIN 1.4 V
XNY Y X VSS VSS sg13_hv_nmos w=1u l=0.45u
XPYB YB XB VIN VIN sg13_hv_pmos w=2u l=0.45u
XNYB YB XB VSS VSS sg13_hv_nmos w=1u l=0.45u

* WIRE LOADS
CX X VSS 2f
CXB XB VSS 2f
CY Y VSS 5f
CYB YB VSS 5f
.ends lshift_up
