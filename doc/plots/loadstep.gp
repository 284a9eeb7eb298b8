load "doc/plots/style.gp"

set title "Load step 100 uA to 50 mA and back, 1 us edges"
set xrange [2:32]
set xlabel "time (us)"
set ylabel "VOUT (V)"
set key bottom right
set bmargin 4.5

plot transistors using ($1*1e6):2 with lines title "transistors", \
     model using ($1*1e6):2 with lines title "real-number model"
