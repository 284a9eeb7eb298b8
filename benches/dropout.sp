dropout: ldo_core at 50 mA with VIN swept down
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0
* VIN held at 1.8 V while the load ramps in, then swept down slowly enough to be quasi-static
VIN vin 0 pwl(0 1.8 30u 1.8 230u 1.1)
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fb fb vref vref v1 vd t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc ldo_core
BLOAD vout 0 I=50m*min(time/10u,1)*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(vin) v(xc.vg)
tran 100n 230u
meas tran vreg find v(vout) at=29u
let vlow = 0.98*vreg
meas tran vin_at find v(vin) when v(vout)=$&vlow from=30u
meas tran vg_at find v(xc.vg) when v(vout)=$&vlow from=30u
let drop = (vin_at-vlow)*1000
echo "dropout_mv = $&drop"
echo "vreg_v = $&vreg"
echo "vg_at_dropout_v = $&vg_at"
.endc
.end
