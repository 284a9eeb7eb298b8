* Soft-start filter on the reference
.subckt softstart VIN VSS VREF REFI SSGND SSFREE SSBYP

* RSS
* Four 100 k rppd segments, 400 k in all, so tau sits near 8 us between the bcs and wcs corners.
XRSS1 RT R1 VSS rppd w=0.5u l=192u b=0
XRSS2 R1 R2 VSS rppd w=0.5u l=192u b=0
XRSS3 R2 R3 VSS rppd w=0.5u l=192u b=0
XRSS4 R3 REFI VSS rppd w=0.5u l=192u b=0

* CSS
XCSS1 REFI VSS cap_cmim w=81.6e-6 l=81.6e-6      ; 10 pF each, 20 pF in all
XCSS2 REFI VSS cap_cmim w=81.6e-6 l=81.6e-6

* SWITCHES
* VIN is unused. Both gates come from VIN-level shifters and the switched nodes stay near 0.5 V.
XNBYP VREF SSBYP REFI VSS sg13_hv_nmos w=4u l=0.45u   ; a few k, so REFI settles in CAL well within a clock
XNGND REFI SSGND VSS VSS sg13_hv_nmos w=2u l=0.45u    ; empties Css within a clock, leaks pA in RUN
XNIN VREF SSFREE RT VSS sg13_hv_nmos w=2u l=0.45u     ; lifts Rss off VREF while Css is grounded, so VREF carries no load in OFF

* WIRE LOADS
CREFI REFI VSS 20f
CVREF VREF VSS 10f
.ends softstart
