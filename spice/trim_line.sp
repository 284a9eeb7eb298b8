* One trim bit's pair of lines, ramped on a set and fast on a clear
.subckt trim_line VIN VSS PBIAS NBIAS A AB T TB

* INPUT INVERTERS
* Each line follows its own shifter output through two stages, so the shifter's break before make
* reaches the switches: on a set T rises first, on a clear TB does.
XAP AN A VIN VIN sg13_hv_pmos w=1u l=0.45u             ; the shifters' input inverter
XAN AN A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XABP ABN AB VIN VIN sg13_hv_pmos w=1u l=0.45u
XABN ABN AB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* T, RAMPED RISE
XUS RISE AN VIN VIN sg13_hv_pmos w=1u l=0.45u          ; switch, drops little against the limiter
XUL T PBIAS RISE VIN sg13_hv_pmos w=20u l=4u ng=5      ; 5 bias copies, 2.5 V in about 300 ns
XUD T AN VSS VSS sg13_hv_nmos w=1u l=0.45u             ; a clear lands within 5 ns
XUC T VSS cap_cmim w=4u l=4u                           ; 26 fF, three times the ea's wiring on the line

* TB, RAMPED FALL
XDU TB ABN VIN VIN sg13_hv_pmos w=2u l=0.45u           ; as XUD, the PMOS twice as wide
XDS FALL ABN VSS VSS sg13_hv_nmos w=1u l=0.45u         ; as XUS
XDL TB NBIAS FALL VSS sg13_hv_nmos w=10u l=4u ng=5     ; as XUL
XDC TB VSS cap_cmim w=4u l=4u                          ; as XUC

* WIRE LOADS
CT T VSS 5f
CTB TB VSS 5f
.ends trim_line
