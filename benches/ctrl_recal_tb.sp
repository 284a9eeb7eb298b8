ctrl_recal_tb: controller co-simulation, tracking steps in RUN at a short period
.include $ROOT/spice/ctrl_cosim.sp
.model ctrl_logic d_cosim simulation="$ROOT/build/ctrl_short/thuvel_ctrl_cosim.so" delay=1n

* The search keeps code 21 for a raw offset of 5.3 LSB, so RUN starts at code 43,
* {21, 1}. From there the offset stands 2.3 LSB higher than the code corrects, as
* after a drift, so the steps must move the code by 2, 1 and 1 to code 47 and
* then hold it with 0.3 LSB left.
.param offset_lsb=5.3
.param residual_lsb=2.3

* SUPPLY AND INPUTS
VDDD vddd 0 {vddd}
VCLK clk_source 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
RCLK clk_source clk 2k
VEN en_source 0 PWL(0 0 10u 0 10.005u {vddd})
REN en_source en 10k
VRSTB rstb_source 0 {vddd}
RRSTB rstb_source rstb 10k

* LIGHT-LOAD AND SUPPLY FLAGS HIGH
VFLAGS flags_source 0 {vddd}
RLL flags_source ll 10k
RVINOK flags_source vinok 10k

* COMPARATOR STAND-IN
* OUT is high while the code under trial is below the offset plus the zero shift.
BCOMP comp_source 0 V={vddd} * ((v(trim4) > {0.5*vddd} ? 16 : 0) + (v(trim3) > {0.5*vddd} ? 8 : 0)
+ + (v(trim2) > {0.5*vddd} ? 4 : 0) + (v(trim1) > {0.5*vddd} ? 2 : 0)
+ + (v(trim0) > {0.5*vddd} ? 1 : 0) < {offset_lsb + 16} ? 1 : 0)
RCOMP comp_source comp 20k

* RESIDUAL COMPARATOR STAND-IN
* OUT is high while the residual at the 6-bit RUN code exceeds the threshold that
* RUP and RWIDE select. Each code step of one takes half an LSB off the residual.
BRCODE rcode 0 V=2 * ((v(trim4) > {0.5*vddd} ? 16 : 0) + (v(trim3) > {0.5*vddd} ? 8 : 0)
+ + (v(trim2) > {0.5*vddd} ? 4 : 0) + (v(trim1) > {0.5*vddd} ? 2 : 0)
+ + (v(trim0) > {0.5*vddd} ? 1 : 0)) + (v(half) > {0.5*vddd} ? 0 : 1)
BRTHRESHOLD rthreshold 0 V=(v(rup) > {0.5*vddd} ? 1 : -1) * (v(rwide) > {0.5*vddd} ? 1.5 : 0.5)
BRCOMP rcomp_source 0 V={vddd} * ({residual_lsb} - 0.5 * (v(rcode) - 43) > v(rthreshold) ? 1 : 0)
RRCOMP rcomp_source rcomp 20k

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

.save v(vddd) v(rcode) v(rcen) v(ready)

.control
set num_threads=1
tran 10n 390u 0 50n

* STEPS AND CODE MOVES
* A step is complete once RCEN has been high for 32 clocks and the six clocks
* up to its update have passed. The code is read at each rise of RCEN, two
* clocks after the last update, and once more at the end of the run.
let threshold = v(vddd)[0] / 2
let powered = v(rcen) gt threshold
let code = v(rcode)
let points = length(time)
let stop_time = time[points - 1]
let steps_completed = 0
let code_moves = 0
let first_move = 0
let rise_time = 0
let last_code = -1
let index = 1
while index < points
  if powered[index] > powered[index - 1]
    let rise_time = time[index]
    if last_code ge 0
      if code[index] ne last_code
        let code_moves = code_moves + 1
        if first_move eq 0
          let first_move = code[index] - last_code
        end
      end
    end
    let last_code = code[index]
  end
  if powered[index] < powered[index - 1]
    if time[index] - rise_time gt 31.5e-6
      if stop_time - time[index] gt 6.5e-6
        let steps_completed = steps_completed + 1
      end
    end
  end
  let index = index + 1
end
let final_code = code[points - 1]
if final_code ne last_code
  let code_moves = code_moves + 1
end

meas tran ready_t when v(ready)=$&threshold rise=1
let ready_us = ready_t * 1e6
echo "ready_us = $&ready_us"
echo "steps_completed = $&steps_completed"
echo "code_moves = $&code_moves"
echo "first_move = $&first_move"
echo "final_code = $&final_code"
.endc
.end
