* Controller in d_cosim at the product period, and its clock
.model ctrl_logic d_cosim simulation="$ROOT/build/ctrl/thuvel_ctrl_cosim.so" delay=1n
.include $ROOT/benches/clock.inc
