rest: detector currents of ldo_core at rest, 100 uA load
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fb fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll ldo_core
BLOAD vout 0 I=100u*tanh(max(v(vout),0)/0.05)
CEXT vout 0 100p
.control
set num_threads=1
option method=gear reltol=1e-4
op

* sink and source onto the gate, and the pull-up that makes up for them
let sink_ua = @n.xc.xbuf.xms.nsg13_hv_nmos[ids]*1e6
let source_ua = @n.xc.xbuf.xmu.nsg13_hv_pmos[ids]*1e6
let pullup_ua = @n.xc.xbuf.xmpu.nsg13_hv_pmos[ids]*1e6
let replica_ua = @n.xc.xbuf.xpf2.nsg13_hv_pmos[ids]*1e6
let fall_threshold_ua = @n.xc.xbuf.xmt.nsg13_hv_nmos[ids]*1e6
let rise_threshold_ua = @n.xc.xbuf.xmh.nsg13_hv_pmos[ids]*1e6
let rise_rest_ua = (@n.xc.xbuf.xnr2.nsg13_hv_nmos[ids]+@n.xc.xbuf.xmrd.nsg13_hv_nmos[ids])*1e6
let dx_v = v(xc.xbuf.dx)
let dh_v = v(vin)-v(xc.xbuf.dh)
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"
echo "pullup_ua = $&pullup_ua"
echo "fall_rest_ua = $&replica_ua"
echo "fall_threshold_ua = $&fall_threshold_ua"
echo "rise_rest_ua = $&rise_rest_ua"
echo "rise_threshold_ua = $&rise_threshold_ua"
echo "dx_v = $&dx_v"
echo "dh_drop_v = $&dh_v"
.endc
.end
