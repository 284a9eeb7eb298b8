ctrl_tb: controller co-simulation, enable sequence and trim search
.include $ROOT/spice/ctrl_cosim.sp
.model ctrl_logic d_cosim simulation="$ROOT/build/ctrl/thuvel_ctrl_cosim.so" delay=1n

* Comparator stand-in for a raw offset of 5.3 LSB, so the search must end at code 21.
.param offset_lsb=5.3

* SUPPLY AND INPUTS
VDDD vddd 0 {vddd}
VCLK clk_source 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
RCLK clk_source clk 2k
VEN en_source 0 PWL(0 0 10u 0 10.005u {vddd} 160u {vddd} 160.005u 0)
REN en_source en 10k
VRSTB rstb_source 0 {vddd}
RRSTB rstb_source rstb 10k

* LIGHT-LOAD AND SUPPLY FLAGS HIGH, RESIDUAL COMPARATOR LOW
VFLAGS flags_source 0 {vddd}
RLL flags_source ll 10k
RVINOK flags_source vinok 10k
RRCOMP rcomp 0 20k

* COMPARATOR STAND-IN
* OUT is high while the code under trial is below the offset plus the zero shift.
BCOMP comp_source 0 V={vddd} * ((v(trim4) > {0.5*vddd} ? 16 : 0) + (v(trim3) > {0.5*vddd} ? 8 : 0)
+ + (v(trim2) > {0.5*vddd} ? 4 : 0) + (v(trim1) > {0.5*vddd} ? 2 : 0)
+ + (v(trim0) > {0.5*vddd} ? 1 : 0) < {offset_lsb + 16} ? 1 : 0)
RCOMP comp_source comp 20k

XCTRL vddd 0 clk en rstb comp ll vinok rcomp trim0 trim1 trim2 trim3 trim4 half cal v1rst v1hold
+ strobe ssfree ssbyp passon biason ready rcen raz rup rwide ctrl_cosim

* LEVEL SHIFTER LOADS
CTRIM0 trim0 0 5f
CTRIM1 trim1 0 5f
CTRIM2 trim2 0 5f
CTRIM3 trim3 0 5f
CTRIM4 trim4 0 5f
CHALF half 0 5f
CCAL cal 0 5f
CV1RST v1rst 0 5f
CV1HOLD v1hold 0 5f
CSTROBE strobe 0 5f
CSSFREE ssfree 0 5f
CSSBYP ssbyp 0 5f
CPASSON passon 0 5f
CBIASON biason 0 5f
CREADY ready 0 5f
CRCEN rcen 0 5f
CRAZ raz 0 5f
CRUP rup 0 5f
CRWIDE rwide 0 5f

.save v(vddd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(half) v(cal) v(v1rst) v(v1hold)
+ v(strobe) v(ssfree) v(ssbyp) v(passon) v(biason) v(ready) v(rcen) v(raz) v(rup) v(rwide)

.control
set num_threads=1
tran 10n 170u 0 50n

* EVENT TIMES
let threshold = v(vddd)[0] / 2
meas tran bias_t when v(biason)=$&threshold rise=1
meas tran cal_t when v(cal)=$&threshold rise=1
meas tran cal_end_t when v(cal)=$&threshold fall=1
meas tran passon_t when v(passon)=$&threshold rise=1
meas tran ready_t when v(ready)=$&threshold rise=1
meas tran ssbyp_open_t when v(ssbyp)=$&threshold fall=1
meas tran ssfree_ground_t when v(ssfree)=$&threshold fall=1

* KEPT CODE
meas tran trim0_v find v(trim0) at=158u
meas tran trim1_v find v(trim1) at=158u
meas tran trim2_v find v(trim2) at=158u
meas tran trim3_v find v(trim3) at=158u
meas tran trim4_v find v(trim4) at=158u
let trim = (trim0_v gt threshold) + 2 * (trim1_v gt threshold) + 4 * (trim2_v gt threshold)
+ + 8 * (trim3_v gt threshold) + 16 * (trim4_v gt threshold)

* OUTPUTS AFTER EN FALLS
let high_count = (v(trim0) gt threshold) + (v(trim1) gt threshold) + (v(trim2) gt threshold)
+ + (v(trim3) gt threshold) + (v(trim4) gt threshold) + (v(half) gt threshold)
+ + (v(cal) gt threshold) + (v(v1rst) gt threshold) + (v(v1hold) gt threshold)
+ + (v(strobe) gt threshold) + (v(ssfree) gt threshold) + (v(ssbyp) gt threshold)
+ + (v(passon) gt threshold) + (v(biason) gt threshold) + (v(ready) gt threshold)
+ + (v(rcen) gt threshold) + (v(raz) gt threshold) + (v(rup) gt threshold) + (v(rwide) gt threshold)
meas tran outputs_high_off find high_count at=166u

let bias_us = bias_t * 1e6
let cal_us = cal_t * 1e6
let cal_end_us = cal_end_t * 1e6
let passon_us = passon_t * 1e6
let ready_us = ready_t * 1e6
let break_before_make_us = (ssfree_ground_t - ssbyp_open_t) * 1e6
echo "bias_us = $&bias_us"
echo "cal_us = $&cal_us"
echo "cal_end_us = $&cal_end_us"
echo "passon_us = $&passon_us"
echo "ready_us = $&ready_us"
echo "break_before_make_us = $&break_before_make_us"
echo "trim = $&trim"
echo "outputs_high_off = $&outputs_high_off"
.endc
.end
