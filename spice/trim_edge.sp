* Trim line drivers between the up shifters and the DAC, timed for the mid-scale carry
.subckt trim_edge VIN VSS IUNIT SHIFT0 SHIFT1 SHIFT2 SHIFT3 SHIFT0B SHIFT1B SHIFT2B SHIFT3B SHIFT4B
+ T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B

* Every code step that moves DAC cells pushes V1 up: each cell node that changes side takes its
* charge from VD or dumps it into V1. On the borrow from 32 to 31 the lines' coupling into V1 and
* VD adds to this, so there the MSB cell stays on VD for about 220 ns, which takes the charge back,
* while the set bits' lines ramp to spread the kick over the same time. On the carry from 31 to 32
* the coupling cancels the cell charge, and all edges are fast.

* LINE BIAS
XBU NBIAS IUNIT VIN VIN sg13_hv_pmos w=2.4u l=10u ng=8 ; 8 DAC units, 170 nA
XBN NBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=4u         ; one limiter copy
XBM PBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=4u         ; as XBN
XBP PBIAS PBIAS VIN VIN sg13_hv_pmos w=4u l=4u         ; one limiter copy
XBNC NBIAS VSS cap_cmim w=11.6u l=11.6u                ; 200 fF, holds NBIAS while the limiter drains swing
XBPC VIN PBIAS cap_cmim w=11.6u l=11.6u                ; as XBNC

* BITS 0 TO 3
XL0 VIN VSS PBIAS NBIAS SHIFT0 SHIFT0B T0 T0B trim_line
XL1 VIN VSS PBIAS NBIAS SHIFT1 SHIFT1B T1 T1B trim_line
XL2 VIN VSS PBIAS NBIAS SHIFT2 SHIFT2B T2 T2B trim_line
XL3 VIN VSS PBIAS NBIAS SHIFT3 SHIFT3B T3 T3B trim_line

* MSB WAIT
* The sink always pulls on WAIT, and SHIFT4B's pull-up holds WAIT at VIN while bit 4 is set. On a
* clear WAIT ramps down and HOLD falls once WAIT crosses HOLDB's threshold. The wait sets the size
* of the correction, so the sink and its diode are long, for matching.
XWU WBIAS IUNIT VIN VIN sg13_hv_pmos w=2.4u l=10u ng=8 ; 8 DAC units, 170 nA
XWN WBIAS WBIAS VSS VSS sg13_hv_nmos w=2u l=20u        ; one sink copy, 1.3 % sigma against it
XWNC WBIAS VSS cap_cmim w=11.6u l=11.6u                ; as XBNC, for the sink's own step at a set
XWS WAIT WBIAS VSS VSS sg13_hv_nmos w=4u l=20u ng=2    ; 2 copies, 340 nA, static only while bit 4 is set
XWP WAIT SHIFT4B VIN VIN sg13_hv_pmos w=4u l=0.45u     ; a set passes within a few ns, against the sink
XWC WAIT VSS cap_cmim w=5.2u l=5.2u                    ; 43 fF, WAIT to HOLDB's threshold in 220 ns
XHBP HOLDB WAIT VIN VIN sg13_hv_pmos w=1u l=0.45u      ; the shifters' input inverter
XHBN HOLDB WAIT VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XHP HOLD HOLDB VIN VIN sg13_hv_pmos w=1u l=0.45u
XHN HOLD HOLDB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* BIT 4
* Unramped, so that on the carry from 31 to 32 its cell leaves V1 as the lower cells arrive
XT4P T4 HOLDB VIN VIN sg13_hv_pmos w=2u l=0.45u        ; as the lines' fast edges
XT4N T4 HOLDB DROP4 VSS sg13_hv_nmos w=1u l=0.45u
XT4NB DROP4 T4B VSS VSS sg13_hv_nmos w=1u l=0.45u     ; T4 falls once T4B is up: break before make
XT4BP T4B HOLD VIN VIN sg13_hv_pmos w=2u l=0.45u
XT4BN T4B HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u

* WIRE LOADS
CT4 T4 VSS 5f
CT4B T4B VSS 5f
.ends trim_edge
