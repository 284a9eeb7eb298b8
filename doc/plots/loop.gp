load "doc/plots/style.gp"

set logscale x
set format x "10^{%T}"
set xrange [10:1e8]
set multiplot layout 2,1 title "Regulation loop gain (Tian's method at FB)"

set ylabel "gain (dB)"
set format x ""
set bmargin 0.5
set tmargin 1.5
set key bottom left
set yrange [-100:100]
set ytics 50
plot word(files,1) using 1:2 with lines title "100 uA, no external C", \
     word(files,2) using 1:2 with lines title "100 uA, 100 pF external", \
     word(files,3) using 1:2 with lines title "50 mA, no external C", \
     word(files,4) using 1:2 with lines title "50 mA, 100 pF external", \
     0 with lines lc rgb "#888888" dashtype 2 notitle

set ylabel "phase (deg)"
set format x "10^{%T}"
set xlabel "frequency (Hz)"
set tmargin 0.5
set bmargin 4.5
set yrange [-360:0]
set ytics 90
unset key
plot word(files,1) using 3:4 with lines, \
     word(files,2) using 3:4 with lines, \
     word(files,3) using 3:4 with lines, \
     word(files,4) using 3:4 with lines, \
     -180 with lines lc rgb "#888888" dashtype 2

unset multiplot
