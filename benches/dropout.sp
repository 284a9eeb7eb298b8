dropout: whole regulator in RUN at 50 mA with VIN swept down after READY
.include $ROOT/spice/thuvel.sp
* supplies ramp in from zero; VIN sits at the corner's 1.8 V through the enable, then sweeps down slowly enough
* to be quasi-static while the supply monitor stays in the loop
VIN vin 0 pwl(0 0 2u {vdd} 180u {vdd} 280u 1.3)
VDDD vddd 0 pwl(0 0 2u {vddd})
VREFS vrefs 0 pwl(0 0 2u 0.5)
RREF vrefs vref 10k
.include $ROOT/benches/ctrl.inc
VEN ens 0 pwl(0 0 10u 0 10.005u {vddd})
REN ens en 1k
XDUT vin 0 vout vddd vref clk en ready tr0 tr1 tr2 tr3 tr4 thuvel
* 1 mA through the enable, 50 mA from 160 us
BLOAD vout 0 I=pwl(time, 0, 1m, 160u, 1m, 170u, 50m, 1, 50m)*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
option method=gear reltol=2e-3 klu
save v(vout) v(vin) v(ready) v(xdut.xcore.vg)
tran 50n 280u 0 100n uic
meas tran vreg avg v(vout) from=175u to=180u
let vlow = 0.98*vreg
meas tran vin_at find v(vin) when v(vout)=$&vlow fall=1 from=180u
meas tran vg_at find v(xdut.xcore.vg) when v(vout)=$&vlow fall=1 from=180u
meas tran ready_at find v(ready) when v(vout)=$&vlow fall=1 from=180u
let drop = (vin_at-vlow)*1000
echo "dropout_mv = $&drop"
echo "vreg_v = $&vreg"
echo "vg_at_dropout_v = $&vg_at"
echo "ready_at_dropout_v = $&ready_at"
wrdata dropout.txt v(vin) v(vout)
.endc
.end
