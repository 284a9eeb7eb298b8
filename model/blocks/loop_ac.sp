loop: gate transfer from FB with VOUT held, and the capacitance at VG and at VOUT, 100 uA to 50 mA
.include $ROOT/benches/core_pins.inc
.include $ROOT/model/blocks/core.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hb=0 cb=0 iop=100u
VIN vin 0 {vdd}
VREFS vrefs 0 0.5
RREF vrefs vref 10k
* FB follows the divider at DC only; VOUT and VG are held at AC by a farad where asked
LFB fbt fb 1G
CFB fb finj 1
VINJ finj 0 dc 0 ac 0
COUTH vout oh 1
VOH oh 0 dc 0
CVGH vg vin 1e-18
IVG vin vg dc 0 ac 0
IVO 0 vout dc 0 ac 0
BLOAD vout 0 I={iop}*tanh(max(v(vout),0)/0.05)
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vg) v(fb) v(vout) i(voh)
op
echo "vg_op = $&v(vg)"
echo "vout_op = $&v(vout)"
let beta = v(fb)/v(vout)
echo "beta = $&beta"

* gate transfer from FB
alter VINJ ac=1
ac dec 20 10 1g
let h = v(vg)/v(fb)
wrdata gate_ac.txt real(h) imag(h)
alter VINJ ac=0

* VG admittance with FB and VOUT held
alter IVG ac=1
ac dec 10 10 1meg
let yvg = 1/v(vg)
let cg = imag(yvg)/(2*pi*frequency)
let gg = real(yvg)
let cm = -imag(i(voh)/v(vg))/(2*pi*frequency)
meas ac c_vg find cg at=1meg
meas ac g_vg find gg at=10
meas ac c_miller find cm at=1meg
alter IVG ac=0

* VOUT admittance with VG held to VIN
alter COUTH c=1e-18
alter CVGH c=1
alter IVO ac=1
ac lin 1 1meg 1meg
let cvo = imag(1/v(vout))/(2*pi*1meg)
echo "c_vout = $&cvo"
alter IVO ac=0

* every path from VOUT to VG, with FB on the divider and VG free
alter CVGH c=1e-18
alter CFB c=1e-18
alter LFB = 1e-9
alter COUTH c=1
alter VOH ac=1
ac dec 20 10 1g
let a = v(vg)/v(vout)
wrdata gate_vout_ac.txt real(a) imag(a)

* VG capacitance at heavier loads, where the pass device's channel adds to it
foreach load 1e-3 5e-3 20e-3 50e-3
  alterparam iop=$load
  reset
  alter CVGH c=1e-18
  alter CFB c=1
  alter LFB = 1G
  alter COUTH c=1
  alter VOH ac=0
  alter VINJ ac=0
  alter IVO ac=0
  alter IVG ac=1
  ac lin 1 1meg 1meg
  let cg = imag(1/v(vg))/(2*pi*1meg)
  echo "gate $load $&cg"
end
.endc
.end
