load "doc/plots/style.gp"

set title "Input offset before and after trim, 20 mismatch samples at tt"
set xrange [0:21]
set xtics 1,1,20
set yrange [-3:3]
set xlabel "mismatch sample"
set ylabel "offset (mV)"
set key top right
set bmargin 4.5

plot 1 with lines lc rgb "#888888" dashtype 2 notitle, \
     -1 with lines lc rgb "#888888" dashtype 2 notitle, \
     data using 1:2 with points pt 7 ps 0.8 lt 2 title "before trim (zero-shift code)", \
     data using 1:3 with points pt 5 ps 0.8 lt 1 title "after trim"
