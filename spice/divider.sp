* Feedback divider, 280k over 200k
.subckt divider VOUT FB_TAP VSS
XRTOP VOUT FB_TAP VSS rppd w=0.5u l=544.4u b=0 ; 280k at 260 ohm/sq, 2.5 uA at 1.2 V
XRBOT FB_TAP VSS VSS rppd w=0.5u l=388.6u b=0 ; 200k, same width so the ratio tracks

* WIRE LOADS
CWFB FB_TAP VSS 10f
.ends divider
