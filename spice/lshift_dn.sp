* VIN to VDDD level shifter, low while VIN is absent
.subckt lshift_dn VIN VDDD VSS A Y

* VIN SENSE
* VIN only drives this gate. Its inverter turns the pull-down on while VIN is below about VDDD/2, so
* an input left floating by an unpowered driver reads low. With VIN up it takes no static current.
XPS VINB VIN VDDD VDDD sg13_hv_pmos w=0.5u l=1u
XNS VINB VIN VSS VSS sg13_hv_nmos w=0.5u l=1u
XNPD A VINB VSS VSS sg13_hv_nmos w=0.5u l=4u      ; weak, the driver is dead whenever it conducts

* INVERTERS ON VDDD
XP1 AN A VDDD VDDD sg13_hv_pmos w=1u l=0.45u
XN1 AN A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XP2 Y AN VDDD VDDD sg13_hv_pmos w=1u l=0.45u      ; drives a bridge input and a few fF of wire
XN2 Y AN VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* WIRE LOADS
CA A VSS 5f
CY Y VSS 5f
.ends lshift_dn
