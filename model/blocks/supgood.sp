supgood: trip points of the supply monitor on slow ramps of VIN and of VDDD
.options method=gear reltol=1e-4
VIN vin 0 pwl(0 0 1m 3.3 2m 0)
VDDD vddd 0 1.2
VREF vref 0 0.5
XSG vin vddd 0 vref rstb tapok bp supgood
VIN2 vin2 0 2.5
VDDD2 vddd2 0 pwl(0 0 1m 1.32 2m 0)
XSG2 vin2 vddd2 0 vref rstb2 tapok2 bp2 supgood
.control
set num_threads=1
save v(vin) v(rstb) v(vddd2) v(rstb2)
tran 200n 2m
* RSTB is a VIN-level output, so it is judged at half of VIN
let good = v(rstb)-0.5*v(vin)
let good2 = v(rstb2)-1.25
meas tran t_vin_on when good=0 rise=1
meas tran t_vin_off when good=0 fall=1 from=1m
meas tran t_vddd_on when good2=0 rise=1
meas tran t_vddd_off when good2=0 fall=1 from=1m
meas tran vin_on find v(vin) at=t_vin_on
meas tran vin_off find v(vin) at=t_vin_off
meas tran vddd_on find v(vddd2) at=t_vddd_on
meas tran vddd_off find v(vddd2) at=t_vddd_off
.endc
.end
