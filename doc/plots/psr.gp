load "doc/plots/style.gp"

set title "Power-supply rejection, 1 mA load"
set logscale x
set format x "10^{%T}"
set xrange [100:1e7]
set xlabel "frequency (Hz)"
set ylabel "PSR (dB)"
set bmargin 4.5

plot word(files,1) using 1:2 with lines title "VIN 1.8 V", \
     word(files,2) using 1:2 with lines title "VIN 2.5 V", \
     word(files,3) using 1:2 with lines title "VIN 3.3 V"
