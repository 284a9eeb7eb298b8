* PMOS pass device
.subckt pass VIN VG VOUT
XMP VOUTP VG VINP VINP sg13_hv_pmos w=10000u l=0.45u ng=500 ; 50 mA at 170 mV with VG 0.3 V at ss, -20 C, VIN 1.43 V

* WIRE LOADS
* 0.3 ohm on each side of the power path, 30 mV at 50 mA in all
RWIN VIN VINP 0.3
RWOUT VOUTP VOUT 0.3
.ends pass
