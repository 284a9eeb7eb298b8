load "doc/plots/style.gp"

set xrange [0:160]
set multiplot layout 3,1 title "Enable sequence, EN at 10 us, 1 mA load"
set lmargin 9
set rmargin 3
unset key
set format x ""

set tmargin 1.5
set bmargin 0.3
set ylabel "VOUT (V)"
set yrange [-0.1:1.4]
set ytics 0.4
plot data using ($1*1e6):2 with lines lt 1

set tmargin 0.3
set ylabel "trim code"
set yrange [-2:33]
set ytics 8
plot data using ($3*1e6):4 with steps lt 2

set bmargin 4.5
set format x "%g"
set xlabel "time (us)"
set ylabel "READY (V)"
set yrange [-0.2:1.4]
set ytics 0.6
plot data using ($5*1e6):6 with lines lt 3

unset multiplot
