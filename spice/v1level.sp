* Copy of gain2's input, setting V1's level for the calibration
.subckt v1level VIN VSS VR IBIAS CAL

* COPY OF GAIN2
* VR is the V1 at which gain2 carries its current in RUN. Reset to VR and compared with it, V1
* integrates the pair's imbalance at its RUN level, where the loop balances.
XM VR VR NS VSS sg13_hv_nmos w=40u l=8u ng=4 ; a sixth narrower than gain2's XM2, which carries up to 15 % more than these 2 uA in RUN
XRS NS VSS VSS rppd w=0.5u l=48u b=0 ; gain2's degeneration

* SWITCH
* Outside CAL the bias output saturates and draws nothing, and the copy holds VR near ground.
XSW IBIAS CAL VR VSS sg13_hv_nmos w=4u l=0.45u

* WIRE LOADS
CWVR VR VSS 10f
CWNS NS VSS 5f
.ends v1level
