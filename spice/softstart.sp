* Soft-start filter on the reference
.subckt softstart VIN VSS VREF REFI SSGND SSFREE SSBYP

* RSS
* Eight 250 k rppd segments, 2 M in all, so charging Css from 0 V draws at most 0.25 uA (2.5 mV through
* the reference's 10 k). With Css and the ea's input gates tau sits near 8.5 us in RAMP.
XRSS1 RT R1 VSS rppd w=0.5u l=480u b=0
XRSS2 R1 R2 VSS rppd w=0.5u l=480u b=0
XRSS3 R2 R3 VSS rppd w=0.5u l=480u b=0
XRSS4 R3 R4 VSS rppd w=0.5u l=480u b=0
XRSS5 R4 R5 VSS rppd w=0.5u l=480u b=0
XRSS6 R5 R6 VSS rppd w=0.5u l=480u b=0
XRSS7 R6 R7 VSS rppd w=0.5u l=480u b=0
XRSS8 R7 REFI VSS rppd w=0.5u l=480u b=0

* CSS
XCSS REFI VSS cap_cmim w=49e-6 l=49e-6      ; 3.6 pF, the ea's gates add under 1 pF in weak inversion

* REFERENCE DECOUPLING
* The switches' channel charge and the Rss end's parasitics would kick a bare VREF pin by tens of mV
* through the reference's 10 k. 20 pF holds each kick to about 1 mV and sets a 200 ns corner with it.
XCREF VREF VSS cap_cmim w=115.4e-6 l=115.4e-6

* SWITCHES
* VIN is unused. Both gates come from VIN-level shifters and the switched nodes stay near 0.5 V.
XNBYP VREF SSBYP REFI VSS sg13_hv_nmos w=4u l=0.45u   ; a few k, closes in RUN only, once REFI has settled
XNGND REFI SSGND VSS VSS sg13_hv_nmos w=2u l=0.45u    ; empties Css within a clock, leaks pA in RUN
XNIN VREF SSFREE RT VSS sg13_hv_nmos w=2u l=0.45u     ; lifts Rss off VREF while Css is grounded, so VREF carries no load in OFF

* WIRE LOADS
CREFI REFI VSS 20f
CVREF VREF VSS 10f
.ends softstart
