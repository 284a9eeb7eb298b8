* Second stage, transconductor into the buffer's diode
.subckt gain2 VIN VSS V1 V2
XM2 V2 V1 NS VSS sg13_hv_nmos w=48u l=8u ng=4 ; six times the ea load density; with the 50 mV on XRS it holds V1 107 to 123 mV below VD
XRS NS VSS VSS rppd w=0.5u l=48u b=0 ; degeneration lowers gm so the VG and VOUT pair stays damped

* WIRE LOADS
CWV2 V2 VSS 10f
.ends gain2
