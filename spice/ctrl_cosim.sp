* thuvel_ctrl in d_cosim with bridges at VDDD levels
.subckt ctrl_cosim VDDD VSS CLK EN RSTB COMP LL VINOK RCOMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF CAL
+ V1RST V1HOLD STROBE SSFREE SSBYP PASSON BIASON READY RCEN RAZ RUP RWIDE

* The d_cosim model ctrl_logic is defined by the deck at its top level, from
* the product library or the short-period one (make ctrl builds both).

* The bridges take their levels from the vddd parameter, not from the VDDD pin,
* so a bench must keep the two equal.
.model ctrl_in adc_bridge in_low={0.45*vddd} in_high={0.55*vddd} rise_delay=1n fall_delay=1n
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef=0 input_load=1f t_rise=5n t_fall=5n

* INPUT BRIDGES
* An input between the thresholds reaches the logic as unknown, which the
* Verilator shim ignores, so the band acts as hysteresis.
* Vector order is most significant bit first:
* din[6:0] = {rcomp, vinok, ll, comp, rstb, en, clk}.
AIN [%vd(RCOMP VSS) %vd(VINOK VSS) %vd(LL VSS) %vd(COMP VSS) %vd(RSTB VSS) %vd(EN VSS)
+ %vd(CLK VSS)] [rcomp_d vinok_d ll_d comp_d rstb_d en_d clk_d] ctrl_in

* CONTROLLER
ALOGIC [rcomp_d vinok_d ll_d comp_d rstb_d en_d clk_d]
+ [rwide_d rup_d raz_d rcen_d ready_d biason_d passon_d ssbyp_d ssfree_d strobe_d v1hold_d
+ v1rst_d cal_d half_d trim4_d trim3_d trim2_d trim1_d trim0_d] ctrl_logic

* OUTPUT BRIDGES
AOUT [rwide_d rup_d raz_d rcen_d ready_d biason_d passon_d ssbyp_d ssfree_d strobe_d v1hold_d
+ v1rst_d cal_d half_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [%vd(RWIDE VSS) %vd(RUP VSS) %vd(RAZ VSS) %vd(RCEN VSS) %vd(READY VSS) %vd(BIASON VSS)
+ %vd(PASSON VSS) %vd(SSBYP VSS) %vd(SSFREE VSS) %vd(STROBE VSS) %vd(V1HOLD VSS) %vd(V1RST VSS)
+ %vd(CAL VSS) %vd(HALF VSS) %vd(TRIM4 VSS) %vd(TRIM3 VSS) %vd(TRIM2 VSS) %vd(TRIM1 VSS)
+ %vd(TRIM0 VSS)] ctrl_out

* WIRE LOADS
CCLK CLK VSS 10f
CEN EN VSS 5f
CRSTB RSTB VSS 5f
CCOMP COMP VSS 5f
CLL LL VSS 5f
CVINOK VINOK VSS 5f
CRCOMP RCOMP VSS 5f
CSTROBE STROBE VSS 10f
CV1RST V1RST VSS 5f
CCAL CAL VSS 5f
CRCEN RCEN VSS 5f
CRAZ RAZ VSS 5f
CRUP RUP VSS 5f
CRWIDE RWIDE VSS 5f
.ends ctrl_cosim
