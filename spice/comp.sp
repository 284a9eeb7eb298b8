* Clocked comparator, V1 against the calibration level VR
.subckt comp VIN VSS V1 VR STROBE OUT ENB IBIAS

* CONTROL
XPE EN ENB VIN VIN sg13_hv_pmos w=0.5u l=0.45u
XNE EN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XPS SB STROBE VIN VIN sg13_hv_pmos w=0.5u l=0.45u
XNS SB STROBE VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* SE = STROBE and not ENB
XPN1 SE1 SB VIN VIN sg13_hv_pmos w=1u l=0.45u
XPN2 SE ENB SE1 VIN sg13_hv_pmos w=1u l=0.45u
XNN1 SE SB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XNN2 SE ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* BIAS
* IBIAS brings 1 uA from a PMOS output of the bias block. The series switch lets that output
* saturate while ENB is high, so the comparator then draws nothing from either side.
XNSW IBIAS EN IB VSS sg13_hv_nmos w=4u l=0.45u      ; small drop, so the bias output keeps its headroom
XNIB IB IB VSS VSS sg13_hv_nmos w=4u l=4u
XNOFF IB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XNM PB IB VSS VSS sg13_hv_nmos w=4u l=4u
XPB PB PB VIN VIN sg13_hv_pmos w=8u l=8u
XPOFF PB EN VIN VIN sg13_hv_pmos w=0.5u l=0.45u
XPT TAIL PB VIN VIN sg13_hv_pmos w=16u l=8u         ; 2 uA tail, wide for headroom at VIN 1.8 V

* PREAMP
* The input pair sits near weak inversion with its bulk on the tail. The loads and their latch copies
* run in strong inversion. Their share of the offset falls as 1/(L sqrt(I)) at a fixed overdrive, so
* they take 1 uA each at W/L = 1/4; a longer L slows the preamp as L squared, and a lower W/L lifts DL
* out of range at the 0.3 V common mode.
XP1 DL V1 TAIL TAIL sg13_hv_pmos w=15u l=2u        ; 30 um2 for offset, about 50 fF at the gate
XP2 DR VR TAIL TAIL sg13_hv_pmos w=15u l=2u
XNL DL DL VSS VSS sg13_hv_nmos w=4u l=16u
XNR DR DR VSS VSS sg13_hv_nmos w=4u l=16u
XNLOFF DL ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u   ; keeps the latch mirrors off while disabled
XNROFF DR ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XNTOFF TAIL ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; no floating node while disabled

* LATCH
* The mirror inputs conduct all the time, so strobing moves only their drains and the gates of the
* preamp load barely see the decision.
XNA P DL VSS VSS sg13_hv_nmos w=4u l=16u            ; copies the left load
XNB Q DR VSS VSS sg13_hv_nmos w=4u l=16u
XN3 X Y P VSS sg13_hv_nmos w=1u l=1u
XN4 Y X Q VSS sg13_hv_nmos w=1u l=1u
XP3 X Y VIN VIN sg13_hv_pmos w=1u l=1u
XP4 Y X VIN VIN sg13_hv_pmos w=1u l=1u
XRX X SE VIN VIN sg13_hv_pmos w=0.5u l=0.45u
XRY Y SE VIN VIN sg13_hv_pmos w=0.5u l=0.45u
XRP P SE VIN VIN sg13_hv_pmos w=0.5u l=0.45u
XRQ Q SE VIN VIN sg13_hv_pmos w=0.5u l=0.45u

* OUTPUT
XPO OUT Y VIN VIN sg13_hv_pmos w=1u l=0.45u
XNO OUT Y VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XPX XO X VIN VIN sg13_hv_pmos w=1u l=0.45u         ; matches the load on Y
XNX XO X VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* WIRE LOADS
CV1 V1 VSS 5f
CVR VR VSS 5f
CDL DL VSS 2f
CDR DR VSS 2f
CX X VSS 1f
CY Y VSS 1f
CP P VSS 1f
CQ Q VSS 1f
COUT OUT VSS 5f
.ends comp
