* On-chip output capacitor, 200 pF cap_cmim
.subckt cout VOUT VSS
* eight 25 pF plates keep each within the PCell's size range
XC1 VOUT VSS cap_cmim w=129.1u l=129.1u
XC2 VOUT VSS cap_cmim w=129.1u l=129.1u
XC3 VOUT VSS cap_cmim w=129.1u l=129.1u
XC4 VOUT VSS cap_cmim w=129.1u l=129.1u
XC5 VOUT VSS cap_cmim w=129.1u l=129.1u
XC6 VOUT VSS cap_cmim w=129.1u l=129.1u
XC7 VOUT VSS cap_cmim w=129.1u l=129.1u
XC8 VOUT VSS cap_cmim w=129.1u l=129.1u
.ends cout
