* Controller in d_cosim built with a tracking step every 40 clocks, and its clock
.model ctrl_logic d_cosim simulation="$ROOT/build/ctrl_short/thuvel_ctrl_cosim.so" delay=1n
.include $ROOT/benches/clock.inc
