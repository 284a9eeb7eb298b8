* Error amplifier with split-length load and trim DAC
.subckt ea VIN VSS REFI FB VOUT V1 VD VR ITAIL IUNIT T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B
+ HALF HALFB CAL CALB V1RST V1RSTB V1HOLDB

* TAIL
XMTD ITAIL ITAIL VIN VIN sg13_hv_pmos w=2u l=4u ; diode for the 1 uA PTAT sink of the bias
XMT TAIL ITAIL VIN VIN sg13_hv_pmos w=8u l=4u ng=4 ; 4 uA, deep weak inversion in the pair

* INPUT SWITCHES
* the non-inverting gate sees FB in regulation and REFI during calibration
XSF INA CALB FB VSS sg13_hv_nmos w=1u l=0.45u ; gate-only load, size for leakage
XSR INA CAL REFI VSS sg13_hv_nmos w=1u l=0.45u

* INPUT PAIR
XM1 VD INA TAIL TAIL sg13_hv_pmos w=120u l=3u ng=4 ; weak inversion, long for the output resistance that sets A1
XM2 V1 REFI TAIL TAIL sg13_hv_pmos w=120u l=3u ng=4

* SPLIT-LENGTH LOAD
* VX is the low-impedance split node of the output side, fed by Cc
XMLTA VD VD XA VSS sg13_hv_nmos w=8u l=2u ; top quarter, saturated
XMLBA XA VD VSS VSS sg13_hv_nmos w=8u l=6u ; bottom three quarters, triode
XMLTB V1 VD VX VSS sg13_hv_nmos w=8u l=2u
XMLBB VX VD VSS VSS sg13_hv_nmos w=8u l=6u

* COMPENSATION
XCC VOUT VX cap_cmim w=20u l=20u ; Cc 0.6 pF, indirect path into VX
XSM CMT CAL VOUT VOUT sg13_hv_pmos w=10u l=0.45u ; opens Cm in calibration, well on VOUT so it conducts at 1.2 V
XRM CMT CMR VSS rppd w=0.5u l=40u b=0 ; Rm 21k, zero near 0.9 MHz
XCM CMR V1 cap_cmim w=75u l=75u ; Cm 8.4 pF, outer Miller, crossing near 0.15 MHz keeps the gain margin at 100 uA

* TRIM DAC
* a set bit steers its cell into the diode side, which lowers V1
XMUD IUNIT IUNIT VIN VIN sg13_hv_pmos w=14.4u l=10u ng=48 ; 48 units for the 1 uA VREF/R sink, unit 21 nA, LSB 1.1 mV
XMU0 N0 IUNIT VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1
XMU1 N1 IUNIT VIN VIN sg13_hv_pmos w=0.6u l=10u ng=2
XMU2 N2 IUNIT VIN VIN sg13_hv_pmos w=1.2u l=10u ng=4
XMU3 N3 IUNIT VIN VIN sg13_hv_pmos w=2.4u l=10u ng=8
XMU4 N4 IUNIT VIN VIN sg13_hv_pmos w=4.8u l=10u ng=16
* steering pairs have their wells on the cell node so they still conduct at 0.7 V
XSA0 VD T0B N0 N0 sg13_hv_pmos w=0.5u l=0.45u
XSB0 V1 T0 N0 N0 sg13_hv_pmos w=0.5u l=0.45u
XSA1 VD T1B N1 N1 sg13_hv_pmos w=0.5u l=0.45u
XSB1 V1 T1 N1 N1 sg13_hv_pmos w=0.5u l=0.45u
XSA2 VD T2B N2 N2 sg13_hv_pmos w=0.5u l=0.45u
XSB2 V1 T2 N2 N2 sg13_hv_pmos w=0.5u l=0.45u
XSA3 VD T3B N3 N3 sg13_hv_pmos w=0.5u l=0.45u
XSB3 V1 T3 N3 N3 sg13_hv_pmos w=0.5u l=0.45u
XSA4 VD T4B N4 N4 sg13_hv_pmos w=0.5u l=0.45u
XSB4 V1 T4 N4 N4 sg13_hv_pmos w=0.5u l=0.45u

* HALF-LSB CELL
* one unit into V1 raises V1 by half an LSB, the opposite of a code step
XMUH NH IUNIT VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1
XSHB V1 HALFB NH NH sg13_hv_pmos w=0.5u l=0.45u
XSHD VSS HALF NH NH sg13_hv_pmos w=0.5u l=0.45u

* V1 RESET AND HOLD
XSRS V1 V1RST VR VSS sg13_hv_nmos w=0.6u l=0.45u ; to the calibration level, V1's level in RUN
XSRD V1 V1RSTB V1 VSS sg13_hv_nmos w=0.3u l=0.45u ; half-size dummy takes back the channel charge
XSHO V1 V1HOLDB VIN VIN sg13_hv_pmos w=0.5u l=0.45u ; pass-off side while the soft-start resets

.ends ea
