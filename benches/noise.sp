noise: ldo_core output noise at 1 mA load, an estimate from .noise
.include $ROOT/spice/ldo_core.sp
.include $ROOT/benches/core_pins.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0
VIN vin 0 dc {vdd} ac 1
VREFS vrefs 0 0.5
RREF vrefs vref 10k
XC vin 0 vout fb fb vref vref v1 vd vr t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb cal calb v1rst v1rstb v1holdb passoff passon enb ibc iunit ll ldo_core
BLOAD vout 0 I=1m*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
* no KLU and no save line, because either one leaves .noise without data
option method=gear reltol=1e-4

* INTEGRATED, 10 Hz TO 100 kHz
noise v(vout) VIN dec 20 10 100k
setplot noise2
let noise_uv = onoise_total*1e6
echo "noise_uv_rms = $&noise_uv"

* DENSITY AT 1 kHz
noise v(vout) VIN lin 1 1k 1k
setplot noise3
let density_nv = onoise_spectrum*1e9
echo "noise_1k_nv_per_rthz = $&density_nv"
.endc
.end
