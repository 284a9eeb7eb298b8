* thuvel_ctrl in d_cosim with bridges at VDDD levels
.subckt ctrl_cosim VDDD VSS CLK EN RSTB COMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF CAL V1RST
+ V1HOLD STROBE SSFREE SSBYP PASSON BIASON READY

* Build the library with make ctrl before any simulation.
.model ctrl_logic d_cosim simulation="$ROOT/build/ctrl/thuvel_ctrl_cosim.so" delay=1n

* The bridges take their levels from the vddd parameter, not from the VDDD pin,
* so a bench must keep the two equal.
.model ctrl_in adc_bridge in_low={0.45*vddd} in_high={0.55*vddd} rise_delay=1n fall_delay=1n
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef=0 input_load=1f t_rise=5n t_fall=5n

* INPUT BRIDGES
* An input between the thresholds reaches the logic as unknown, which the
* Verilator shim ignores, so the band acts as hysteresis.
* Vector order is most significant bit first: din[3:0] = {comp, rstb, en, clk}.
AIN [%vd(COMP VSS) %vd(RSTB VSS) %vd(EN VSS) %vd(CLK VSS)] [comp_d rstb_d en_d clk_d] ctrl_in

* CONTROLLER
ALOGIC [comp_d rstb_d en_d clk_d]
+ [ready_d biason_d passon_d ssbyp_d ssfree_d strobe_d v1hold_d v1rst_d cal_d half_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d] ctrl_logic

* OUTPUT BRIDGES
AOUT [ready_d biason_d passon_d ssbyp_d ssfree_d strobe_d v1hold_d v1rst_d cal_d half_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [%vd(READY VSS) %vd(BIASON VSS) %vd(PASSON VSS) %vd(SSBYP VSS) %vd(SSFREE VSS)
+ %vd(STROBE VSS) %vd(V1HOLD VSS) %vd(V1RST VSS) %vd(CAL VSS) %vd(HALF VSS)
+ %vd(TRIM4 VSS) %vd(TRIM3 VSS) %vd(TRIM2 VSS) %vd(TRIM1 VSS) %vd(TRIM0 VSS)] ctrl_out

* WIRE LOADS
CCLK CLK VSS 10f
CEN EN VSS 5f
CRSTB RSTB VSS 5f
CCOMP COMP VSS 5f
CSTROBE STROBE VSS 5f
CV1RST V1RST VSS 5f
CCAL CAL VSS 5f
.ends ctrl_cosim
