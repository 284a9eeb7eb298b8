* Regulation loop with its bias
.subckt ldo_core VIN VSS VOUT FB_TAP FB REFI VREF V1 VD VR T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B
+ HALF HALFB CAL CALB V1RST V1RSTB V1HOLDB PASSOFF PASSON ENB IBIASC IUNIT LL
XBIAS VIN VSS VREF ENB ITAIL IUNIT IBIAS2 IBIAS3 IBIASC IBIASL IBIASV bias
XEA VIN VSS REFI FB VOUT V1 VD VR ITAIL IUNIT T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B
+ HALF HALFB CAL CALB V1RST V1RSTB V1HOLDB ea
XG2 VIN VSS V1 V2 gain2
XBUF VIN VSS V1 V2 VG VOUT IBIAS3 IBIAS2 PASSOFF PASSON buffer
XPASS VIN VG VOUT pass
XLL VIN VSS VG VOUT IBIASL LL llsense
XDIV VOUT FB_TAP VSS divider
XCOUT VOUT VSS cout
XV1L VIN VSS VR IBIASV CAL v1level
.ends ldo_core
