load "doc/plots/style.gp"

set title "Output against input at 50 mA, VIN swept down to 1.3 V in 100 us"
set xrange [1.3:2.5]
set yrange [1.10:1.22]
set xlabel "VIN (V)"
set ylabel "VOUT (V)"
set key bottom right
set bmargin 4.5

# VIN is swept down from 180 us on
plot word(files,1) using ($1 >= 180e-6 ? $2 : NaN):4 with lines title "tt", \
     word(files,2) using ($1 >= 180e-6 ? $2 : NaN):4 with lines title "slow\\_cold"
