supply order: EN and VDDD up first, VIN ramps in 100 us
.include $ROOT/spice/thuvel.sp
VIN vin 0 pwl(0 0 20u 0 120u {vdd})
VDDD vddd 0 pwl(0 0 2u {vddd})
VREFS vrefs 0 pwl(0 0 2u 0.5)
RREF vrefs vref 10k
.include $ROOT/benches/ctrl.inc
VEN ens 0 pwl(0 0 5u 0 5.005u {vddd})
REN ens en 1k
XDUT vin 0 vout vddd vref clk en ready tr0 tr1 tr2 tr3 tr4 thuvel
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)
.include $ROOT/benches/supply/order.inc
.end
