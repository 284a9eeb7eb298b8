* ldo_core's blocks with the gate node VG open to the bench
XBIAS vin 0 vref enb itail iunit ibias2 ibias3 ibc ibl ibv bias
XEA vin 0 vref fb vout v1 vd vr itail iunit t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b
+ half halfb cal calb v1rst v1rstb v1holdb ea
XG2 vin 0 v1 v2 gain2
XBUF vin 0 v1 v2 vg vout ibias3 ibias2 passoff passon buffer
XPASS vin vg vout pass
XLL vin 0 vg vout ibl ll llsense
XDIV vout fbt 0 divider
XCOUT vout 0 cout
XV1L vin 0 vr ibv cal v1level
