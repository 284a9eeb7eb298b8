* Thuvel regulator with its sequencer
.include $ROOT/spice/ldo_core.sp
.include $ROOT/spice/ctrl_cosim.sp

.subckt thuvel VIN VSS VOUT VDDD VREF CLK EN READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* REGULATION LOOP
XCORE VIN VSS VOUT FB FB REFI VREF V1 VD VR T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B
+ HALF HALFB CAL CALB V1RST V1RSTB V1HOLDB PASSOFF PASSON ENB IBIASC IUNIT LLH ldo_core

* SOFT-START AND CALIBRATION
XSS VIN VSS VREF REFI SSGND SSFREE SSBYP softstart
XCMP VIN VSS V1 VR STROBE CMPH CALB IBIASC comp

* RECALIBRATION IN RUN
XRC VIN VSS FB REFI IUNIT RAZ RAZB RUP RUPB RWIDE RWIDEB STROBE RCMPH RCENB rcomp

* SUPPLY MONITOR AND FLAG
XSG VIN VDDD VSS VREF RSTBH TAPOK BPSG supgood
XVOK VIN VSS VREF TAPOK BPSG VINOKH vinok

* DOWN SHIFTERS
XDNR VIN VDDD VSS RSTBH RSTBD lshift_dn
XDNC VIN VDDD VSS CMPH CMPD lshift_dn
XDNL VIN VDDD VSS LLH LLD lshift_dn
XDNV VIN VDDD VSS VINOKH VINOKD lshift_dn
XDNQ VIN VDDD VSS RCMPH RCMPD lshift_dn

* SEQUENCER
XCTRL VDDD VSS CLK EN RSTBD CMPD LLD VINOKD RCMPD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALFD CALD
+ V1RSTD V1HOLDD STROBED SSFREED SSBYPD PASSOND BIASOND READY RCEND RAZD RUPD RWIDED ctrl_cosim

* UP SHIFTERS
XUP0 VDDD VIN VSS RSTBH TRIM0 SHIFT0 SHIFT0B lshift_up
XUP1 VDDD VIN VSS RSTBH TRIM1 SHIFT1 SHIFT1B lshift_up
XUP2 VDDD VIN VSS RSTBH TRIM2 SHIFT2 SHIFT2B lshift_up
XUP3 VDDD VIN VSS RSTBH TRIM3 SHIFT3 SHIFT3B lshift_up
XUP4 VDDD VIN VSS RSTBH TRIM4 SHIFT4 SHIFT4B lshift_up
XUPH VDDD VIN VSS RSTBH HALFD HALF HALFB lshift_up
XUPC VDDD VIN VSS RSTBH CALD CAL CALB lshift_up
XUPR VDDD VIN VSS RSTBH V1RSTD V1RST V1RSTB lshift_up
XUPV VDDD VIN VSS RSTBH V1HOLDD V1HOLD V1HOLDB lshift_up
XUPS VDDD VIN VSS RSTBH STROBED STROBE STROBEB lshift_up
XUPF VDDD VIN VSS RSTBH SSFREED SSFREE SSGND lshift_up
XUPB VDDD VIN VSS RSTBH SSBYPD SSBYP SSBYPB lshift_up
XUPP VDDD VIN VSS RSTBH PASSOND PASSON PASSOFF lshift_up
XUPE VDDD VIN VSS RSTBH BIASOND BIASON ENB lshift_up
XUPRC VDDD VIN VSS RSTBH RCEND RCEN RCENB lshift_up
XUPAZ VDDD VIN VSS RSTBH RAZD RAZ RAZB lshift_up
XUPUP VDDD VIN VSS RSTBH RUPD RUP RUPB lshift_up
XUPWD VDDD VIN VSS RSTBH RWIDED RWIDE RWIDEB lshift_up

* TRIM LINES
XTE VIN VSS IUNIT SHIFT0 SHIFT1 SHIFT2 SHIFT3 SHIFT0B SHIFT1B SHIFT2B SHIFT3B SHIFT4B
+ T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B trim_edge

* WIRE LOADS
CWREFI REFI VSS 20f
CWV1 V1 VSS 10f
CWVR VR VSS 10f
CWFB FB VSS 10f
.ends thuvel
